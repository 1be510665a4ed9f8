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

Fix: every ratioed device is a repeated W=1 unit. The hi to lo Gm ratio became 9.74 to 9.99
over the corners (ota bench), and 9.89 to 10.28 once the input pair was split into the four
W=4 devices of the common-centroid quad. The ota_lo CMFB range became one unit, a quarter of IB, instead of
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

Fix: every AC and noise bench of the section sets its operating point by a transient from
rest, first `optran 0 0 0 1u 200u 0`. At ss, -40 C it agrees with a solution found from
nodesets within 0.1 mV on V1. The transient is now 40 us in steps of at most 200 ns (Trim
cost).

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

Fix: none kept. Every probe settles from rest as before. The cost was cut another way (Trim
cost).

Trim cost
---------

A sign-off run of the section took about 280 CPU minutes (schematic, with other jobs on the
machine), against the 150 planned for CI.
Nearly all of it was trims: 61 in a run (40 mismatch samples, the corners of four trimmed
benches and of the drawn core), each of 9 to 11 probes and a sweep, each probe about 14 s at
tt and 20 s at ss, -40 C (one ngspice process alone on the machine). Timing one probe showed
where the time went (tt, extracted core, codes 5 and 12, one process alone):

- 2.2 s reading the kit's models and expanding the netlist;
- 6.4 s in the first 20 us of the 200 us transient, where the bias starts at about 5 us
  (ss, -40 C: 5 us, settled by 15 us on every bias net within 1 mV); 1,550 of the 2,100
  Newton iterations fall there;
- 5.6 s in the last 180 us, where no bias net moves by 1 mV;
- and the separate sweep at the chosen codes ran a whole transient again, because every
  ngspice analysis finds its operating point anew: a second `ac` of 2 points in the same deck
  cost 6 s.

How long and in what steps the transient runs changes the state it ends in, because the
resonator rings down with 2Q/w0 = 61 us. Phase at 52 kHz against a 400 us run in 1 us steps
(-3.263 deg at tt, -0.855 deg at ss_cold):

=====================  ===========  ===========
transient              tt           ss_cold
=====================  ===========  ===========
1 us steps, 30 us      -3.753       -0.272
1 us steps, 50 us      -3.221       -0.948
400 ns steps, 40 us    -0.581       -0.985
200 ns steps, 25 us    -3.061       -0.843
200 ns steps, 40 us    -3.255       -0.857
=====================  ===========  ===========

A DAC code moves the phase by about 8 degrees at tt.

Fix:

- The transient is 40 us in steps of at most 200 ns (`optran 0 0 0 200n 40u 0`), within
  0.01 degrees of the long run at both corners. The probe with its sweep costs about 10 s at
  tt, where it cost 14 s. A supply ramp of 1 to 5 us inside the transient ended in wrong
  states (-22 to +144 degrees at tt) and was dropped.
- The probe's one AC sweep, 22 points 400 Hz apart from 47.6 to 56 kHz, gives both the phase
  at 52 kHz (its 12th point, checked) and the peak, so the trim needs no sweep of its own. On
  a Q = 10 response the parabola through the top three points reads f0 within 0.002% and the
  peak within 0.001 dB.
- The boundary searches guess the next code where tan(phase), near linear in f0 and so in the
  code, crosses zero, from two probed codes or from one and a slope: 0.14 per DAC code, and
  for the string code the step between strings 3 and 4 at DAC 14. A guess misses when it
  neither halves the bracket nor halves the smallest |tan(phase)| at its ends, and two misses
  in a row are followed by a halving. On the synthetic part of the unit tests the mean over
  400 parts fell from 8.7 to 6.4 probes. Replayed on the recorded phases of the 46 trims of a
  sign-off run (six corners and 40 samples, extracted core), the search reached the same codes
  in 6.0 probes on average where it had taken 7.5.
- The tone bench steps at most 200 ns, 96 steps a period, where it stepped 100 ns. At tt
  (extracted core) the gain moved from -0.352 to -0.363 dB and THD from -64.36 to -64.45 dBc,
  in 100 s where it took 184 s. At 400 ns the gain moved by 0.058 dB, so 200 ns stays. It
  now ends at 0.828 ms and reads the last 10 periods, where it ran to 1.02 ms and read 20;
  both windows start at 0.635 ms, and the two readings of the 200 ns run agree within
  0.002 dB in gain and THD.

Eight probes at once take 1.7 times the CPU time of one alone on this machine, so the CPU time
of a sign-off depends on how many runs share the cores.

Clean-clone runs of .ci/run on this machine (8 cores): with a first version of these changes
(a sweep of 43 points, a halving after every guess that missed, the tone read over 20
periods), 22.5 minutes and 160 CPU minutes; with the changes as above, 18.3 minutes and
126 CPU minutes, and in a second run of the same search with the same figures and probes,
20.5 minutes and 141 CPU minutes. The margin to 150 CPU minutes is therefore thin. Running the sign-off five runs at a time
(`signoff run -j 5`) instead of eight removed most of that cost: a clean-clone run that added
the model bench and its fault took 14.6 and 16.4 minutes and 62 and 70 CPU minutes in two
runs. The trims then took 6 to 8 probes at the corners and 5 to 7 on the 40
samples.

A probe in a process of its own paid ngspice's netlist and parameter expansion of the kit's
devices every time. Every probe of a trim now runs in one ngspice process, in pipe mode. The
probe bench is loaded once, and for each probe the trim deletes the vectors of the last one,
sets the eight code sources to 0 or to the deck's own supply source (`alter vdac0 dc =
@vdd[dc]`) and sends the bench's analysis again, followed by an echoed mark that ends the
read. Each `ac` still finds its operating point through `optran`, from rest, so the result
does not depend on the probes before it. At tt (extracted core) codes (3, 14), (4, 14),
(3, 14) and (5, 12) in one process gave -77.7174212361, -66.8421900462, -77.7174212361 and
-3.25549242965 degrees, and separate processes gave the same phases at (3, 14) and (5, 12) to
all 12 digits printed.

Wall time of `signoff sim signoff/meisa_band.toml trim --corner NAME --samples 0` (trim
bench, extracted core, signoff's own extraction included), in two rounds of the four runs one
after another, with other simulations on two to three of the machine's 8 cores:

=========  ========  ======  ==================  ================
corner     codes     probes  process per probe   one process
=========  ========  ======  ==================  ================
tt         (5, 12)   6       46.7 and 46.9 s     35.7 and 35.2 s
ss_cold    (4, 29)   6       49.6 and 50.7 s     36.5 and 36.8 s
=========  ========  ======  ==================  ================

The trim records of the two ways are identical at both corners: codes, probes, every phase,
the trimmed f0 and the peak gain. The five loads saved took 11 to 14 s, 2.2 to 2.8 s each,
which is close to the design's own record of the expansion (2.2 s) and far from the 5.5 s
seen on a loaded host, where the saving will be larger. New rows are budgeted with 37 s a
trim at either corner.

A later look went inside a probe (trim bench, schematic, ss_cold unless named, with other
simulations on five to seven of the machine's cores). Loading and expanding the probe deck
costs 2.3 to 2.8 s of CPU once a process (`rusage`: 2.3 s of expansion, 1.0 s of parsing). A
probe is 800 to 2,000 Newton iterations, nearly all in the 40 us transient, with 72% of its
time in the matrix load, 15% in factoring and 6% in solving, and 0.1 s in the AC sweep. What
was tried:

- The failed Newton attempt before the transient costs next to nothing. With `.option
  itl1=2` in place of 100, codes (3, 14) took the same 1,868 iterations and gave the same
  phase. Skipping it (`optran 1 0 0 200n 40u 0`) gave -85.97 degrees where it gives -77.64.
- KLU in place of Sparse 1.3 moved the phases of the trim's six probes by 0.001 to 0.012
  degrees, with no clear saving of time.
- A transient of 400 us in place of 40 us moved the phases by up to 0.006 degrees at ss_cold
  and 0.014 degrees at tt, codes (5, 12). The state after 40 us still carries about 0.01
  degrees of the ring-down, so a change to the start, the steps or the solver moves each
  phase by about as much as the trims may move against the runs before.
- Starting a probe from the last probe's state (`optran 1 0 0 200n 40u 0` after the first
  probe, tt) gave -70 to -90 degrees and about -20 dB on every later probe, in more
  iterations.

Fix: the probe stays as it is, and the search starts at string 5, where most parts cross
52 kHz at DAC 14, and its neighbour on the side of 52 kHz, in place of strings 3 and 4. The
first string guess takes a step of tan(phase) of at least 1.7 a string, because the clip at
80 degrees flattens the step between two strings far from 52 kHz. Every probe gives the same
phase as before, and the trims below found the same codes, f0 and peak gain (trim bench,
schematic). Newton iterations are summed over the trim's probes, and CPU time is the median
of four or five runs of the old and the new search side by side.

==================  =============  ===================  ================
trim                probes         Newton iterations    CPU time (s)
==================  =============  ===================  ================
tt                  6 to 5         8,639 to 7,398       34.1 to 29.7
ss_cold             6 to 5         10,534 to 8,666      43.4 to 31.6
ss_hot_cap_low      7 to 5         9,581 to 6,790       43.0 to 31.9
ss_hot              8 to 7         8,726 to 7,918
ff_cold             7 to 7
ff_hot              6 to 5
ss_cold, 4 samples  24 to 19
track_trim ss_cold  7 to 6
==================  =============  ===================  ================

The CPU times of single runs spread by about 25% with the machine shared, so the iterations
are the firmer measure. The 400 synthetic parts of the unit tests take 6.0 probes on average
where they took 6.4.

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

Model f0 off at ss, -40 C
-------------------------

The first model OTA held its outputs at vcm and took Gm at an input common mode of exactly
vcm. Its f0 agreed with the transistor section within 0.3% at five corners but was 0.95% low
at ss_cold (model bench, extracted core), at the edge of the 1% limit.

The section's CMFB loops have a low gain, so V1 settles 2.4 mV and V2 3.8 mV below vcm at
ss_cold. The string's gate voltage vg is set against vcm, so a lower input common mode lowers
the pair's sources and raises the string's gate drive. Gm of ota_hi rises by 0.31% per mV
there (ota bench at string 4, DAC 29), which puts g2 and gf2 0.7% and 1.2% above the bench's
figure.

Fix: the ota bench prints the change of Gm with input common mode and the output CM level and
CM conductance of each CMFB, and the model OTA carries all three. V1 and V2 then settle where
the transistors put them, and the model's f0 agrees within 0.04% at all six corners.

String bits crossed stop the trim
---------------------------------

The model's planted fault was first drawn as str1 and str0 crossed at the core's instance in
meisa_band. The direction check still passes, since strings 3 and 4 do not move, but at tt the
search then lands on string 5, which drives the core at string 6. The DAC cannot pull that
string down to 52 kHz. The trim bench at tt on a patched copy (extracted core) stopped as out
of range, with f0 above 52 kHz at string 5, DAC 0 (phase +51 deg), and a bench that stops with
an error is no catch.

Fix: the fault crosses dac4 and dac3 at the DAC's instance instead. Every trim completes, and
the model misses by -5.6% at tt and -5.0% at ss_hot_cap_low (model bench, extracted core).

Tracking reference low at the ss corners
----------------------------------------

Tracking reference study put T at 2.2 (ss_cold) and 2.4 (ss_hot) after trim for a reference
of 1.0 uA at tt, 27 C blended from 0.4 PTAT and 0.6 constant-gm, because both ss corners pair
the law with res high. To check the arithmetic we drove the iref pin of the section with the
current that such a reference would give at each corner, an ideal source in place of the
1 uA in copies of the probe, sweep, ota and tone decks (a bench edit that is not kept), and
ran the model and tone benches (extracted core):

==========  ========  ========  =====  =========================
corner      iref      codes     T      gain at 100 mV (tone)
==========  ========  ========  =====  =========================
ss_cold     0.622 uA  (7, 10)   2.08   -2.00 dB
ss_hot      0.997 uA  (7, 7)    2.29   not run
ss_cold     0.671 uA  (6, 26)   3.11   -0.86 dB
ss_hot      1.075 uA  (6, 26)   3.53   not run
==========  ========  ========  =====  =========================

At 0.622 uA the trim lands on string 7 and IB/Gm falls to about 0.17 V, so the 100 mV tone
is compressed and the function row fails at ss_cold. One string lower, T and the gain recover.

Fix: the reference is one constant-gm loop in moderate inversion (next entry), whose current
moves less with the resistor corner than the blend. It gives 0.682 uA at ss_cold and
1.069 uA at ss_hot for 1.00 uA at tt (track_ref bench, schematic), so both ss corners land on
string 6 and the reference stays at 1 uA at 27 C, where it adds no current to the bias tree.

PTAT share flatter than planned
-------------------------------

A weak-inversion Delta-Vgs share over res_high_po gave 0.82 to 0.84 of its 27 C value at
-40 C and 1.13 to 1.15 at 85 C (track_ref bench, schematic), flatter than the 0.799 and 1.154
of the plan's arithmetic. Every constant-gm variant was already short of the law at the hot
end, so a blend with that share only moved it further off.

Fix: one constant-gm loop, its inversion level set by the length of Rp (ten res_high_po
pieces of 98.2 um, about 1 MOhm) where the ss and ff laws straddle the needed one. Its law
error is 1.29% at tt and 2.08% at worst (ff), in current, or about 1.4% in f0.

String units in the reference
-----------------------------

A first loop of string units (24 and 8 in series) spread the current by 5.2% (sigma, 20
samples at tt, track_ref bench), because one string unit's Vgs spreads by about 24 mV in the
kit's mismatch model. The string itself averages that over its many units, but a loop of
under 60 devices cannot.

Fix: the stacks are long nfet_01v8 units (W = 1 um, L = 4 um), 9 in the diode stack and 3
over Rp. The spread is 1.35% at tt and 1.98% at ss_cold (20 samples). The loop then does not
share the string's model bin. The ss and ff laws, within 2.1% of the needed one, show that
it still follows the string over process.

Reference mirrors at 1.62 V
---------------------------

In the first cut of the reference the PMOS of the degenerated branch left saturation at ss,
1.62 V, and the law missed by -9.5% at 85 C (track_ref bench, schematic). With plain PMOS
mirrors the output also moved by 2.5 to 4% from 1.62 to 1.98 V, and by 1.9% with an NMOS
cascode.

Fix: wider PMOS, then self-cascoded mirrors (a long device under a short wide one at the same
gate) and a PMOS follower that lowers the diode stack's drain by one Vsg, so the mirror keeps
its cascode at 1.62 V. The output moves by 0.36 to 0.45% over the supply range at every corner.

Reference loop oscillating
--------------------------

With the reference in the section, the trim at ff_cold kept DAC 30 with f0 +1.56%, because
the phase jumped by 45 degrees from DAC 29 to 30 and fell back at 31. The probe's operating
point, a 40 us transient, ended at a different reference current for each code
(0.861 to 0.883 uA), and the reference current in the start-up bench wandered by 3% in 1 us
steps. In 50 ns steps the block alone oscillated, with its gate ngate at 20 mV peak to peak at
tt and 87 mV at ff, -40 C. The diode stack closes a local loop through its gate follower, and
the pole at diode_top sat above the pole at ngate, which carries the stack's gates and its
hold capacitor.

Fix: about 1 pF of MIM from diode_top to vss makes that node's pole dominant. The ripple reads
0 mV at all six corners (track_ref bench, 50 ns steps), and the block bench now prints
it as a row (reference_stability). The trim at ff_cold then keeps (2, 24) at -0.29%, with
steps of about 7 degrees a DAC code.

Peak gain following the string code
-----------------------------------

After trim the peak gain ran from -0.40 dB at ff_cold (string 1) to +0.09 dB at ss_hot
(string 7), extracted core, which the output resistance of ota_hi did not explain. The term is
the excess phase of g2 and gf2. A lag ϕ in each lowers the damping of the loop by Q ϕ, so
0.1 deg in each OTA raises the peak gain by about 0.3 dB. The lag comes from the fold node,
whose capacitance works against the cascode's gm, and gm follows the branch current over Ut.
After trim that is about 1/(T + n), so the lag is largest where T is smallest (ss_hot) and
smallest where T is largest (ff_cold). The source nodes add a lead that grows with R1, which
pushes the same way. On the extracted core at the trimmed codes, the fold nodes' wiring
(70 fF each) raised the peak gain by 0.30 dB at ss_cold and 0.51 dB at ss_hot, and the source
nodes' wiring (42 fF each) lowered it by 0.24 and 0.13 dB (section sweeps with those
capacitors taken out of the extracted netlist).

Fix: the devices on the fold and source nodes of ota_hi sit together at the left of their rows,
which cut the fold wiring to 43 fF and the source wiring to 30 fF. The term is smaller but not
removed, because the output resistance of 0.8 GOhm needs L = 2 cascodes, whose own gate
capacitance adds about 0.07 deg of lag at ss_hot. A capacitor cannot cancel it: one between V1
and V2 gives g2 a lead and gf2 the same lag, and one from the fold node to the output only
moves the capacitance. gin runs at 0.93 of gf1's current instead, which lowers its Gm by
1/(1 + T) of that share, most where T is lowest, and centres the corners (Output resistance
and peak gain in the datasheet).

CM loop with larger CM devices
------------------------------

The first cut of the longer folding sources used the same unit for the CM tops and the CMFB
loads (W=4 L=8). The CM loop's phase margin fell from 58 to 20 deg at ff_hot (cmloop,
schematic), because the larger gates on cmy brought its pole down to the loop's crossover.

Fix: the CM tops and loads are W=2 L=4, and the CM compensation capacitors grew from 0.2 to
0.29 pF. The margin is 54 deg or more at every corner (cmloop).

Shorted ports after two device kinds of one size
------------------------------------------------

With the NMOS cascodes of ota_hi drawn as a kind of their own, W=4 L=2, LVS of meisa_core found
v1p shorted to v1n, v2p, v2n and vbn. The input pair's kind has the same device and size,
and Magic's generator handed back the first cell for the second request, placed with the
other kind's measures.

Fix: the NMOS cascodes use the pair's kind, and the layout script says that no two kinds may
share a device and size.

Layout rows past the n-tap and a riser on a port
------------------------------------------------

With the W=6 L=12 folding sources the two PMOS rows of ota_hi grew taller, and DRC found 56
PMOS diffusions more than 15 um from an n-tap (LU.3). The wider OTAs also moved the capacitor
rows, which are centred under the two OTAs, so that a riser of v2n landed on a port spine of
gf2 and the layout script stopped.

Fix: an n-tap stripe between the two PMOS rows, and the capacitor rows move in 0.5 um steps,
left and right in turn, from the centre until no riser lands on a port stub. DRC and LVS of
meisa_core pass.

Sensitivity runs outside the project's ngspice settings
-------------------------------------------------------

The first sensitivity runs over mismatch samples were decks run by hand, without the
.spiceinit that signoff and meisa.spice.run write (HSPICE-compatible parameter handling among
them). Their samples drew other mismatch than the same seeds in signoff and gave twice the
spread of the peak gain (0.217 against 0.105 dB over 12 samples at ss_cold, string 4, DAC 30).

Fix: doc/sensitivity.py runs the project's sweep bench through meisa.spice.run, so its samples
are signoff's, and the records of the peak gain's sigma were measured again with it.

Gain reach on the lowest string
-------------------------------

The first gain segment took one string unit as its LSB. On string 5 at tt the trim bench gave a
reach of -0.91 and +0.95 dB around gain code 16 (trim bench, extracted core). The step measured
there puts gin's R1 + 2Ut/IB at about 142 string units, and on string 2, where ff_cold lands,
at about 210, so the same segment would reach only about 0.65 dB each way there, short of the
0.7 dB that the gain code needs. A fixed segment is a share of R1, and that share is smallest
on the lowest string.

Fix: the gain unit is the string unit made 0.46 um long, which stays in the string unit's model
bin (W 0.42 to 0.55 um, L 0.25 to 0.5 um) and has 1.18 to 1.23 times its resistance at the
tt, ss and ff processes from -40 to 85 C (a bench of one unit of each at a fixed gate drive).
The reach at ff_cold on string 2 is then -0.76 and +0.78 dB, and the step at ss_hot on string 7
is 0.10 dB at the landing code (trim bench, extracted core).

Supply through the master sink
------------------------------

From 1.8 to 1.62 V every DAC current moved by 0.56% (a block deck of bias, DAC, reference and
one ota_hi at tt), because the master sink of bias takes its drain voltage from pgate, one Vsg
below vdd, and it takes no vbn cascode (the vbn generator runs on its current). i_vg, whose
source has no room for a vbp cascode, moved by 1.3%. f0 fell by 0.5% with the iref pin and
0.7% with the tracking reference (drift bench, tt, extracted core).

Fix: the master sink and the reference diode that it mirrors are self-cascodes, a long top
device on the same gate over the W=2 L=8 units, and so is the i_vg source. A top device of
L=1 removed only half of the term through its own DIBL, so the tops are L=4. In weak
inversion the top device left the i_vg unit about 2 Ut of Vsd and 11% less current, which
raised R1 by 7%, moved every trim about eight DAC codes up and put the tracking trim at
ss_hot on string 7 with T at 2.44, under its 2.5 row (track_trim bench, extracted core). The
i_vg unit is now 18 um wide in place of 16, which gives the overdrive back (0.230 V at tt,
string 4, DAC 14, ota bench, schematic). f0 now moves by +0.02% (tt), -0.07% (ss) and +0.02%
(ff) with the iref pin and by -0.22%, -0.35% and -0.19% with the tracking reference from 1.8
to 1.62 V (drift_supply and track_drift benches, extracted core, `signoff sim`, 40 us transient
operating point); the last clean-clone sign-off run gave -0.11%, -0.20% and -0.12% with the
tracking reference, within the 0.3% of supply_term_tracking at all three.

Tracking law following the code
-------------------------------

With the codes forced at tt in the tracking mode, f0 moved by -2.63% at string 7, DAC 7 and
+1.31% at string 2, DAC 31 from 27 to -40 C (drift point bench, extracted core), nearly in
proportion to T. The string's R1 fell by 4.4% from 27 to -40 C while the pair's share of 1/Gm
rose by 7 to 10% (ota bench), and the codes set the weights of the two. With ideal current laws
on the bench, the pair's share holds only if IB goes as 0.872 and 1.127 of its 27 C value at
-40 and 85 C, and R1 only if i_vg goes as 0.736 and 1.247, while one DAC code feeds both.

Three attempts (records/tracking_law/) tried to give R1 the steeper law from one current: a
replica foot one resistor drop down, whose sinks left saturation at 85 C; a flat step of short
LVT devices under a 144-unit replica with the reference near weak inversion, which lowered the
spread over the codes at -40 C but cost every code 1.2 to 2.3% at 85 C; and the balance of
the two ends with the stack's length, the loop's inversion level and a share that rises with
temperature, which only traded one end for the other.

Fix: none kept for the code term. With the self-cascodes of the entry above the drift with
the crossings is 2.91% at (7, 7) and 2.98% at (2, 31) (track_drift_codes bench, tt, extracted
core), against 3.36% and 2.98% before, and 1.60% (tt), 2.45% (ss) and 2.06% (ff) at each
process's own codes (track_drift bench, `signoff sim`, 40 us transient operating point); the
last clean-clone sign-off run gave 2.78%, 2.88%, 1.49%, 2.30% and 2.04% (Tracking law at every
trim code, What was kept). The nominal drift stays over its 1.5% budget and is listed in
signoff/pending.

Probe operating point in the tracking mode
------------------------------------------

In a clean-clone sign-off run, one of the 20 mismatch samples at ss_cold in the tracking mode
stopped its trim. On string 7 at DAC 9 and below the probe read the section at -120 dB with
a phase of -137 deg, while string 7 at DAC 14 read -1.5 dB. The 40 us transient that gives the
probe its operating point had not settled: the tracking reference starts by about 9 us, vg
rises at about 18 us, and ota_lo's bias node, 21 gates of W=1 L=20 charged by a DAC branch of
about 60 nA, holds its CM loop off until about 30 us. The loop then slews, the fold nodes of
gin and gf1 fall to about 0.05 V for a few microseconds, and they recover by about 42 us (a
transient from rest of that sample at (7, 9), extracted core). With the bias and DAC of
before the self-cascodes the same sample recovered by about 39 us, so the margin was already
thin.

Fix: every deck that takes its operating point from a transient from rest runs it for 60 us,
in steps of at most 200 ns, in place of 40 us. The fold nodes at 60 us then agree with a
400 us run within 0.1 mV at (7, 0) and (7, 9) of that sample, and the probe at tt, (5, 12)
moves by 0.0015 deg. A probe takes about 11% more time.

Trim cost in CI
---------------

The project's CI run of .ci/run took 44.8 minutes (2,689 s wall, 11,576 s user CPU), against
30. About 95 trims of 5 to 12 probes each made most of it, and after the entry above every
probe ran a 60 us transient, which only the tracking mode needs. Five and two sign-off runs at
a time left cores idle: 24 copies of one probe (ss_cold, codes (4, 29), gain 19) took 41 s
five at a time, 36 s six, 29 s seven and 27 s eight, so eight at once finish the same work
sooner, although each takes about 1.4 times as long as alone.

One probe alone at ss_cold, codes (4, 29), gain 19, extracted core (user CPU):

==========================  ===========  ===========  ============
transient                   solver       CPU (s)      phase (deg)
==========================  ===========  ===========  ============
200 ns steps, 60 us         Sparse 1.3   9.7          0.1676
200 ns steps, 60 us         KLU          9.1          0.1691
200 ns steps, 40 us         Sparse 1.3   6.6 to 7.4   0.1686
200 ns steps, 40 us         KLU          6.1 to 6.8   0.1690
==========================  ===========  ===========  ============

With the iref pin the 40 us transient settles: at ss_cold, codes (7, 0), (7, 9) and (4, 29)
on the nominal part and on samples 5, 17 and 33 (KLU), it reads the phase of a 400 us run
within 0.0004 deg at 0.17 deg (nominal part, (4, 29)), 0.016 deg at 76 to 82 deg, 0.07 deg
at 10 deg and 0.22 deg at -28 deg; far from f0 a phase error of 0.2 deg is an f0 error of
about 0.02%, and no probe settled to a wrong state.

Fix: the decks that take their operating point from a transient from rest run it 40 us with
the iref pin and 60 us with the tracking reference, chosen in the deck by the iref_sel
source; the CM-loop deck, which holds iref_sel low, runs 40 us alone, and tests/test_spice.py
checks every such deck. The decks of the probe, the sweeps, the reference bench, the drift
points and the CM loop use KLU. The trim bench at ss_cold went from 92 s to 52 s (nine probes, alone on the
machine, extracted core), with the same codes, f0 within 0.0001% and peak gain within
0.0002 dB. The section's configuration runs seven at a time and the core's one, side by side.
Three clean-clone runs of .ci/run then took 18.9, 20.7 and 22.0 minutes (1,135 to 1,318 s
wall, 5,977 to 7,114 s user CPU), the section's spec check 792 to 945 s and its planted faults
328 to 360 s.
