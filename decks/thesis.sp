* zeflop thesis bench: {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.include {{inverter_netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} per={{period}} edge={{edge}}

* CLOCK
* an ideal source through two kit inverters; the drivers have their own supply, so only the
* cell's current flows through vsup
vdrv vdrv 0 {vdd}
vsup vpwr 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} {per} {edge} {edge} '{per/2-edge}' {per})
xclock1 clk_source 0 0 vdrv vdrv clk_bar {{inverter}}
xclock2 clk_bar 0 0 vdrv vdrv clk {{inverter}}
{{instance}}

* DATA
* Q drives one kit inverter in every mode, so its load is the same when D is held; vload carries
* the inverter's input current for the load measure
vload {{output_net}} q_load 0
xload q_load 0 0 vdrv vdrv q_bar {{inverter}}
{{data}}

.control
set num_threads=1
* POINT
alterparam per={{period}}
reset
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
meas tran i_supply avg i(vsup) from={{window_from}} to={{window_to}}
{{samples}}
{{measures}}
rusage trantime
* END POINT
.endc
.end
