* zeflop test: off-currents of the three hd cell devices under one model text
{{models}}
.option gmin=1e-15 abstol=1e-18 gminsteps=0
.temp 25

vn dn 0 1.1
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92
vs ds 0 1.1
xs ds 0 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 as=0.0989 pd=0.74 ps=0.995
vp dp 0 -1.1
xp dp 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27
vg g 0 1.8
xo 0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
set num_threads=1
* POINT
reset
op
let i_n = -i(vn)
let i_s = -i(vs)
let i_p = i(vp)
echo "i_n = $&i_n"
echo "i_s = $&i_s"
echo "i_p = $&i_p"
* END POINT
.endc
.end
