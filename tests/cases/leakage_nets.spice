* Subcircuits whose nets the leakage bench reads

.subckt leakage_other A Y VPWR VGND
M1 Y A VGND VGND nmos w=1 l=1
M2 Y A VPWR VPWR pmos w=1 l=1
.ends

.subckt leakage_cell CLK D VGND VNB VPB
+ VPWR Q
* a comment line inside the subcircuit
X0 Q net_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Net_A CLK net_b VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.42 l=0.15
M2 net_c D 0 VNB nshort w=1 l=0.15
xinv net_a net_d VPWR VGND inverter $ net_z is in a comment
R3 net_d gnd 1k
C4 NET_A net_e 0.1f
xbuf net_e VGND buffer ; net_y is in a comment
.param scale=1
.ends leakage_cell

.subckt leakage_garbled A Y
%1 Y A 0 npn
.ends

.subckt leakage_short A Y
M1 Y A
.ends

.subckt leakage_nested A Y
.subckt leakage_inner B
.ends
.ends
