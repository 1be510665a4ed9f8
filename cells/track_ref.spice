.subckt track_ref vdd vss sel iref_pin iref_out pd

* SELECT
* pass is high while the pin current feeds the bias (sel and pd low), run while the loop runs
* (sel high, pd low). Both are low in power-down.
xinv_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_nor_p1 pass_mid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xpass_nor_p2 pass pd pass_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xpass_nor_n1 pass sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xpass_nor_n2 pass pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xpass_inv_p pass_b pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xpass_inv_n pass_b pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_nor_p1 run_mid sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_nor_p2 run pd run_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_nor_n1 run sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_nor_n2 run pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_inv_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR
xrun_inv_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.5 um long against leakage, as the start-up NOR

* PIN CURRENT
* Whenever the pin current does not pass, it is dumped to vss, so that the pin never floats.
xpass_n iref_pin pass iref_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.5 mV at 1 uA into the bias diodes
xpass_p iref_pin pass_b iref_out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 mV at ss, -40 C, which moves no current
xdump iref_pin pass_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that it leaks little while the pin current passes

* DISABLE
xoff_p pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_n ngate run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CONSTANT-GM LOOP
* The stacks are long nfet_01v8 units, not string units. One string unit's Vgs spreads by about
* 24 mV (sigma) in the kit's mismatch model, so a string-unit loop of under 60 devices spreads
* the current by about 5%, against 1.4% here.
* A PTAT share over res_high_po was tried and left out. It is flatter than this loop at both
* ends (0.82 to 0.84 at -40 C, 1.13 to 1.15 at 85 C), while the loop alone is already short
* at the hot end.
* K = 9 comes from three times the current and three times the length. I*Rp is about 0.36 V.
* The law depends on the inversion level, so Rp is set where the ss and ff laws straddle it.

* diode stack, 1.1 uA
xdiode1 diode1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L sets moderate inversion, 4 um2 a unit
xdiode2 diode2 ngate diode1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 diode3 ngate diode2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 diode4 ngate diode3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode5 diode5 ngate diode4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode6 diode6 ngate diode5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode7 diode7 ngate diode6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode8 diode8 ngate diode7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode9 diode_top ngate diode8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated stack, 0.36 uA
xdegen1 degen1 ngate foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdegen2 degen2 ngate degen1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdegen3 degen_top ngate degen2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdegen_cas pgate ngate degen_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the stack's drain against the supply

* Rp, about 1 MOhm
xrp1 foot foot1 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp2 foot1 foot2 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp3 foot2 foot3 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp4 foot3 foot4 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp5 foot4 foot5 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp6 foot5 foot6 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp7 foot6 foot7 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp8 foot7 foot8 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp9 foot8 foot9 vss sky130_fd_pr__res_high_po w=0.35 l=98.2
xrp10 foot9 vss vss sky130_fd_pr__res_high_po w=0.35 l=98.2 ; 98.2 um a piece balances the ss and ff laws

* GATE FOLLOWER
* The stack's gate sits 0.9 to 1.35 V above vss. The follower lowers the diode stack's drain by
* one Vsg, so that its mirror keeps a cascode at 1.62 V.
xfollow vss diode_top ngate ngate sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; own n-well at ngate for a low Vsg
xfollow_bias ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.18 uA, precision not needed

* PMOS MIRROR
* Each branch is a self-cascode: a long device for matching under a short wide one at the same
* gate, which holds the long device's drain about 0.2 V below vdd.
xmirror_loop loop_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.36 uA, 128 um2 for the mirror ratios
xmirror_loop_cas pgate pgate loop_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 8 times the W/L of the long device, and long against DIBL
xmirror_diode diode_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; three units, the current ratio of K
xmirror_diode_cas diode_top pgate diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 ad=27.84 as=27.84 pd=192.6 ps=192.6
xmirror_out out_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=16 ad=6.264 as=6.264 pd=43.78 ps=43.78 ; 2.7 units set 1.00 uA at tt, 27 C
xmirror_out_cas iref_out pgate out_mid vdd sky130_fd_pr__pfet_01v8_lvt w=86.4 l=8 ad=25.06 as=25.06 pd=173.4 ps=173.4

* START-UP
* sense is low after power-up or while the loop is disabled (sel low or pd high), and the
* kick pulls pgate down and ngate up. Once the loop runs, its copy charges sense to vdd and
* the kick is off with Vgs near -1 V. Nothing flows in the path then.
xsense sense pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.09 uA until sense is at vdd
xsense_reset sense run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds sense low while the supply ramps
xnor_p1 nor_mid sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_p2 kick run_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_n1 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_n2 kick run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long to limit the kick

* COMPENSATION
* The diode stack closes a local loop through the gate follower, with a second pole at ngate.
* Without this capacitor the loop oscillated at tt and ff (ngate 87 mV peak to peak at ff,
* -40 C), so diode_top takes the dominant pole.
xcdiode diode_top vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF

* HOLD CAPACITORS
* A supply ramp must not start the loop through the gate capacitances, or a missing start-up
* path would go unseen in simulation.
xcpgate pgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcngate ngate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
