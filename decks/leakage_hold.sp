* zeflop leakage hold bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15 method=gear
.temp {{temp}}

.param vdd={{vdd}} qv=0 dv=0 cv=0 edge={{edge}}

* STATE
* The clock-in of the leakage bench, then every input static for the whole hold
vsup vpwr 0 {vdd}
vck {{clock_net}} 0 pwl(0 0 2n 0 '2n+edge' {vdd} 4n {vdd} '4n+edge' 0 5n 0 '5n+edge' '{cv*vdd}')
vd {{data_net}} 0 pwl(0 '{qv*vdd}' 6n '{qv*vdd}' '6n+edge' '{dv*vdd}')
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
meas tran i_clock find i(vck) at={{hold}}
meas tran i_data find i(vd) at={{hold}}
meas tran v_output find v({{output_net}}) at={{hold}}
{{readback}}
rusage trantime
* END POINT
.endc
.end
