* zeflop device sweep: {{device}} {{corner}}
{{models}}
.option gmin=1e-15 abstol=1e-18 gminsteps=0
.temp {{temp}}

.param w=1
* SOURCE AND BIAS
* The source and bulk sit at {{source}} V (the pfet's at the top of the sweep, as in the cells), and
* the gate and drain sources are taken from the source node, so their values are Vgs and Vds.
* abstol is far below the default 1 pA because off-currents are tens of fA. At that abstol the first
* operating point of a sweep can fail gmin stepping and then converge by source stepping, so gmin
* stepping is left out and source stepping runs at once.
vs s 0 {{source}}
vd d s 0
vg g s 0
vg2 g2 s 0
vd2 d2 g2 0
xm d g s s {{model}} w={w} l={{length}}
xm2 d2 g2 s s {{model}} w={w} l={{length}}

* in the body, because reset drops a save made in .control
.save i(vd) i(vd2) {{capacitances}}

.control
set num_threads=1
* POINT
alterparam w={{width}}
reset
{{sweeps}}
* END POINT
.endc
.end
