* zeflop data-while-clock-low bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} ramp='{{slew}}/{{slew_span}}' per={{period}}

* SEQUENCE
* CLK rises at per and stores D = 0, falls at 2 per with D held, D rises at 3 per while CLK is
* low (the master flips), CLK rises at 4 per so that Q rises, and falls at 5 per with D held
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output_net}} 0 {{load}}

.control
set num_threads=1
* POINT
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran q_clock_fall integ i(vsup) from={{t2}} to={{t3}}
meas tran i_clock_fall avg i(vsup) from={{t3_tail}} to={{t3}}
meas tran q_data integ i(vsup) from={{t3}} to={{t4}}
meas tran i_data avg i(vsup) from={{t4_tail}} to={{t4}}
meas tran q_clock_rise integ i(vsup) from={{t4}} to={{t5}}
meas tran i_clock_rise avg i(vsup) from={{t5_tail}} to={{t5}}
meas tran q_next_fall integ i(vsup) from={{t5}} to={{t6}}
meas tran i_next_fall avg i(vsup) from={{t6_tail}} to={{t6}}
meas tran v_output find v({{output_net}}) at={{t6}}
rusage trantime
* END POINT
.endc
.end
