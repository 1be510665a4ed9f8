.subckt leaf_a a b vss
xinner a b vss leaf_c
.ends leaf_a
