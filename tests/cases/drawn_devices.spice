* zeflop test: transistors as an extracted netlist draws them, with a resistor and a capacitor beside them
.subckt drawn_devices A B VGND VNB VPB VPWR
X0 Q A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 w=0.36 l=0.15
R0 Q n1 sky130_fd_pr__res_generic_po w=0.33 l=1
X2 Q A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 Q VGND 0.5f
.ends
