* RC step response whose second capacitor line starts with a character ngspice does not accept
.option gmin=1e-15
.param rval=1k
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out {rval}
C1 out 0 {{cap}}
(C2 out 0 {{cap}}
.control
set num_threads=1
* POINT
alterparam rval={{r}}
reset
tran 10p 10n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632120559 rise=1
* END POINT
.endc
.end
