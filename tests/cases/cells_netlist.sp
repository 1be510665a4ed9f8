* test netlist: defines one leaf of top, as a listed cell would be
.subckt leaf_b a b vss w=1
r1 a b 3k
.ends leaf_b
