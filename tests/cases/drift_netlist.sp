* drift test netlist: one cell the section fixture does not draw
.subckt drift_load a b
r1 a b 1k
.ends
