* divider test netlist: two resistors
.subckt divider top mid gnd rtop=1k rbot=1k
R1 top mid {rtop}
R2 mid gnd {rbot}
.ends
