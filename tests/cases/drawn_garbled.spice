* zeflop test: a transistor whose drain area does not read as a number
.subckt drawn_garbled A VGND VNB
X0 Q A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1x9 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
.ends
