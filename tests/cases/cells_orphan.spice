.subckt orphan a b
x1 a b nowhere
.ends orphan
