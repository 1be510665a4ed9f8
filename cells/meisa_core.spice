.subckt meisa_core vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 s2 s1 s0

* RESONATOR
* g2 integrates V1 onto C2, gf2 feeds V2 back to C1 with its outputs crossed
xg2 vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 s2 s1 s0 ota_hi
xgf2 vdd vss v2p v2n v1n v1p vcm vg vbn vbp ib_gf2 s2 s1 s0 ota_hi

* CAPACITORS
* 10 pF each as two 5 pF halves in anti-parallel, so both nets see one bottom plate. Each half
* is 4 units of 24.84 um (the generator stops at 30 um), within 0.1% of one 49.85 um square at tt.
xc1a1 v1p v1n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1a2 v1p v1n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1a3 v1p v1n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1a4 v1p v1n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1b1 v1n v1p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1b2 v1n v1p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1b3 v1n v1p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc1b4 v1n v1p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2a1 v2p v2n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2a2 v2p v2n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2a3 v2p v2n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2a4 v2p v2n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2b1 v2n v2p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2b2 v2n v2p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2b3 v2n v2p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc2b4 v2n v2p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84

.ends meisa_core
