* zeflop test: subcircuits that the netlist reader must refuse
.subckt netlist_short_line A Y
M0 Y A
.ends

.subckt netlist_garbled_number A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6.5 l=0.15
.ends

.subckt netlist_unknown_element A Y
Q0 Y A 0 npn
.ends

.subckt netlist_after_parameters A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 extra
.ends

.subckt netlist_repeated_parameter A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 W=0.42 l=0.15
.ends

.subckt netlist_nested A Y
.subckt netlist_inner B
.ends
.ends

.subckt netlist_twice A
.ends
.SUBCKT NETLIST_TWICE A
.ends
