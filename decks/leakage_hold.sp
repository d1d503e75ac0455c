* zeflop leakage hold bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15 method=gear
.temp {{temp}}

.param vdd={{vdd}} qv=0 dv=0 cv=0 edge={{edge}}

* STATE
* The clock-in of the leakage bench, then every input static for the whole hold
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}

.control
set num_threads=1
* POINT
alterparam qv={{q}}
alterparam dv={{d}}
alterparam cv={{clk}}
reset
tran {{step}} {{hold}} 0 {{max_step}}
meas tran i_supply find i(vsup) at={{hold}}
meas tran i_clock find i(v{{clock_net}}) at={{hold}}
meas tran i_data find i(v{{data_net}}) at={{hold}}
meas tran v_output find v({{output_net}}) at={{hold}}
{{readback}}
rusage trantime
* END POINT
.endc
.end
