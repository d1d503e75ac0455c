* A subcircuit without its .ends line

.subckt leakage_unended A Y
M1 Y A 0 0 nmos w=1 l=1
