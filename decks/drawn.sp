* zeflop drawn-device sweep: {{device}} {{corner}}
{{models}}
.option gmin=1e-15 abstol=1e-18 gminsteps=0
.temp {{temp}}

* the first point's sizes, because the binned models have no bin at every width
.param w={{first_width}} l={{first_length}} ad=0 as=0 pd=0 ps=0
* SOURCE AND BIAS
* One transistor with the sizes and diffusions that the cell's netlist draws for it, because the
* diffusions change its off-current, and the kit subcircuit's default of zero for ad, as, pd and ps
* gives another. The source and bulk sit at {{source}} V, and the gate and drain sources are taken
* from the source node, so their values are Vgs and Vds.
vs s 0 {{source}}
vd d s 0
vg g s 0
xm d g s s {{model}} w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}

* in the body, because reset drops a save made in .control
.save i(vd) {{capacitances}}

.control
set num_threads=1
* POINT
alterparam w={{width}}
alterparam l={{length}}
alterparam ad={{ad}}
alterparam as={{as}}
alterparam pd={{pd}}
alterparam ps={{ps}}
reset
{{sweeps}}
* END POINT
.endc
.end
