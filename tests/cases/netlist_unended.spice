* zeflop test: a subcircuit without its .ends line
.subckt netlist_unended A Y
M0 Y A 0 0 nshort w=1 l=0.15
