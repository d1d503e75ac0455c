* zeflop pin capacitance bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} ramp='{{slew}}/{{slew_span}}' ck0=0 ck1=0 d0=0 d1=0

* STIMULUS
* one CLK pulse stores 0, both pins take their start levels at 4 ns, and one of them moves at 8 ns
vsup vpwr 0 {vdd}
{{sources}}
{{instance}}

.control
set num_threads=1
* POINT
alterparam ck0={{ck0}}
alterparam ck1={{ck1}}
alterparam d0={{d0}}
alterparam d1={{d1}}
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran q_clock integ i(v{{clock_net}}) from=8n to={{stop}}
meas tran q_data integ i(v{{data_net}}) from=8n to={{stop}}
rusage trantime
* END POINT
.endc
.end
