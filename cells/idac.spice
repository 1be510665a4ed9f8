.subckt idac vdd vss d4 d3 d2 d1 d0 iref_dac vbn vbp ib_hi1 ib_hi2 ib_lo1 ib_lo2 i_vg i_vs pd

* POWER-DOWN
* The bias stops feeding iref_dac in power-down. The switches hold both mirror gates at their
* rails as well, so that no leakage is mirrored up the tree.
xpd_inv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, no static current
xpd_inv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage
xpd_ref iref_dac pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that it leaks little beside the 1 uA diodes
xpd_sum sum pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that it leaks little beside the sum diodes

* REFERENCE
xref_cas iref_dac vbn ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode at 0.2 uA/um, as in every group below
xref1 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit, 16 um2 for about 3% match
xref2 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref3 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref4 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref5 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref6 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref7 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref8 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref9 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xref10 ref_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BASE
xbase_cas sum vbn base_mid vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 72 units at 0.2 uA/um
xbase1 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase2 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase3 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase4 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase5 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase6 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase7 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase8 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase9 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase10 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase11 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase12 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase13 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase14 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase15 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase16 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase17 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase18 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase19 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase20 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase21 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase22 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase23 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase24 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase25 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase26 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase27 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase28 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase29 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase30 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase31 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase32 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase33 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase34 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase35 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase36 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase37 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase38 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase39 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase40 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase41 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase42 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase43 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase44 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase45 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase46 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase47 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase48 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase49 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase50 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase51 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase52 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase53 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase54 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase55 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase56 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase57 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase58 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase59 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase60 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase61 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase62 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase63 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase64 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase65 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase66 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase67 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase68 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase69 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase70 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase71 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbase72 base_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BIT 4
* A high bit turns on the NMOS switch into the sum node, a low bit the PMOS switch to vdd,
* so the group's cascode and sink never leave saturation.
xbit4_on sum d4 bit4_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes 1.6 uA with 30 mV at slow cold
xbit4_off bit4_top d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so it leaks under 1 nA when off at fast hot
xbit4_cas bit4_top vbn bit4_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units at 0.2 uA/um
xbit4_1 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_2 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_3 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_4 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_5 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_6 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_7 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_8 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_9 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_10 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_11 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_12 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_13 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_14 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_15 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit4_16 bit4_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BIT 3
xbit3_on sum d3 bit3_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same switch in every bit
xbit3_off bit3_top d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same switch in every bit
xbit3_cas bit3_top vbn bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 units at 0.2 uA/um
xbit3_1 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_2 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_3 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_4 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_5 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_6 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_7 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit3_8 bit3_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BIT 2
xbit2_on sum d2 bit2_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same switch in every bit
xbit2_off bit2_top d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same switch in every bit
xbit2_cas bit2_top vbn bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 units at 0.2 uA/um
xbit2_1 bit2_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit2_2 bit2_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit2_3 bit2_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit2_4 bit2_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BIT 1
xbit1_on sum d1 bit1_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same switch in every bit
xbit1_off bit1_top d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same switch in every bit
xbit1_cas bit1_top vbn bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 units at 0.2 uA/um
xbit1_1 bit1_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit
xbit1_2 bit1_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* BIT 0
xbit0_on sum d0 bit0_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same switch in every bit
xbit0_off bit0_top d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same switch in every bit
xbit0_cas bit0_top vbn bit0_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 unit at 0.2 uA/um
xbit0_1 bit0_mid iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.1 uA unit

* SUM MIRROR
* Every PMOS unit works in weak inversion, so the i_vg source needs only about 0.1 V and
* can go without a cascode.
xsum_cas sum vbp sum_mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; ten units at 0.26 uA/um
xsum1 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; up to 1.03 uA unit, 128 um2 for about 3% match
xsum2 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum3 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum4 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum5 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum6 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum7 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum8 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum9 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xsum10 sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit

* OUTPUTS
xhi1_src hi1_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xhi1_cas ib_hi1 vbp hi1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.26 uA/um
xhi2_src hi2_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xhi2_cas ib_hi2 vbp hi2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.26 uA/um
xvs_src vs_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; output unit
xvs_cas i_vs vbp vs_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.26 uA/um
* vg sits too close to vdd for a vbp cascode, and with none i_vg moved by 1.3% from 1.8 to
* 1.62 V. A short wide device on the same gate holds the unit's drain instead. In weak
* inversion that leaves the unit only about 2 Ut of Vsd, which costs about 11% of its
* current, so the unit is made 18 um wide to give it back.
xvg_src vg_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; output unit, widened for its self-cascode
xvg_top i_vg sum vg_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; 8 times the W/L of the unit, long against DIBL
xlo1_1 lo1_1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; gin's source at 0.94 of gf1's, which centres the peak gain over the corners
xlo1_2 lo1_2 sum lo1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; series piece
xlo1_3 lo1_3 sum lo1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; series piece
xlo1_4 lo1_4 sum lo1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; series piece
xlo1_5 lo1_mid sum lo1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; series piece
xlo1_cas ib_lo1 vbp lo1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrowest cascode, 0.25 uA/um
xlo2_1 lo2_1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; five in series at half width make a tenth of a unit
xlo2_2 lo2_2 sum lo2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series piece
xlo2_3 lo2_3 sum lo2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series piece
xlo2_4 lo2_4 sum lo2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series piece
xlo2_5 lo2_mid sum lo2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series piece
xlo2_cas ib_lo2 vbp lo2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrowest cascode, 0.25 uA/um
.ends
