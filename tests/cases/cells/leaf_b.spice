.subckt leaf_b a b vss w=1
r1 a b 1k
.ends leaf_b
