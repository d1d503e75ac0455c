* thesis bench second run: the clock chain and the load inverter against pin capacitances
{{models}}
.include {{inverter_netlist}}
.option gmin=1e-15
.temp {{temp}}

.param vdd={{vdd}}

* CLOCK
* the bench's ideal source and two kit inverters, loaded by the CLK pin's capacitance alone
vdrv vdrv 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)
xclock1 clk_source 0 0 vdrv vdrv clk_bar {{inverter}}
xclock2 clk_bar 0 0 vdrv vdrv clk {{inverter}}
cclk clk 0 {{clk_capacitance}}

* DATA
* Q as straight ramps (rise at 1 ns, fall at 2 ns) into the load inverter, which drives the D
* pin's capacitance; vload carries the inverter's input current
vq q 0 pwl(0 0 1n 0 '1n+{{q_rise_ramp}}' {vdd} 2n {vdd} '2n+{{q_fall_ramp}}' 0)
vload q q_load 0
xload q_load 0 0 vdrv vdrv d {{inverter}}
cd d 0 {{d_capacitance}}

.control
set num_threads=1
* POINT
tran 1p 3n
meas tran ck_rise trig v(clk) val={{low}} rise=1 td=0.9n targ v(clk) val={{high}} rise=1 td=0.9n
meas tran ck_fall trig v(clk) val={{high}} fall=1 td=0.9n targ v(clk) val={{low}} fall=1 td=0.9n
meas tran d_fall trig v(d) val={{high}} fall=1 td=0.9n targ v(d) val={{low}} fall=1 td=0.9n
meas tran d_rise trig v(d) val={{low}} rise=1 td=1.9n targ v(d) val={{high}} rise=1 td=1.9n
meas tran load_charge_rise integ i(vload) from=0.95n to=1.95n
meas tran load_charge_fall integ i(vload) from=1.95n to=2.95n
* END POINT
.endc
.end
