* zeflop full-rate bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} ramp='{{slew}}/{{slew_span}}' per={{period}}

* SEQUENCE
* CLK rising at per, 3 per, 5 per and so on, each half period one slot long; D moves
* in the middle of every high phase from the second on, so Q toggles on every rise from 5 per.
* The window holds four whole clock cycles, from half a slot before the rise at 7 per
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output_net}} 0 {{load}}

.control
set num_threads=1
* POINT
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran q_cycles integ i(vsup) from={{from}} to={{to}}
meas tran i_cycles avg i(vsup) from={{to_tail}} to={{to}}
meas tran v_6 find v({{output_net}}) at={{t6}}
meas tran v_8 find v({{output_net}}) at={{t8}}
meas tran v_10 find v({{output_net}}) at={{t10}}
meas tran v_12 find v({{output_net}}) at={{t12}}
meas tran v_14 find v({{output_net}}) at={{t14}}
rusage trantime
* END POINT
.endc
.end
