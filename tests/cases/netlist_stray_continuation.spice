+ A Y
.subckt netlist_stray A Y
.ends
