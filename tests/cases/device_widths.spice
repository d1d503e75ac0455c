.subckt device_widths A B VGND VNB VPB VPWR
X0 a b VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 a b VGND VNB sky130_fd_pr__nfet_01v8 w=500000u l=180000u
X3 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a b VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X6 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
