* zeflop arc and event-energy bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} slew={{slew0}} cl={{load0}} per={{period}}
.param ramp='slew/{{slew_span}}'

* INPUTS
* every slot of length per opens with one edge of the clock or the data pin, as the bench's slot
* list gives them: held edges, the master's flips, the toggling rises and the falls after them
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output_net}} 0 {cl}

.control
set num_threads=1
* POINT
alterparam slew={{slew}}
alterparam cl={{load}}
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran cell_rise trig v({{clock_net}}) val={{half}} rise=1 td={{t_rise}} targ v({{output_net}}) val={{half}} rise=1 td={{t_rise}}
meas tran cell_fall trig v({{clock_net}}) val={{half}} rise=1 td={{t_fall}} targ v({{output_net}}) val={{half}} fall=1 td={{t_fall}}
meas tran rise_transition trig v({{output_net}}) val={{low}} rise=1 td={{t_rise}} targ v({{output_net}}) val={{high}} rise=1 td={{t_rise}}
meas tran fall_transition trig v({{output_net}}) val={{high}} fall=1 td={{t_fall}} targ v({{output_net}}) val={{low}} fall=1 td={{t_fall}}
{{energy_measures}}
rusage trantime
* END POINT
.endc
.end
