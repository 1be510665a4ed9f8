.subckt ota_hi vdd vss inp inn outp outn vcm vg vbn vbp ibias s2 s1 s0

* BIAS REFERENCE
* Every ratioed device is a repeated unit of its group, because the kit's narrow-width terms
* put wider devices 10 to 45% off their W ratio. The NMOS unit nfet_01v8 W=1 L=12 sets about
* 0.2 V of overdrive, so the sinks' noise current stays low.
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* LVT W=8 L=2 keeps the sources above 0.32 V at ss, -40 C. Each device is two halves of
* W=4 in a common-centroid quad (A B B A), listed as drawn.
xin1a foldn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1b foldn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2a foldp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2b foldp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source sinks, IB = 4/3 ibias
xsinkp1 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp2 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp4 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn1 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn2 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn3 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION STRING
* unit: nfet_01v8 W=0.42 L=0.38 in triode at vg, about 15 kOhm at tt. Minimum area keeps
* the string RC, and with it the excess phase, small. Each half holds base 3, bit2 4,
* bit1 2 and bit0 1 units from the source to the centre.
xrp1 sp vg rp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp2 rp1 vg rp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp3 rp2 vg pa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp4 pa vg rp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp5 rp4 vg rp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp6 rp5 vg rp6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp7 rp6 vg pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp8 pb vg rp8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp9 rp8 vg pc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp10 pc vg mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42

xrn1 sn vg rn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2 rn1 vg rn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn3 rn2 vg na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn4 na vg rn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn5 rn4 vg rn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn6 rn5 vg rn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn7 rn6 vg nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn8 nb vg rn8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn9 rn8 vg nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn10 nc vg mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
* string switches
* minimum length, W=5 stays under 3% of one unit at ss, 85 C
xswp2 pa s2 pb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp1 pb s1 pc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp0 pc s0 mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn2 na s2 nb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn1 nb s1 nc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn0 nc s0 mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLDING SOURCES
* pfet_01v8_lvt W=6 L=12 units: the length lowers their output conductance, and W/L = 0.5 keeps
* them 0.15 V out of triode at ff, 85 C, where the fold node sets ota_hi's output resistance.
xpref1 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref2 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref3 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref4 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio1 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdio2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdio3 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdio4 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fixed part, IB per side
xtopn1 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopn2 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopn3 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopn4 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopp1 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopp2 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopp3 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtopp4 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* common-mode part, IB/2 per side at balance
* W=2 L=4 units, as the CMFB loads: larger gates on cmy cost the CM loop its phase margin
xcmtopn1 foldn cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmtopn2 foldn cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmtopp1 foldp cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmtopp2 foldp cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BRANCHES
* PMOS cascodes W=16 L=2: the length doubles their gain over L=1 for 1 GOhm at the outputs,
* and the width keeps their gate drive, and so the fold node, low enough for the tops at ff,
* 85 C. NMOS cascodes W=4 L=2 double the gain as well and stay under the 0.5 uA per square
* that vbn is made for.
xcasn outn vbp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp outp vbp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncasn outn vbn tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncasp outp vbn tailp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsinkn1 tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkn2 tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkp1 tailp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkp2 tailp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FEEDBACK
* Two gate-sensed LVT pairs compare the outputs with vcm, and their vcm side drives the
* CM tops. W=4 L=4: with smaller pairs their mismatch turned the differential output into a
* CM correction, which the CM tops' own mismatch returned as a differential conductance.
xcmta1 cmta ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmta2 cmta ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtb1 cmtb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtb2 cmtb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcma1 cmx outp cmta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcma2 cmy vcm cmta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmb1 cmx outn cmtb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmb2 cmy vcm cmtb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmlx1 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmlx2 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmly1 cmy cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmly2 cmy cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CM COMPENSATION
* 0.29 pF MIM per output sets the CM loop crossover below the cmy and fold poles
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ota_hi
