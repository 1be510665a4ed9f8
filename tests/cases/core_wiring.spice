* meisa_core with known wiring, beside another cell whose capacitors must not count
.subckt other v1p v1n
C0 v1p v1n 1p
.ends other
.subckt meisa_core vdd vss v1p v1n v2p v2n
X0 v1p v1n sky130_fd_pr__cap_mim_m3_1 l=24.84 w=24.84
Cw0 v1n v1p 5.0e-13
Cw1 v1p vss 80f
Cw2 v1n vdd 0.02p
Cw3 v2p v1n 6e-15
Cw4 v2n v2p 500f
Cw5 vss vdd 1p
.ends meisa_core
