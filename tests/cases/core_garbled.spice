* meisa_core with a capacitor value that is not a number
.subckt meisa_core vdd vss v1p v1n v2p v2n
Cw0 v1n v1p 5.0e-13
Cw1 v1p vss eighty
.ends meisa_core
