.subckt bias vdd vss iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg pd buf_off

* REFERENCE INPUT
* The diode is built as the master sink below, a self-cascode, so that the two match.
xref1 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit, long for matching and output resistance
xref2 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xref_top iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 16 times the W/L of the units below, long against DIBL

* POWER-DOWN
* pd holds the reference gate at vss and pgate at vdd, which stops every mirror here, the
* buffer sinks through vbuf, and the DAC through its reference.
xpd_inv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, no static current
xpd_inv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage
xpd_ref iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that it leaks little beside the 1 uA diodes
xpd_pgate pgate pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that it leaks little into the master

* PMOS MASTER
* The master sink takes no vbn cascode on purpose. The vbn generator runs on this current,
* so a vbn cascode here would give the bias a stable state with no current at all. Its drain
* sits one Vsg below vdd, so a plain sink moved every DAC current by 0.56% from 1.8 to
* 1.62 V. A self-cascode (a short wide device on the same gate) needs no bias of its own.
xmaster_sink1 master_sink_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xmaster_sink2 master_sink_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xmaster_sink_top pgate iref master_sink_mid vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; as xref_top
xmaster_cas pgate vbp master_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.25 uA/um
xmaster1 master_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit, 64 um2 for about 3% match
xmaster2 master_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit

* NMOS CASCODE BIAS
* vbn is a cascode replica at the 0.5 uA/um limit standing on about 300 kOhm of poly at 1 uA.
* Every NMOS cascode at or below that density then leaves at least the resistor drop across
* its sink. A plain small-W/L diode would let that margin grow by about 0.1 V from cold to hot.
xvbn_src1 vbn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit
xvbn_src2 vbn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit
xvbn_cas vbn vbp vbn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.25 uA/um
xvbn_rep vbn vbn vbn_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA on 2 um is the densest cascode allowed
xvbn_res1 vbn_foot vbn_res1 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm a piece, 0.30 V in all
xvbn_res2 vbn_res1 vbn_res2 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm
xvbn_res3 vbn_res2 vbn_res3 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm
xvbn_res4 vbn_res3 vss vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm

* PMOS CASCODE BIAS
xvbp_res1 vdd vbp_res1 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm a piece, 0.30 V in all
xvbp_res2 vbp_res1 vbp_res2 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm
xvbp_res3 vbp_res2 vbp_res3 vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm
xvbp_res4 vbp_res3 vbp_head vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 75 kOhm
xvbp_rep vbp vbp vbp_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA on 2 um is the densest cascode allowed
xvbp_sink1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xvbp_sink2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit

* DAC REFERENCE
xdac_src1 dac_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit
xdac_src2 dac_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit
xdac_cas iref_dac vbp dac_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 0.25 uA/um

* BUFFER SINK BIAS
* buf_off high opens the branch under its source and pulls vbuf to vss, so that the sinks
* and with them the followers carry no current.
xbuf_src buf_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 uA unit
xbuf_off_open buf_mid buf_off buf_cas_src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum size, its few mV come off the cascode headroom
xbuf_cas vbuf vbp buf_cas_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 0.25 uA/um
xbuf_diode vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one sink unit of the buffer at 0.5 uA
xbuf_off_clamp vbuf buf_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small and long for little leakage

* STRING GATE
* The string is fed at i_vg and its gates hang on vg through a poly resistor. No DC flows in
* the resistor, so vg is the string's drain voltage, and the resistor with the gate load
* filters the line.
xvs_in1 i_vs i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 uA unit
xvs_in2 i_vs i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 uA unit
xvs_sink1 vs_rep i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units sink i_vs plus i_vg
xvs_sink2 vs_rep i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 uA unit
xvs_sink3 vs_rep i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 uA unit
xvs_sink4 vs_rep i_vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 uA unit
xinput_rep vdd vcm vs_rep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the OTA input device
xstring7 i_vg vg string6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copy of the string unit
xstring6 string6 vg string5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xstring5 string5 vg string4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xstring4 string4 vg string3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xstring3 string3 vg string2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xstring2 string2 vg string1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xstring1 string1 vg vs_rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; string unit
xvg_res i_vg vg vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kOhm, short and not critical
.ends
