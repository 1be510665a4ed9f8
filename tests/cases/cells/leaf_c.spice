.subckt leaf_c a b vss
r1 a b 2k
.ends leaf_c
