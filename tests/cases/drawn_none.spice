* zeflop test: a netlist with no kit transistor
.subckt drawn_none A B
R0 A B sky130_fd_pr__res_generic_po w=0.33 l=1
.ends
