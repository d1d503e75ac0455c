* Clock pin CK drives a transmission gate and a lone pull-up, but no inverter
.subckt chain_cell CK D VGND VNB VPB VPWR Q
X0 Q CK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q CK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 n_up CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
