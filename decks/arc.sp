* zeflop arc and event-energy bench: {{cell}} {{corner}}
.lib {{models}} {{process}}
.include {{netlist}}
.option gmin=1e-15
.temp {{temp}}

.param vdd={{vdd}} slew={{slew0}} cl={{load0}} per={{period}}
.param ramp='slew/{{slew_span}}'

* CLOCK AND DATA
* slots of length per: 1 CK rise (initial capture), 2 CK fall held, 3 CK rise held,
* 4 D rise, 5 CK fall (master flips), 6 CK rise (Q rises), 7 CK fall held, 8 CK rise held,
* 9 D fall, 10 CK fall (master flips), 11 CK rise (Q falls)
vsup vpwr 0 {vdd}
vck clk 0 pwl(0 0 '1*per' 0 '1*per+ramp' {vdd} '2*per' {vdd} '2*per+ramp' 0 '3*per' 0 '3*per+ramp' {vdd}
+ '5*per' {vdd} '5*per+ramp' 0 '6*per' 0 '6*per+ramp' {vdd} '7*per' {vdd} '7*per+ramp' 0
+ '8*per' 0 '8*per+ramp' {vdd} '10*per' {vdd} '10*per+ramp' 0 '11*per' 0 '11*per+ramp' {vdd})
vd d 0 pwl(0 0 '4*per' 0 '4*per+ramp' {vdd} '9*per' {vdd} '9*per+ramp' 0)
{{instance}}
cload q 0 {cl}

.control
set num_threads=1
* POINT
alterparam slew={{slew}}
alterparam cl={{load}}
reset
tran {{step}} {{stop}}
meas tran cell_rise trig v(clk) val={{half}} rise=1 td={{t6}} targ v(q) val={{half}} rise=1 td={{t6}}
meas tran cell_fall trig v(clk) val={{half}} rise=1 td={{t11}} targ v(q) val={{half}} fall=1 td={{t11}}
meas tran rise_transition trig v(q) val={{low}} rise=1 td={{t6}} targ v(q) val={{high}} rise=1 td={{t6}}
meas tran fall_transition trig v(q) val={{high}} fall=1 td={{t11}} targ v(q) val={{low}} fall=1 td={{t11}}
{{energy_measures}}
rusage trantime
* END POINT
.endc
.end
