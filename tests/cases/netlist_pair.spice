* zeflop test: an inverter as two transistors, with the header and the pull-up on continuation lines
.SUBCKT netlist_pair A VGND VNB
+ VPB VPWR Y
* the pull-down
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 Y A n1 VPB sky130_fd_pr__pfet_01v8_hvt
+ AD=0.26 pd=2.52 as=0.135 ps=1.27 w=1e+06u l=150000u nf=1 mult=2 ; a trailing comment
R0 n1 VPWR 10 $ a strap
C0 N1 n2 0.5f
.Ends netlist_pair

.subckt netlist_params A Y params: size=2
M0 Y A 0 0 nshort w=1 l=0.15
.ends
