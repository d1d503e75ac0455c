* zeflop clock-fall history bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} ramp='{{slew}}/{{slew_span}}' per={{period}} d0=0 back=0

* SEQUENCE
* CLK rising at per, 3 per, 5 per and so on; D moves in the middle of the high phase
* after the second rise, so the master flips at 4 per and Q toggles at 5 per. With back = 1, D
* moves back in the high phase after that toggle, so the fall at 6 per is also a flip and Q
* toggles again at 7 per. Held cycles follow, whose last fall is at 20 per
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output_net}} 0 {{load}}

.control
set num_threads=1
* POINT
alterparam d0={{d0}}
alterparam back={{back}}
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran q_first integ i(vsup) from={{t6}} to={{t7}}
meas tran i_first avg i(vsup) from={{t7_tail}} to={{t7}}
meas tran q_last integ i(vsup) from={{t20}} to={{t21}}
meas tran i_last avg i(vsup) from={{t21_tail}} to={{t21}}
meas tran v_toggled find v({{output_net}}) at={{t6}}
meas tran v_output find v({{output_net}}) at={{t21}}
rusage trantime
* END POINT
.endc
.end
