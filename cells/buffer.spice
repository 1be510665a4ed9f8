.subckt buffer vdd vss inp inn outp outn vbuf

* FOLLOWERS
* LVT with body tied to source in its own p-well: no body effect, so the gain stays above 0.97
xfolp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion at 4 uA, 2.8 fF on V1
xfoln vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion at 4 uA

* SINKS
* eight copies a side of the vbuf diode unit in bias, 4 uA per side
xsinkp1 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit, L=4 for output resistance
xsinkp2 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp3 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp4 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp5 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp6 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp7 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkp8 outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn1 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit, L=4 for output resistance
xsinkn2 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn3 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn4 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn5 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn6 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn7 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit
xsinkn8 outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA unit

.ends buffer
