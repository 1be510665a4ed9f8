Design review
=============

The architecture was reviewed before design by reading, with concrete failing cases worked
through it. A second reading added three cases (S1 to S3), and a review of the first landing
on transistors added L1 to L6. A review of the signed-off section and of the plan for the
tracking reference, power-down and peak-gain work added M1 to M5, L7 and L8. A review of the
section with its modes and of the plan for the gain code, the tracking law and the drawn macro
added N1 to N4 and D1 to D5, and a review of the gain-code and tracking-law plan added G1 to
G5. Each row gives the case, its severity, the fix or the reason for none, and the run or test
that covers it. "Open" means the covering run is not built yet and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ff, -40 C the untrimmed f0 was 1.42 of 52 kHz and the DAC alone could not pull it
       back, so the search railed. The fine LSB at ss, 85 C was up to 1.15%.
     - serious
     - The DAC feeds the vg and source-node replicas as well as IB, so a DAC step lowers R1
       while it raises IB. The section spans at least 22.0% on the DAC with a mean LSB of
       0.77% or less, every coarse step is at most 0.84 of its string's fine span, and the
       reach is at least 0.77 to 1.22 of 52 kHz at every corner. The step of each code
       reaches 0.94% at the lowest DAC codes, above the 0.85% budget (signoff/pending,
       dac_lsb), which half an LSB of 0.47% still keeps inside the 1% row.
     - f0_trimmed at every corner (met); `make reach` (Trim range) and `make calibration`
       (Calibration); unit tests of the search on synthetic parts (tests/test_trim.py).
   * - R2
     - A bit of 1 bypasses its segment, so f0 rises with the code, while the first search
       assumed it falls and railed at tt.
     - serious
     - Higher codes raise f0 for both codes. The trim checks that the phase rises between
       the first two strings it probes (5 and a neighbour) at the corner in use and stops with
       an error if not.
     - tests/test_trim.py (both directions, reversed part raises); the check runs in every
       trim.
   * - R3
     - A replica of one string unit fed a share of 1 uA runs in weak inversion and cannot
       bias the unit.
     - serious
     - The replica is a stack of seven string units, diode connected, fed from a DAC branch
       and standing on a copy of the input device.
     - ota and bias benches record vg overdrive (0.17 to 0.30 V) and R1 (166 to
       256 kOhm at string 4, DAC 14) at the five corners.
   * - R4
     - After trim Gm = w0 C, so noise is worst at ss, 85 C with cap low, which the first
       budget missed.
     - serious
     - Long NMOS mirror units keep the current sinks' noise low (doc/failures.rst). The
       crossing is a corner of the sign-off configuration with a noise row of its own.
     - noise_slow_hot and noise_slow_hot_cap_low rows (224 and 297 uVrms, extracted core); every
       all-corner row also holds at the crossing.
   * - R5
     - IB = 1 uA with R1 = 200 kOhm gives Gm 15% high, and the body effect was left out.
     - serious
     - Design point recomputed with n of about 1.35. ota_hi reads 3.11 uA/V at tt at
       string 4, DAC 14 (ota bench, schematic, input pair as the four W=4 devices of the
       common-centroid quad; 3.05 uA/V as one W=8 pair).
     - ota bench (Gm at the nominal codes, five corners).
   * - R6
     - Three CMFB loops on V1: a strong ota_lo CMFB fights gf2's and can starve a 0.1 uA
       branch.
     - minor
     - ota_lo's CMFB is a diode-loaded pair whose correction is limited to one current unit,
       a quarter of IB (the architecture asked for a fifth; unit devices set the quarter).
     - cm_stability and startup rows (met at five corners).
   * - R7
     - ota_lo units ten times longer fall in other model bins, so Q moves with temperature.
     - minor
     - Each ota_lo element is ten ota_hi units in series. A single device ten units long
       was measured at 0.80 to 0.93 of ten units over the corners, so the rule stands.
     - hi to lo Gm ratio 9.89 to 10.28 over the corners (ota bench, schematic, quad input
       pair); reference_match at tt.
   * - R8
     - With IB fixed from iref, T after trim ran from 1.7 to 6.6 over the corners.
     - minor
     - Joint DAC scaling of IB and R1 (R1), and IB at 4/3 of the DAC current.
     - ota bench T of 4.3 to 5.4 at the nominal codes.
   * - R9
     - The supply table mixed DAC codes.
     - minor
     - Every line at DAC 31.
     - supply_current at DAC 31 (43.6 uA at tt).
   * - R10
     - Harmonic weights sum to 0.575, so -40 dBc OTAs miss the -45 dBc stretch row.
     - minor
     - T above 4 gives OTA HD3 well under -50 dBc.
     - thd and thd_typical_stretch rows (-66 dBc or better at every corner).
   * - S1
     - The trim tone had no amplitude. At 100 mV the OTAs compress by three times their
       HD3, and a tester trimming with that tone would set f0 high.
     - serious
     - The tester tone is 20 mV peak differential, where compression is under 0.1% of Gm.
       Simulated trims use AC analysis, the small-signal limit of that tone.
     - `make toneprobe`: at tt and the trimmed codes the 20 mV transient tone reads -3.45
       degrees against -3.22 degrees from the AC probe, 0.02% of f0.
   * - S2
     - V1 was not on a pin, so a second section could only be fed from the buffer outputs,
       one Vgs below vcm.
     - serious
     - v1p and v1n are macro pins.
     - `make cascade`: with a second section's gin on v1p/v1n the section trims at tt to
       -0.33% and lies within 0.59 dB of the ideal section, both sections at their own
       trimmed codes (extracted core, Cascade trim).
   * - S3
     - The HD3 budget ignored compression, and the neighbour rule could keep a low-T code.
     - serious
     - When both string neighbours reach 52 kHz the trim keeps the lower string code, which
       has the higher T. T is above 4 at the nominal codes at every corner, so the OTA HD3 is
       far inside the -45 dBc that the case asks for.
     - tests/test_trim.py (neighbour rule); function and thd rows at every corner.
   * - L1
     - The OTAs need an output resistance near 1 GOhm, and nothing measured it. A low value
       damps both integrators, so Q and the peak gain fall.
     - minor
     - The ota bench prints the differential output resistance at string 4, DAC 14. ota_hi
       reads 0.31 to 0.41 GOhm and ota_lo 2.7 to 5.5 GOhm over the five corners (schematic),
       below the 0.5 GOhm mark for ota_hi. We keep the cascodes, because the loss is small and
       systematic: it adds about 1.6 to 2.1% to w0/Q and lowers the peak gain by 0.14 to
       0.18 dB (datasheet, Output resistance). The trim takes f0 from the phase, which the loss
       does not move.
     - ota bench at five corners (rout_diff_hi_gohm, rout_diff_lo_gohm); mismatch_yield.
   * - L2
     - Once meisa_core is drawn, a command bench that composes its own deck could define the
       core twice, the schematic beside the extracted netlist, and simulate the schematic
       while the report says extracted.
     - serious
     - No deck includes the schematic of a listed cell. The section fixture includes only
       meisa_band, and the composed decks add the schematic of each cell below it that the
       netlist does not define (meisa/spice.py, missing_cells). ota_hi now lives only inside
       the core, so the ota block deck includes it itself.
     - tests/test_spice.py (missing cells). In a clean-clone run of .ci/run the decks at tt
       of trim, tone, noise, reference, cmloop, powerup and supply were read: each defines
       meisa_core once, as the extracted netlist (854 capacitors), and ota_hi nowhere outside
       it. The trim deck of signoff/meisa_core.toml holds the extracted core and includes the
       schematics of the four other blocks. The ota, bias, idac and buffer block benches are not run by the sign-off, as no
       row uses them; they run with `make blocks`.
   * - L3
     - At ss_cold two draws of 40 samples put the worst peak gain at -0.83 and -0.85 dB
       against 1 dB, with a mean of -0.31 dB and a sigma of 0.21 dB.
     - minor
     - The mean is accounted for by the buffer (-0.17 dB at ss_cold, buffer bench) and by the
       output resistance of the OTAs (-0.15 dB, L1). The spread comes from the gin to gf1
       ratio under mismatch. The datasheet states the margin. With the extracted core the 40
       samples of a clean-clone run gave a worst of -0.81 dB, a mean of -0.32 dB and a sigma
       of 0.20 dB, 0.19 dB inside the limit.
     - buffer bench at five corners; mismatch_yield with the peak gain of each sample.
   * - L4
     - Leaving out the CM capacitors, the planned circuit fault, leaves the section with no
       operating point, so the fault hangs the bench instead of failing a figure.
     - serious
     - The circuit fault is a CMFB sign slip instead: the CM folding tops of ota_hi take their
       gate from the sense side (cmx) in the schematic and in the layout alike. LVS still
       matches, and the section settles with V1 or V2 at a rail. On the schematic the
       startup row failed at all five corners, 0.87 to 1.04 V off vcm, in about 20 s a
       corner (powerup bench).
     - the cmfb_sign fault of the section's sign-off configuration (startup). In a
       clean-clone run of .ci/run it was caught at all six corners, 858 to 1042 mV off vcm
       (powerup bench, extracted core), in 41 s.
   * - L5
     - At tt the gain at 52 kHz falls by 1 dB near 190 mV peak and by 3 dB at 300 mV while
       THD stays below -53 dBc, because Gm times the input peak approaches IB of the OTAs
       and the compressed g2 and gf2 detune f0. The THD row cannot show it.
     - minor
     - No change to the circuit. The 1 dB compression point is 151 mV peak at tt and 202 mV
       at ss_cold, against 100 mV for the rows, and the datasheet states it with the dynamic
       range of 51.7 dB at tt.
     - `make linearity` at tt and ss_cold, 20 mV to 1 V peak (Linearity).
   * - L6
     - With the tt codes fixed, f0 is about 19% high at -40 C and 12% low at 85 C, so one
       trim at test does not hold over temperature.
     - serious
     - The modem runs the same trim in the field with its own tone and ADC whenever the die
       temperature has moved by about 2 K. `python3 -m meisa.trim --tester` is the same
       search driven from a tester's or the modem's answers.
     - `make drift` (Drift at fixed codes); tests/test_trim.py (tester mode, both directions
       and each kind of bad answer).
   * - M1
     - A reference that follows a constant-gm law would give 0.56 uA at ss_cold for 1 uA at
       tt. The trim would land near string 7 with T about 2.2 and IB/Gm 0.17 V, and the
       100 mV tone would be compressed.
     - serious
     - The reference follows the law measured on the section (0.764 at -40 C, 1.224 at
       85 C). Tracking reference study worked out T, IB/Gm, codes and reach per corner first.
       It showed that a blended reference at 1 uA lands both ss corners on string 7, which a
       copy of the benches with the iref pin driven at those currents confirmed (T 2.08 and
       -2.0 dB at ss_cold). The built reference moves less with the resistor corner and lands
       both on string 6: T is 3.10 or more at every corner. At ss_cold the function row holds
       at -0.94 dB, 0.06 dB inside its limit, because IB/Gm is 0.17 V there.
     - degeneration_tracking, function_tracking_slow_cold and thd_tracking_slow_cold (met);
       Design failures, Tracking reference low at the ss corners.
   * - M2
     - With stacks of string units, a constant-gm loop spreads its current by about 9.5% at
       ss_cold, and the top of the reach misses 52 kHz for about 3 of 40 parts.
     - serious
     - The loop's stacks are long nfet_01v8 units, not string units, because a loop of string
       units spread its current by 5.2% at tt (Design failures, String units in the
       reference). I Rp is about 0.36 V. The output spreads by 1.35% at tt and 1.98% at
       ss_cold over 20 samples. In the tracking mode the 20 samples at ss_cold landed on
       string 6 (16) and string 7 (4, at DAC 7 to 14), so each kept 17 DAC codes or more of
       reach above.
     - mismatch_yield_tracking, 20 of 20 at ss_cold; `make drift-samples` (Drift at fixed
       codes).
   * - M3
     - The trimmed peak gain follows the string code (-0.40 dB at string 1, +0.09 dB at
       string 7), the output resistance of ota_hi explains only 0.12 to 0.25 dB of it, and its
       sigma of 0.20 dB comes from the gin to gf1 mismatch.
     - serious
     - The code-dependent term is the excess phase of g2 and gf2: a lag at the fold node that
       goes as 1/(T + n) after trim and a lead at the source nodes that grows with R1 (Design
       failures, Peak gain following the string code). The devices on those nodes were
       placed together, which cut their wiring from 70 to 43 fF and from 42 to 30 fF. ota_hi's
       output resistance rose to 0.8 GOhm or more with longer folding sources and cascodes. A
       sensitivity run over the samples (doc/sensitivity.py) put the spread in ota_lo's
       mirrors, which sat in weak inversion, and in ota_hi's CMFB, and both were enlarged.
       gin then runs at 0.94 of gf1's current, which centres the corners. The sigma of
       0.16 dB stays above the 0.12 dB budget after three attempts.
     - peak_gain_trimmed, peak_gain_samples and rout_ota_hi; peak_gain_sigma stands in
       signoff/pending with its three attempts.
   * - M4
     - Sections 2 to 8 of a cascade have no input pins of their own, so with their buffers off
       they cannot be trimmed.
     - serious
     - The trim of a section reads its outp/outn against those of the section before,
       both buffers on, with buf_off for the others.
     - `make cascade`: with section 1 trimmed from its pins and held, section 2 trims
       through it at tt to (5, 12) and -0.27% in 5 probes (extracted core, Cascade trim).
       tests/test_trim.py reads the ratio against a section held far from 52 kHz.
   * - M5
     - The saving of one ngspice process per trim depends on the host, between about 18% and
       45% of a trim.
     - minor
     - Every probe of a trim runs in one ngspice process, and the simulated section answers
       the tester's lines. A trim took 35 to 37 s against 47 to 51 s at tt and ss_cold, with
       the same codes and records (Design failures, Trim cost). The new rows were budgeted
       with 37 s a trim.
     - ngspice_runs printed by the trim bench; tests/test_trim.py (probe order A, B, A from
       rest, a failing process mid-trim); the CI time printed by .ci/run.
   * - L7
     - A clean-clone run of .ci/run took 37.6 minutes and 165 CPU minutes, past CI's aim of
       30 minutes.
     - minor
     - One ngspice process per trim (M5), five sign-off runs at a time, every new row
       budgeted, and a trim search that starts at string 5 and saves a probe on most trims.
       With the output-stage, peak-gain and mode rows three clean-clone runs took 27.8,
       22.5 and 24.2 minutes (109, 89 and 88 CPU minutes), against 31.5 minutes and 131 CPU minutes before
       them (MEISA-BAND, Sign-off).
     - the CI time printed by .ci/run.
   * - L8
     - With a bare PATH, .ci/run stopped at once, because pip refuses to install into a
       Debian-managed Python (PEP 668).
     - minor
     - .ci/run installs pytest and NumPy into a virtual environment under build/ and puts it
       first on PATH for the whole run.
     - .ci/run on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME.
   * - N3
     - 40 samples at ss_cold on a seed that no run used gave a peak gain of -0.57 to +0.20 dB,
       outside the project's own 0.5 dB row, and three attempts at sizing left its sigma at
       0.160 dB against 0.12 dB.
     - serious
     - A 5-bit gain code on gin, searched last by the trim. The peak gain after trim is
       -0.027 to +0.022 dB at the six corners, -0.018 to +0.020 dB in the tracking mode, and
       -0.033 to +0.043 dB (sigma 0.022 dB) over the 40 samples at ss_cold, where it was
       -0.35 to +0.21 dB (sigma 0.14 dB) at gain code 16 (trim and track_trim benches,
       extracted core, last clean-clone sign-off run). On two draws of 40 samples at ss_cold
       that no sign-off run uses (`make trim-seeds`, seeds 7 and 11) every part trimmed to
       -0.036 to +0.039 dB with the iref pin and -0.052 to +0.052 dB in the tracking mode.
       The rows are now +-0.15 dB at the corners in both modes and +-0.2 dB over the samples,
       and peak_gain_sigma is met.
     - peak_gain_trimmed, peak_gain_trimmed_tracking, peak_gain_samples,
       peak_gain_samples_tracking and peak_gain_sigma; `make trim-seeds`, the records of two
       more seeds (Gain code, in the datasheet).
   * - N4
     - meisa/model.py imported from meisa/trim.py, and meisa/trim.py imported the ota bench
       from meisa/model.py.
     - minor
     - The codes and deck parameters are in meisa/codes.py and the block benches (ota and
       buffer) in meisa/blocks.py. codes imports nothing of the package, blocks imports codes,
       trim imports both, and model, bench, drift and the records build on trim.
     - Reading the imports of meisa/.
   * - G1
     - A fixed sub-segment is a share of R1, so its step in dB on string 2 (ff_cold) is about
       0.4 of that on string 7 (ss_hot), and 4 bits sized for string 7 reach only about
       0.5 dB on string 2.
     - serious
     - 5 bits. A first LSB of one string unit reached +-0.65 dB on string 2 by the measured
       step, so the gain unit is the string unit made 0.46 um long, in the same model bin, at
       1.18 to 1.23 times its resistance (Design failures, Gain reach on the lowest string).
       The step at the landing code is 0.049 dB at ff_cold (string 2) to 0.099 dB at ss_hot
       (string 7), and the reach -0.76/+0.78 dB at ff_cold to -1.50/+1.69 dB at ss_hot (trim
       bench, extracted core, last clean-clone sign-off run).
     - gain_step, gain_reach_up and gain_reach_down at the six corners, and the same rows of
       track_trim, whose landing strings run from 2 to 7.
   * - G2
     - Near f0 |H| = H0 cos(phase) reads an f0 residual as a loss, and a binary carry of
       string-size units, each spreading by about 7% (sigma), can step backwards on a part.
     - serious
     - The trim reads the peak gain as |H|/cos(phase) from the same probe, and measures the
       step at the landing code. The two top bits are thermometer-coded by their switches,
       so every carry trades 8 units for 7. Over the 40 samples at ss_cold the step at the
       landing code is 0.052 to 0.095 dB, positive on every sample (last clean-clone sign-off
       run), and the reading agrees with the sweep's peak within 0.005 dB at the six corners.
       On the two draws of `make trim-seeds` the step of the carry into the top bit, code 15
       to 16, is 0.024 to 0.117 dB with the iref pin and 0.015 to 0.165 dB in the tracking
       mode, positive on all 160 parts; the one part over 0.15 dB landed on code 10.
     - gain_step_samples and gain_step_samples_tracking; the carry step of `make trim-seeds`
       (Gain code, in the datasheet); tests/test_trim.py (the reading
       through the phase, the step at the landing code, a part whose gain falls with the
       code); the gain_bits_crossed fault.

   * - N1
     - In the tracking mode the drift after one trim at 27 C depends on the code and on the
       part: at ss two of ten samples that landed on string 7, DAC 7 fell by 3.5 and 3.7% at
       -40 C, and the nominal part at tt with the codes forced at (7, 7) drifted by 2.63%.
     - serious
     - The code term is the weight of R1 against the pairs' share of 1/Gm, which follow
       different laws under one reference current (R1 -4.4% and the rest +7 to +10% from 27
       to -40 C, ota bench). Three recorded attempts to give R1 a law of its own did not hold
       both ends, and none was kept (Tracking law at every trim code). The drift at the
       extreme codes is 2.78% at (7, 7) and 2.88% at (2, 31) with the crossings, against
       1.5% (track_drift_codes bench, tt, last clean-clone sign-off run). Over 40 samples at
       tt the change has a sigma of 1.42% at -40 C and 0.76% at 85 C, against 0.5%. It
       follows the string each part lands on, about a third through the code term and the
       rest through the part's own term; within one string it is 0.4 to 0.7% at -40 C
       (`make drift-samples`). 10 samples at ss_cold of a draw of the project's own
       give 0.59% and 0.34% and drift by 1.92 to 3.00% (`make drift-samples-cold`).
     - Open: drift_tracking_codes (track_drift_codes bench) and the sigma stand in
       signoff/pending; `make drift-codes` records the whole grid of codes, `make
       drift-samples` and `make drift-samples-cold` the samples (Drift at fixed codes, On the
       cells as built), and doc/tracking_sensitivity.py the part's term.
   * - N2
     - The drift bench varied temperature and supply one at a time, two crossing labels
       collided, and from 1.8 to 1.62 V f0 fell by 0.5% (iref pin) and 0.6 to 1.0% (tracking).
     - serious
     - The drift bench runs the four crossings with labels of their own, every point of a set
       of codes in one ngspice process. The master sink of bias, its reference diode and the
       i_vg source are self-cascodes (Design failures, Supply through the master sink). From
       1.8 to 1.62 V f0 now moves by -0.07 to +0.02% with the iref pin and by -0.11 to
       -0.20% with the tracking reference at the tt, ss and ff processes (drift_supply and
       track_drift benches, last clean-clone sign-off run). With the crossings the nominal
       tracking drift is 1.49% (tt), 2.30% (ss) and 2.04% (ff), worst at 85 C and 1.62 V.
     - supply_term and supply_term_tracking (met), drift_tracking (3%, met) and
       drift_tracking_nominal (1.5%, open, in signoff/pending); tests/test_drift.py.
   * - G3
     - The tracking budgets did not add up: a nominal 3% and a sigma of 0.5% let a part drift
       4%, and the 85 C, 1.62 V crossing already reached -2.57% at ss.
     - serious
     - The rows follow the budget: the nominal drift at every process with the crossings and
       at the extreme landing codes at 1.5% or less, the supply term at 0.3% or less in both
       modes, and the sigma at each end at 0.5% or less as a record. The drift_tracking row at
       3% stays as it was met.
     - drift_tracking_nominal and drift_tracking_codes (open, with three attempts),
       supply_term and supply_term_tracking (met); the sigma in signoff/pending.
   * - G4
     - The part's own drift was put down by reading to the offset between the strings'
       overdrive and the seven-unit vg replica's, and no run had separated the terms.
     - serious
     - The sensitivity run takes the mismatch out of one group at a time. On the cells before
       the self-cascodes the replica was the largest share (1.30 to 0.85% at -40 C over 14
       samples); on the cells as built no group dominates (1.09% at -40 C, 0.76% without
       track_ref's mismatch, 12 samples). The strings alone give about 0.57% at string 5, so
       the 0.5% budget needs more or larger string units, which change ota_hi and meisa_core.
       A replica of 63 units lowered the sigma to 0.98% but moved the mean by -0.9% and was
       not kept.
     - doc/tracking_sensitivity.py (Tracking law at every trim code); the sigma stands in
       signoff/pending.
   * - G5
     - The new rows cost CI time: two more probes in each of about 95 trims, and the drift
       points with the crossings.
     - minor
     - The gain search adds one or two probes (1.8 on average over the 40 samples), the reach
       probes run at the corners only, every point of a drift run shares one ngspice process
       (about 25% less CPU than separate runs), and the forced codes run side by side.
       The transient operating point runs 40 us with the iref pin and 60 us only with the
       tracking reference, the probe decks use KLU, and eight sign-off runs go at a time
       (Design failures, Trim cost in CI): clean-clone runs of .ci/run took 18.9 to 22.0
       minutes (5,977 to 7,114 s user CPU), where the project's CI run before these changes
       took 44.8.
     - the CI time printed by .ci/run (README, Sign-off time).
   * - D1 to D5
     - Cases of the plan for the drawn leaves and macro: the faults on track_ref and bias must
       patch their layout scripts, the macro's schematic must hold no ideal loads, each
       configuration needs its locked limits file and CI time, the area budget, and the
       mismatch samples that every drawn leaf draws anew.
     - serious
     - Taken up with the drawing of the leaves. The locked limits files of the leaves are
       copied into signoff/.
     - Open: every leaf but meisa_core stands in signoff/pending as not drawn.
