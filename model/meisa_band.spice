.subckt meisa_band_model vss inp inn outp outn v1p v1n vcm

* FILTER
* four model OTAs in the places of gin, gf1, g2 and gf2, with the models ota_lo_va,
* ota_gf1_va and ota_hi_va that the deck defines from the block bench
ngin inp inn v1p v1n vcm ota_lo_va
ngf1 v1p v1n v1n v1p vcm ota_gf1_va
ng2 v1p v1n v2p v2n vcm ota_hi_va
ngf2 v2p v2n v1n v1p vcm ota_hi_va

* CAPACITORS
* the units of meisa_core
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

* CORE WIRING
* read from the extracted meisa_core; a wire coupled to any other net is taken to ground
cv1p v1p vss {v1p_wiring}
cv1n v1n vss {v1n_wiring}
cv1 v1p v1n {v1_across}
cv2p v2p vss {v2p_wiring}
cv2n v2n vss {v2n_wiring}
cv2 v2p v2n {v2_across}

* WIRE LOADS
* the estimated routes of V1 outside the core, as in meisa_band
cwv1p v1p vss 30f
cwv1n v1n vss 30f

* BUFFER
cbufp v1p vss {buffer_cin}
cbufn v1n vss {buffer_cin}
ebufp outp vss v1p vss {buffer_gain}
ebufn outn vss v1n vss {buffer_gain}

.ends meisa_band_model
