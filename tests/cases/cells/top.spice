.subckt top a b vss
x1 a mid vss leaf_a
x2 mid b vss ; leaf_in_a_comment
+ leaf_b w=1
* x3 a b vss leaf_commented
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top
