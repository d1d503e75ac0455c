* zeflop leakage bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15 method=gear{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} qv=0 dv=0 cv=0 edge={{edge}}
{{guess_params}}

* STATE
* D carries the stored value through one CLK pulse. CLK then takes its state level first, so a
* rising CLK captures the stored value once more, and D moves last.
* An operating point takes a source's dc value and a transient its PWL, so each dc value is the
* PWL's last level
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}

* SETTLED POINT GUESS
* Every net of the cell starts the operating point from its voltage at the end of the clock-in
{{nodesets}}

.control
set num_threads=1
* POINT
alterparam qv={{q}}
alterparam dv={{d}}
alterparam cv={{clk}}
{{clear_guess}}
reset
tran {{step}} {{clock_in}}
let tran_points = length(time)
print tran_points
rusage trantime
{{capture}}
reset
destroy all
op
let i_supply = i(vsup)
let i_clock = i(v{{clock_net}})
let i_data = i(v{{data_net}})
let v_output = v({{output_net}})
print i_supply
print i_clock
print i_data
print v_output
{{readback}}
* END POINT
.endc
.end
