* zeflop test: off-currents of two drawn transistors and of the same transistors without diffusions at |Vds| = 1.1 V
{{models}}
.option gmin=1e-15 abstol=1e-18 gminsteps=0
.temp 25

* nfet X0 and pfet X4 of dfxtp_1's extracted netlist, gate at the source, drain 1.1 V away
vn dn 0 1.1
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92
vnb dnb 0 1.1
xnb dnb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vp dp 0 -1.1
xp dp 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27
vpb dpb 0 -1.1
xpb dpb 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
* POINT
reset
op
let in_drawn = -i(vn)
let in_bare = -i(vnb)
let ip_drawn = i(vp)
let ip_bare = i(vpb)
echo "in_drawn = $&in_drawn"
echo "in_bare = $&in_bare"
echo "ip_drawn = $&ip_drawn"
echo "ip_bare = $&ip_bare"
* END POINT
.endc
.end
