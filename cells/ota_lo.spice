.subckt ota_lo_unit a b vg vss
* ten ota_hi string units in series, so both OTAs use one model bin
xu1 a vg u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2 u1 vg u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3 u2 vg u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu4 u3 vg u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu5 u4 vg u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu6 u5 vg u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu7 u6 vg u7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu8 u7 vg u8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu9 u8 vg u9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu10 u9 vg b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ota_lo_unit

.subckt ota_lo vdd vss inp inn outp outn vcm vg vbn vbp ibias s2 s1 s0

* BIAS REFERENCE
* Every ratioed device is a repeated unit, nfet_01v8 W=1 L=20 or pfet_01v8_lvt W=1 L=12,
* because the kit's narrow-width terms put wider devices 10 to 45% off their W ratio. At a
* tenth of ota_hi's current, units of ota_hi's size sit in weak inversion, where their
* current mismatch set most of the spread of gin against gf1. L=20 is the kit's longest nfet.
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* LVT W=2 L=5 at a tenth of the current has the ota_hi pair's source voltage within 1 mV
xin1 foldn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 foldp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source sinks, IB = 4/3 ibias
xsinkp1 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp2 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp4 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn1 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn2 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn3 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION STRING
* base 3, bit2 4, bit1 2 and bit0 1 ten-unit elements per half, source to centre
xrp1 sp rp1 vg vss ota_lo_unit
xrp2 rp1 rp2 vg vss ota_lo_unit
xrp3 rp2 pa vg vss ota_lo_unit
xrp4 pa rp4 vg vss ota_lo_unit
xrp5 rp4 rp5 vg vss ota_lo_unit
xrp6 rp5 rp6 vg vss ota_lo_unit
xrp7 rp6 pb vg vss ota_lo_unit
xrp8 pb rp8 vg vss ota_lo_unit
xrp9 rp8 pc vg vss ota_lo_unit
xrp10 pc mid vg vss ota_lo_unit

xrn1 sn rn1 vg vss ota_lo_unit
xrn2 rn1 rn2 vg vss ota_lo_unit
xrn3 rn2 na vg vss ota_lo_unit
xrn4 na rn4 vg vss ota_lo_unit
xrn5 rn4 rn5 vg vss ota_lo_unit
xrn6 rn5 rn6 vg vss ota_lo_unit
xrn7 rn6 nb vg vss ota_lo_unit
xrn8 nb rn8 vg vss ota_lo_unit
xrn9 rn8 nc vg vss ota_lo_unit
xrn10 nc mid vg vss ota_lo_unit
* string switches
* W=1 stays under 3% of a ten-unit element at ss, 85 C
xswp2 pa s2 pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp1 pb s1 pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp0 pc s0 mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn2 na s2 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn1 nb s1 nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn0 nc s0 mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLDING SOURCES
xpref1 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref2 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref3 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref4 vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio1 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio3 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio4 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed part, IB + Iout - Icm = 5/4 IB per side
xtopn1 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn2 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn3 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn4 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn5 foldn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp1 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp2 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp3 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp4 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp5 foldp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode part, IB/4 per side at balance
xcmtopn foldn cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtopp foldp cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BRANCHES
* PMOS cascodes W=4 L=1 need little gate drive at 1.62 V, NMOS cascodes W=2 L=1 stay
* under the 0.5 uA per um that vbn is made for
xcasn outn vbp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp outp vbp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncasn outn vbn tailn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp outp vbn tailp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsinkn1 tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkn2 tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkp1 tailp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinkp2 tailp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FEEDBACK
* Tails of IB/4 limit the correction to a quarter of IB, so a CM offset against
* gf2's stronger loop on the same nodes cannot starve an output branch.
xcmta cmta ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtb cmtb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcma1 cmx outp cmta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcma2 cmy vcm cmta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmb1 cmx outn cmtb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmb2 cmy vcm cmtb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmlx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmly cmy cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_lo
