* RC step response read at a time the point sets, against the stop time the point sets
.option gmin=1e-15
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
* POINT
reset
tran 10p {{stop}}
meas tran v_end find v(out) {{window}}
* END POINT
.endc
.end
