Design failures
===============

Each entry is a failure met while the schematic was designed, with its cause and the fix
that stands in the cells or benches now.

Folding sources in triode at ss, -40 C
--------------------------------------

The first ota_hi bench held vbp at vdd - 0.85 V. At ss, 1.62 V and -40 C the PMOS cascode
needed 0.70 V of gate drive, so the fold node sat 0.15 V below vdd and the folding sources
left saturation. The signal current then split into the sources and Gm fell from 3.4 to
2.1 uA/V at string 4 and DAC 16.

Fix: vbp is made in bias from a cascode replica standing on a poly resistor, and the output
cascodes are pfet_01v8_lvt W=4 L=1 so that they need less gate drive. The folding sources now
keep 0.11 to 0.20 V of Vsd above Vdsat at every corner (ota bench).

Degeneration dropping below T = 2 at ss, 85 C
---------------------------------------------

With IB equal to the DAC current, the arithmetic of the trim put ss, 85 C on string 7 and a
low DAC code, where 1 + T = IB/(2 n Ut Gm) gave T of about 1.7. That is a third-order
distortion of about -35 dBc in every OTA.

Fix: the input sinks of both OTAs carry 4/3 of their DAC current, at a cost of about 1.6 uA
per ota_hi. T at string 4, DAC 14 is now 4.3 to 5.4 over the corners (ota bench), and after
trim the THD is -66 dBc or better at every corner (tone bench).

Excess phase of ota_lo from the string
--------------------------------------

The first string unit was nfet_01v8 W=2 L=1.8. Each ota_lo element is ten units in series,
so its string held about 6 pF of gate capacitance on 2 MOhm and Gm had +11 degrees of phase at
52 kHz. Through gin that phase biases the trim probe by about 1% of f0.

Fix: the string unit is W=0.42 L=0.38, the smallest gate area at about the same resistance, in
both OTAs and in the vg replica. The ratio N L/W of the replica stack is unchanged, so its
overdrive is too. The excess phase of ota_lo is now +0.61 degrees at tt and +0.86 degrees at ss, 85 C
(ota bench), which is still over the 0.5 degree budget of the architecture. That biases
the probe by about 0.07% of f0, and the item stands in signoff/pending.

Mirror ratios from device width
-------------------------------

The first OTAs set their ratios by width (W=3 diode, W=4 sinks, W=2 branches). At L=4 um
the kit's narrow-width terms make a W=4 nfet_01v8 carry 1.29 to 1.47 times the current per
micron of a W=1 one, and a W=4 pfet_01v8_lvt 0.65 to 0.80 times. The ota_lo balance of
fixed and CMFB currents was off by up to 20%, and the hi to lo Gm ratio was 9.3.

Fix: every ratioed device is a repeated W=1 unit. The hi to lo Gm ratio is now 9.74 to 9.99
over the corners (ota bench). The ota_lo CMFB range became one unit, a quarter of IB, instead of
the 20% of the architecture.

Common-mode loop on V1 at 40 degrees
------------------------------------

V1 carries three CMFB loops, and its node capacitance is small because C1 floats. Without
compensation the loop crossed at 5.7 MHz with 40 degrees of margin at tt, against 45.

Fix: 0.2 pF of cap_mim_m3_1 from each ota_hi output to vss. The crossover is now 2.5 to
3.7 MHz with 57 to 64 degrees of margin over the corners (cmloop bench). The capacitors add
0.1 pF to each differential node, which moves f0 by about 1% and is trimmed out.

Section operating point
-----------------------

Newton, gmin stepping and source stepping all fail on the whole section at most corners,
because four CMFB loops and the resonator's DC loop share its nodes. ngspice then falls back
to a 10 us transient, which is too short for the resonator (2Q/w0 = 61 us) and left a wrong
state at ss, -40 C.

Fix: every AC and noise bench of the section sets `optran 0 0 0 1u 200u 0`, so the operating
point is a 200 us transient from rest. At ss, -40 C it agrees with a solution found from
nodesets within 0.1 mV on V1.

Trim probes from nodesets
-------------------------

Each trim probe runs that 200 us transient again, which is about 2,000 of its 2,600 Newton
iterations. We tried to start each probe's Newton from the nodesets of the state found at the
nearest code instead. Where Newton converged it took 10 to 40 iterations and read the same
phase within 0.05 degrees, but it failed from about one start in four, even four DAC codes
away. At ss, -40 C it diverged to NaN from DAC 14 to DAC 22, and ngspice's transient op then
ran for ten minutes from that state before it gave up. With any optran settings the transient
after a failed Newton starts from the failed iterate, not from rest, and from a poor start it
also settled on a wrong state (-88 degrees against -41).

Fix: none kept. Every probe settles from rest as before, so a sign-off run of the section
costs more than the 150 CPU minutes planned for CI (README, Sign-off).

Substrate ties too far from the core's NMOS
-------------------------------------------

The first drawing of meisa_core had p-taps only in the guard ring of each OTA. Magic's full
rules found 156 NMOS diffusions farther than 15 um from a p-tap (LU.2).

Fix: p-tap stripes run between the rows of the NMOS mirror array and below the n-well, so
every NMOS lies within 15 um of a tap. Both DRC decks are clean.

Unequal bottom plates on C2
---------------------------

In the first extraction V2 carried 86.9 fF to vss on v2p and 77.7 fF on v2n, although each
net holds four bottom plates. The outer metal3 bus of C2's row has a free edge to the
substrate worth about 9 fF over its 230 um, and that bus was always v2p. C1's outer bus lies
next to the channel tracks, which shield it.

Fix: C2's two buses trade tracks one gap right of the middle of the row, so each net runs
outermost for about half its length. The extraction now gives 82.6 and 82.0 fF on v2p and v2n,
and 79.9 and 79.0 fF on v1p and v1n.
