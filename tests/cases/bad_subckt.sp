* Instance of a subcircuit that is never defined
V1 in 0 1
X1 in out missing_cell
R1 out 0 1k
.control
set num_threads=1
* POINT
tran 10p 1n
meas tran vout find v(out) at=0.5n
* END POINT
.endc
.end
