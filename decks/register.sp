* zeflop register bench: four {{cell}} in a chain, {{corner}}
{{models}}
.include {{netlist}}
.include {{inverter_netlist}}
.option gmin=1e-15{{step_options}}
.temp {{temp}}

.param vdd={{vdd}} per={{period}} edge={{edge}}

* SUPPLIES
* each flop has its own source, so that its current is measured alone; the clock and data
* drivers and the load inverter share vdrv
vdrv vdrv 0 {vdd}
{{supplies}}

* CLOCK
vclock clk_source 0 pulse(0 {vdd} {per} {edge} {edge} '{per/2-edge}' {per})
xclock1 clk_source 0 0 vdrv vdrv clk_bar {{inverter}}
xclock2 clk_bar 0 0 vdrv vdrv clk {{inverter}}

* DATA
vpattern pattern 0 pwl({{pattern}})
xdata pattern 0 0 vdrv vdrv d {{inverter}}

* REGISTER
* FF0.Q to FF1.D and so on; FF3.Q's net ends at the port node {{output_port}}, where the load
* inverter's A pin hangs through vload, whose current is the inverter's input charge
{{instances}}
vload {{output_port}} {{load_pin}} 0

* PARASITICS
{{parasitics}}

.control
set num_threads=1
* POINT
tran {{step}} {{stop}}
let tran_points = length(time)
print tran_points
{{measures}}
rusage trantime
* END POINT
.endc
.end
