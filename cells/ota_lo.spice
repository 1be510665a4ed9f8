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

.subckt ota_lo vdd vss inp inn outp outn vcm vg vbn vbp ibias s2 s1 s0 g4 g3 g2 g1 g0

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
* base 2, bit2 4, bit1 2 and bit0 1 ten-unit elements per half, source to centre, and the
* gain segment between the two centres. At gain code 16 the segment holds 20 string units,
* the tenth element that each half gives up, so gin and gf1 keep the string they had.
xrp1 sp rp1 vg vss ota_lo_unit
xrp2 rp1 pa vg vss ota_lo_unit
xrp3 pa rp3 vg vss ota_lo_unit
xrp4 rp3 rp4 vg vss ota_lo_unit
xrp5 rp4 rp5 vg vss ota_lo_unit
xrp6 rp5 pb vg vss ota_lo_unit
xrp7 pb rp7 vg vss ota_lo_unit
xrp8 rp7 pc vg vss ota_lo_unit
xrp9 pc midp vg vss ota_lo_unit

xrn1 sn rn1 vg vss ota_lo_unit
xrn2 rn1 na vg vss ota_lo_unit
xrn3 na rn3 vg vss ota_lo_unit
xrn4 rn3 rn4 vg vss ota_lo_unit
xrn5 rn4 rn5 vg vss ota_lo_unit
xrn6 rn5 nb vg vss ota_lo_unit
xrn7 nb rn7 vg vss ota_lo_unit
xrn8 rn7 nc vg vss ota_lo_unit
xrn9 nc midn vg vss ota_lo_unit
* string switches
* W=1 stays under 3% of a ten-unit element at ss, 85 C
xswp2 pa s2 pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp1 pb s1 pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp0 pc s0 midp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn2 na s2 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn1 nb s1 nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn0 nc s0 midn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN SEGMENT
* The LSB is one gain unit, the string unit made 0.46 long, which has 1.18 to 1.23 times its
* resistance over the corners: about 0.05 dB on the lowest string where a part lands and
* 0.11 dB on the highest. The segment sits in series with R1, so its share, and with it the
* step, grows with the string code. 5 bits keep 0.7 dB of reach each way on the lowest string
* and the step under 0.15 dB on the highest. At the centre it leaves the halves symmetric.
* Two string units and the 15 gain units left at code 16 make the 20 string units that each
* half gave up.
xgfix1 midp vg gfix1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgfix2 gfix1 vg ga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g4 and g3 thermometer-coded: three segments of 8 gain units, bypassed by g3 or g4, by g4,
* and by g3 and g4. Every carry then trades 8 units for the 7 of bits 2 to 0, never 16 for 15,
* because one unit spreads by about 7% (sigma) and a binary carry at code 16 could step
* backwards on a part.
xgt1_1 ga vg gt1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_2 gt1_1 vg gt1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_3 gt1_2 vg gt1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_4 gt1_3 vg gt1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_5 gt1_4 vg gt1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_6 gt1_5 vg gt1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_7 gt1_6 vg gt1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1_8 gt1_7 vg gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_1 gb vg gt2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_2 gt2_1 vg gt2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_3 gt2_2 vg gt2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_4 gt2_3 vg gt2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_5 gt2_4 vg gt2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_6 gt2_5 vg gt2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_7 gt2_6 vg gt2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2_8 gt2_7 vg gc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_1 gc vg gt3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_2 gt3_1 vg gt3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_3 gt3_2 vg gt3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_4 gt3_3 vg gt3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_5 gt3_4 vg gt3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_6 gt3_5 vg gt3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_7 gt3_6 vg gt3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3_8 gt3_7 vg gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb2_1 gd vg gb2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb2_2 gb2_1 vg gb2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb2_3 gb2_2 vg gb2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb2_4 gb2_3 vg ge vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb1_1 ge vg gb1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb1_2 gb1_1 vg gh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb0_1 gh vg midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gain switches
* W=5 keeps the LSB switch under 3% of one unit at ss, 85 C, and each larger segment's
* switch under 3% of its segment
xswt1a ga g3 gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt1b ga g4 gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt2 gb g4 gc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt3a gc g3 gt3_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, so twice as wide
xswt3b gt3_mid g4 gd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswb2 gd g2 ge vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=2.83 ps=2.83
xswb1 ge g1 gh vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswb0 gh g0 midn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
