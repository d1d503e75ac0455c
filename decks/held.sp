* zeflop held-clock bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} dv=0 ramp='{{slew}}/{{slew_span}}' per={{period}}

* CLOCK WITH DATA HELD
* CLK rises at per, 3 per, 5 per and 7 per and falls in between; D never moves, so after the
* first rise every edge is held
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output_net}} 0 {{load}}

.control
set num_threads=1
* POINT
alterparam dv={{d}}
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran q_rise integ i(vsup) from={{t5}} to={{t6}}
meas tran i_rise avg i(vsup) from={{t6_tail}} to={{t6}}
meas tran q_fall integ i(vsup) from={{t6}} to={{t7}}
meas tran i_fall avg i(vsup) from={{t7_tail}} to={{t7}}
meas tran v_output find v({{output_net}}) at={{stop}}
rusage trantime
* END POINT
.endc
.end
