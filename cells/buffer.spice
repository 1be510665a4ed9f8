.subckt buffer vdd vss inp inn outp outn vbuf

* FOLLOWERS
* LVT with body tied to source in its own p-well: no body effect, so the gain stays above 0.97
xfolp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfoln vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SINKS
* ten times the W=5 L=2 vbuf diode in bias, 25 uA per side
xsinkp outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xsinkn outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6

.ends buffer
