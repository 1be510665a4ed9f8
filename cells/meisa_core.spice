.subckt meisa_core vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 s2 s1 s0

* RESONATOR
* g2 integrates V1 onto C2, gf2 feeds V2 back to C1 with its outputs crossed
xg2 vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 s2 s1 s0 ota_hi
xgf2 vdd vss v2p v2n v1n v1p vcm vg vbn vbp ib_gf2 s2 s1 s0 ota_hi

* CAPACITORS
* 10 pF each as two 5 pF halves in anti-parallel, so both nets see one bottom plate
xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1b v1n v1p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2a v2p v2n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2b v2n v2p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends meisa_core
