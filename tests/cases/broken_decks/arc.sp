* zeflop arc bench whose subcircuit name does not exist, for the failing-deck test
{{models}}
.include {{netlist}}
.option gmin=1e-15
.temp {{temp}}
.param vdd={{vdd}} slew={{slew0}} cl={{load0}}
vsup vpwr 0 {vdd}
vck ck 0 0
vd d 0 0
xdut ck d 0 0 vpwr vpwr q no_such_subcircuit
.control
set num_threads=1
* POINT
alterparam slew={{slew}}
alterparam cl={{load}}
reset
tran 1p 10p
meas tran cell_rise find v(q) at=5p
* END POINT
.endc
.end
