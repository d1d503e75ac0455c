* Clock pin CK through three inverter stages; the second stage is written on continuation lines
* and a pull-up alone on CK (n_up) is no inverter
.subckt chain_cell CK D VGND VNB VPB VPWR Q
X0 VPWR CK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 n1 CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n2 n1
+ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X3 VGND n1 n2 VNB
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 n_up CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 Q n3 D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
