* zeflop test: nfet_01v8 gate charge over a 0.1 V swing at Vds = 0
{{models}}
.option gmin=1e-15
.temp 25

* drain, source and bulk at 0; the gate ramps from 0.95 V to 1.05 V in 1 ns
vg g 0 pwl(0 0.95 1n 0.95 2n 1.05 3n 1.05)
vd d 0 0
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
* POINT
reset
tran 1p 3n
meas tran q_gate integ i(vg) from=0.5n to=2.5n
* END POINT
.endc
.end
