Drift at fixed codes
====================

The trim codes set the bias current IB and the gate drive of the degeneration string, not Gm
itself, so the centre frequency is only right at the temperature and supply of the trim. We
trimmed the section at tt, 27 C and 1.8 V, held the codes, and moved the temperature and then
the supply.

The record is `make drift`, which runs the drift bench with
`signoff sim records/meisa_band.toml drift --corner tt --samples 0` (tt process, extracted
core), and the same bench with iref_sel high (track_drift, Tracking mode below). The bench trims from the pins first and lands on string 5, DAC 12, the codes of the
trim bench at tt (MEISA-BAND, Results). Every figure below is measured at those codes, so every
figure is untrimmed. f0 and the peak gain are read from the whole-decade magnitude sweep
(15 to 150 kHz, 400 points a decade) and not from the trim probe, because the probe's sweep
of 47.6 to 56 kHz does not bracket an f0 that has moved by more than 7%.

The last section, On the cells as built, holds the runs on the cells with the gain code and
the self-cascoded bias and DAC; the sections before it keep the runs of earlier cells as they
were. The tables below were run before ota_hi's output resistance, the buffer and the gin to
gf1 ratio were reworked. `make drift` was run again on the reworked design, and gave the same
codes and changes within 0.5% of f0 (+18.84% at -40 C and -11.72% at 85 C with the iref pin,
-0.58% and -0.75% with the tracking reference); the datasheet (Drift at fixed codes) holds
that run. The track_drift bench of the last sign-off run gave 0.75% (tt), 1.21% (ss) and
0.94% (ff).

Results
-------

Untrimmed, at string 5 and DAC 12 from the trim at 27 C and 1.8 V (drift bench, tt, extracted
core):

.. list-table::
   :header-rows: 1

   * - temperature
     - supply
     - f0
     - f0 error from 52 kHz
     - peak gain
     - output common mode
     - string gate vg
   * - -40 C
     - 1.8 V
     - 61.88 kHz
     - +19.00%
     - -0.05 dB
     - 288 mV
     - 1.300 V
   * - 0 C
     - 1.8 V
     - 55.40 kHz
     - +6.54%
     - -0.05 dB
     - 310 mV
     - 1.319 V
   * - 27 C
     - 1.8 V
     - 51.85 kHz
     - -0.29%
     - -0.05 dB
     - 324 mV
     - 1.331 V
   * - 60 C
     - 1.8 V
     - 48.11 kHz
     - -7.48%
     - -0.05 dB
     - 340 mV
     - 1.346 V
   * - 85 C
     - 1.8 V
     - 45.62 kHz
     - -12.27%
     - -0.05 dB
     - 352 mV
     - 1.358 V
   * - 27 C
     - 1.62 V
     - 51.60 kHz
     - -0.78%
     - -0.13 dB
     - 321 mV
     - 1.328 V
   * - 27 C
     - 1.98 V
     - 51.99 kHz
     - -0.01%
     - +0.00 dB
     - 327 mV
     - 1.334 V

.. image:: drift.png
   :alt: f0 error against temperature at the codes of the tt trim

The plot is made by `make drift` (doc/plot_drift.py) from the same run and the track_drift
run of Tracking mode.

f0 falls with temperature by 0.31% of 52 kHz per kelvin from -40 to 0 C, 0.25% from 0 to 27 C,
0.22% from 27 to 60 C and 0.19% from 60 to 85 C. The peak gain stays at -0.05 dB over the whole
range, because Q and the peak gain are set by ratios of Gm. The supply moves f0 by -0.49% at
1.62 V and +0.28% at 1.98 V from the trimmed point, and the peak gain by -0.08 dB at 1.62 V.

Cause
-----

IB comes from iref through the DAC and hardly moves with temperature, while the string is a
row of triode nfet_01v8 units whose resistance follows the mobility. The vg replica raises
the gate by 58 mV from -40 to 85 C (table above), which does not hold R1. The ota bench at tt
with the temperature swept (`signoff sim signoff/meisa_band.toml ota --corner tt --samples 0
--schematic --at temp=-40,85`, string 4, DAC 14) gives:

.. list-table::
   :header-rows: 1

   * - ota_hi
     - -40 C
     - 27 C
     - 85 C
   * - DAC current per OTA (IB is 4/3 of it)
     - 0.874 uA
     - 0.876 uA
     - 0.877 uA
   * - R1
     - 168 kOhm
     - 205 kOhm
     - 233 kOhm
   * - Gm
     - 3.71 uA/V
     - 3.11 uA/V
     - 2.74 uA/V

Gm falls by the factor 1.35 from -40 to 85 C, and f0 at fixed codes by 1.36. The untrimmed
f0 at ss_cold and ss_hot, which differ only in temperature, shows the same factor (0.930 and
0.687 of 52 kHz at string 4, DAC 14, reach bench, Trim range).

Temperature and supply inside one process
-----------------------------------------

The bench runs every point of one set of codes in one ngspice process in pipe mode, so that
the kit's netlist expansion is paid once for the codes and not twice a point. The deck
(benches/drift.sp) holds the operating point (optran, then op) and the whole-decade sweep,
whose ac analysis finds its operating point again in the same way. The process starts from
a copy of the corner's header with `.temp 27` and `.param vdd=1.8` appended, and each point
is one step of commands: the temperature, every source that follows the supply, their read-back,
then the analyses.

.. list-table::
   :header-rows: 1

   * - points
     - temperature
     - supply
     - labels
   * - temperature
     - -40, 0, 27, 60, 85 C
     - 1.8 V
     - m40c, 0c, 27c, 60c, 85c
   * - supply
     - 27 C
     - 1.62, 1.98 V
     - 1v62, 1v98
   * - crossings
     - -40, 85 C
     - 1.62, 1.98 V
     - m40c_1v62, m40c_1v98, 85c_1v62, 85c_1v98

The temperature is set by the `option temp=T` command between points. Note that `.options
temp=` as a line of the deck does not work: in a test deck with `.options temp=85` after the
header, ngspice still reported the analysis at 27 C, because the header's `.temp` wins. The
command of a running process does, and the next analysis is done at the new temperature. On a
test circuit of one nfet_01v8 and a res_high_po, `option temp=85` and `option temp=-40` after
a `.temp 27` header gave the same operating point to seven digits as separate runs with `.temp
85` and `.temp -40`. The kit's 1.8 V devices and poly resistors take their temperature from the
simulator, and none of their parameters is an expression of `temper` evaluated when the
netlist is read, which would stay at 27 C.

Every voltage source whose value follows the vdd parameter, as `{vdd}` or `{vdd*pin}`, is
found in the deck and in every file it includes, and set with `alter` at each point. These are
the supply, the iref pin's supply, the eight code pins and the iref_sel, pd and buf_off pins.
Any other expression of vdd stops the bench with an error, because such a source (at
`{vdd/2}`, say) would stay at the header's supply.

Each point is checked in the same step and fails with an error on a mismatch:

- every "Doing analysis at TEMP" line of the step's output must give the set temperature, and
  there must be at least one
- v(vdd) at the operating point must be within 1 mV of the set supply
- every source that follows the supply, read back as `@source[dc]`, must be within 1 mV of
  its set value
- every device that the operating figures read must exist. The device paths are kept in one
  group of the deck, and ngspice reports a path that is gone as an error, which stops the point

The trim and the ota bench each run in processes of their own, from a header copy with the
point's `.temp` and `.param vdd` appended, and ngspice takes the last of each. The trim's log
is checked for its temperature, and the ota bench's for its temperature and its v(vdd).

The operating point moves as expected with temperature. The output common mode rises by
64 mV from -40 to 85 C as the follower's Vgs falls, and vg rises by 58 mV.

Figures
~~~~~~~

Each point prints these figures, the name ending in `_at_` and the point's label:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - f0_hz, f0_error_pct, peak_gain_db
     - from the whole-decade sweep, the error against 52 kHz
   * - supply_v
     - v(vdd) at the operating point
   * - output_cm_v
     - output common mode
   * - string_gate_v, string_overdrive_v
     - the string gate vg, and vg less the replica string's source and the Vt of its bottom unit
   * - idd_ua
     - supply current at the operating point
   * - reference_ua
     - output current of track_ref, which is off (about 10 pA) with iref_sel low
   * - replica_vg_ua, replica_vs_ua
     - the DAC's i_vg and i_vs replica currents
   * - degeneration_t_hi
     - T of ota_hi from the ota bench at the point, with `--ota` only

Then come f0_change_pct_at_ each point but 27c, the largest |f0 change| over every point
(f0_drift_pct) and the signed f0 change at 27 C from 1.8 to 1.62 V (f0_supply_pct). With forced
codes every name ends in the codes as well (f0_change_pct_at_m40c_7_7, f0_drift_pct_7_7), and
f0_drift_pct is the largest over every code and point, f0_supply_pct the code's figure of the
largest magnitude, with its sign. A table of the changes and of the operating figures at -40,
27 and 85 C follows.

.. list-table::
   :header-rows: 1

   * - option
     - effect
   * - `--tracking`
     - iref_sel high
   * - `--codes S:D,...`
     - no trim, the sets of codes given (string 0 to 7, DAC 0 to 31), each in its own ngspice
       process
   * - `--jobs N`
     - sets of codes run side by side, 2 unless given
   * - `--supply-only`
     - the trim, then only the points 27 C at 1.8 and 1.62 V
   * - `--ota`
     - T of ota_hi at every point, one ota bench run of about 20 s a point. It is refused at a
       mismatch sample, where the ota bench would draw other devices than the section's.

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - command
   * - drift
     - records
     - `python3 -m meisa.drift`
   * - track_drift
     - sign-off
     - `python3 -m meisa.drift --tracking`
   * - track_drift_codes
     - sign-off
     - `python3 -m meisa.drift --tracking --codes 7:7,2:31`
   * - drift_supply
     - sign-off
     - `python3 -m meisa.drift --supply-only`
   * - drift_codes (`make drift-codes`)
     - records
     - `python3 -m meisa.drift --tracking --ota --codes` with strings 2 to 7 at DAC 0, 16 and 31

One process against separate runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the eleven points at string 5, DAC 12 at tt in the tracking mode both ways, at the same
time on the shared host: in one process, and in two processes a point (operating point, then
sweep) from header copies, as the bench did before. The extracted core was simulated with
schematic leaves in both.

.. list-table::
   :header-rows: 1

   * - point
     - f0, separate runs
     - f0, one process
     - difference
   * - -40 C, 1.8 V
     - 51633.02 Hz
     - 51633.02 Hz
     - 0.0000%
   * - 0 C, 1.8 V
     - 51925.93 Hz
     - 51925.93 Hz
     - 0.0000%
   * - 27 C, 1.8 V
     - 51936.24 Hz
     - 51936.24 Hz
     - 0.0000%
   * - 60 C, 1.8 V
     - 51781.40 Hz
     - 51781.40 Hz
     - 0.0000%
   * - 85 C, 1.8 V
     - 51545.17 Hz
     - 51545.17 Hz
     - 0.0000%
   * - 27 C, 1.62 V
     - 51595.60 Hz
     - 51595.60 Hz
     - 0.0000%
   * - 27 C, 1.98 V
     - 52155.01 Hz
     - 52153.91 Hz
     - -0.0021%
   * - -40 C, 1.62 V
     - 51308.87 Hz
     - 51308.87 Hz
     - 0.0000%
   * - -40 C, 1.98 V
     - 51870.79 Hz
     - 51870.23 Hz
     - -0.0011%
   * - 85 C, 1.62 V
     - 51055.98 Hz
     - 51055.98 Hz
     - 0.0000%
   * - 85 C, 1.98 V
     - 51767.69 Hz
     - 51766.68 Hz
     - -0.0019%

At 1.8 and 1.62 V every figure agrees to the digits printed. At 1.98 V f0 agrees within
0.0021%, the output common mode and vg to six digits, and idd_ua differs by 0.1 to 0.8% (42.66
against 42.99 uA at 27 C). The difference follows the `alter` of the supply source and not the
order of the points. A process that starts at 1.98 V and alters vdd to the same value gives the
one-process figures, and the same process without the alter gives those of a separate run. The
reference and replica currents agree to six digits either way, also after a 400 us transient,
so the difference lies in the supply current alone, which the transient operating point leaves
unsettled (it still moves by 0.05 to 0.07 uA from 40 to 400 us). idd_ua is therefore not the
idle current, which the supply benches take from a transient (Sign-off, ngspice and kit notes,
ngspice).

The eleven points took 166 s of CPU in one process and 220 s as 22 separate runs, and 183 s
against 237 s when we ran both ways side by side a second time. ngspice spends about 3 s
reading and expanding the netlist (2.4 to 2.6 s of subcircuit and parameter expansion), and
each of the two transient operating points of a point takes 5 to 6 s on this host, so the
expansion is about a quarter of the separate runs' time.

Conclusion
----------

The section must be re-trimmed in the field at each temperature. A trim at one temperature
leaves f0 19.0% high at -40 C and 12.3% low at 85 C, against a limit of 1%. With the trim's
own error of up to half a DAC step (about 0.35%), the section leaves the 1% window after a
change of about 2 K near -40 C and about 3 K near 85 C. The supply alone keeps f0 within
1% over 1.62 to 1.98 V.

The modem therefore runs the production trim (MEISA-BAND, Production trim) itself, with its own
52 kHz tone of 20 mV peak differential on inp/inn and its own ADC reading outp/outn. The
search, the codes and the phase rule are the same as on the tester, and the trim is repeated
whenever the die temperature has moved by more than about 2 K.

Tracking mode
-------------

With iref_sel high the bias comes from track_ref, whose current follows the law that holds
f0 at fixed codes. The track_drift bench trims at 27 C and 1.8 V whatever its corner (the
header's `.temp` and `vdd` are overridden as above for the trim too), holds the codes and
runs the same eleven points. It prints f0 at each point, its change from the 27 C, 1.8 V point
and the largest change (f0_drift_pct), which the drift_tracking row holds to 3% with a
stretch row at 1.5%. In the sign-off it runs at tt, ss_cold and ff_cold, for the three
processes with their res and cap corners.

Change of f0 from its value at 27 C and 1.8 V (track_drift bench, extracted core, before the
crossings were added):

.. list-table::
   :header-rows: 1

   * - condition
     - tt, (5, 12)
     - ss, (6, 23)
     - ff, (2, 25)
   * - -40 C, 1.8 V
     - -0.57%
     - -0.10%
     - +0.17%
   * - 0 C, 1.8 V
     - -0.03%
     - +0.16%
     - +0.17%
   * - 60 C, 1.8 V
     - -0.33%
     - -0.58%
     - -0.43%
   * - 85 C, 1.8 V
     - -0.78%
     - -1.19%
     - -0.85%
   * - 27 C, 1.62 V
     - -0.73%
     - -0.92%
     - -0.69%
   * - 27 C, 1.98 V
     - +0.43%
     - +0.53%
     - +0.38%
   * - largest change
     - 0.78%
     - 1.19%
     - 0.85%

The reference's law error is 1.3 to 2.1% in current (track_ref bench), which at 0.65% of f0
per percent of current accounts for most of these figures. The supply moves f0 a little more
than with iref, because the reference moves by 0.36 to 0.45% over 1.62 to 1.98 V.

Crossings and the supply term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the crossings the track_drift bench at tt (string 5, DAC 12, extracted core, schematic
leaves) gives the figures below. Its other points now give -0.58% at -40 C, -0.02% at 0 C,
-0.30% at 60 C, -0.75% at 85 C, -0.66% at 1.62 V and +0.42% at 1.98 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - f0 change
     - peak gain
     - reference current
     - vg overdrive
   * - -40 C, 1.62 V
     - -1.21%
     - +0.06 dB
     - 0.757 uA
     - 0.152 V
   * - -40 C, 1.98 V
     - -0.13%
     - +0.18 dB
     - 0.761 uA
     - 0.155 V
   * - 85 C, 1.62 V
     - -1.69%
     - +0.08 dB
     - 1.208 uA
     - 0.294 V
   * - 85 C, 1.98 V
     - -0.33%
     - +0.17 dB
     - 1.215 uA
     - 0.299 V

f0_drift_pct is now 1.69%, at 85 C and 1.62 V, which meets the drift_tracking row (3%) and
misses its stretch row (1.5%). The low supply takes f0 down at both ends, so it adds to the
fall at 85 C and takes back the rise at -40 C. f0_supply_pct is -0.66% in the tracking mode
(track_drift, tt) and -0.46% with the iref pin (drift_supply, tt, the same codes), both above
the 0.3% of the tracking-drift budget (Architecture, Tracking law at every trim code).

Forced codes
~~~~~~~~~~~~

track_drift_codes holds the extreme codes where parts land, the highest string at its lowest
DAC code (7, 7) and the lowest string at its highest (2, 31), without a trim. At tt (extracted
core, schematic leaves):

.. list-table::
   :header-rows: 1

   * - point
     - (7, 7)
     - (2, 31)
   * - -40 C, 1.8 V
     - -2.63%
     - +1.31%
   * - 0 C, 1.8 V
     - -0.70%
     - +0.61%
   * - 60 C, 1.8 V
     - +0.36%
     - -0.90%
   * - 85 C, 1.8 V
     - +0.31%
     - -1.68%
   * - 27 C, 1.62 V
     - -0.74%
     - -0.71%
   * - 27 C, 1.98 V
     - +0.52%
     - +0.39%
   * - -40 C, 1.62 V
     - -3.36%
     - +0.72%
   * - -40 C, 1.98 V
     - -2.07%
     - +1.77%
   * - 85 C, 1.62 V
     - -0.64%
     - -2.98%
   * - 85 C, 1.98 V
     - +0.81%
     - -1.27%
   * - largest change
     - 3.36%
     - 2.98%

The two codes tilt the law in opposite directions. At (7, 7) f0 falls toward -40 C and at
(2, 31) toward 85 C, while the reference current is the same at both codes (0.759 uA at -40 C,
1.002 uA at 27 C and 1.21 uA at 85 C). The string overdrive is 0.148 to 0.288 V at (7, 7) and
0.174 to 0.330 V at (2, 31) from -40 to 85 C.

Drift against code
~~~~~~~~~~~~~~~~~~

`make drift-codes` runs the drift_codes bench of the records configuration at tt in the tracking
mode, with the codes forced at every string where parts land (2 to 7) at DAC 0, 16 and 31, the
eleven points of each code in one process and T of ota_hi from the ota bench at every point.
It took 2373 s of wall time and 4744 s of CPU with two codes side by side.

Change of f0 from its value at 27 C and 1.8 V (drift_codes bench, tt, extracted core, schematic
leaves):

.. csv-table::
   :header: "codes", "f0 at 27 C", "largest", "-40 C", "85 C", "1.62 V", "-40 C, 1.62 V", "85 C, 1.62 V"

   "(2, 0)", 33.33 kHz, 1.97%, +0.50%, -1.25%, -0.53%, +0.01%, -1.97%
   "(2, 16)", 37.61 kHz, 2.49%, +0.98%, -1.51%, -0.62%, +0.43%, -2.49%
   "(2, 31)", 41.24 kHz, 2.98%, +1.31%, -1.68%, -0.71%, +0.72%, -2.98%
   "(3, 0)", 36.89 kHz, 1.82%, +0.15%, -1.06%, -0.56%, -0.37%, -1.82%
   "(3, 16)", 41.69 kHz, 2.37%, +0.62%, -1.35%, -0.66%, +0.02%, -2.37%
   "(3, 31)", 45.76 kHz, 2.89%, +0.99%, -1.55%, -0.75%, +0.35%, -2.89%
   "(4, 0)", 41.44 kHz, 1.54%, -0.39%, -0.81%, -0.53%, -0.91%, -1.54%
   "(4, 16)", 46.91 kHz, 2.07%, +0.11%, -1.10%, -0.63%, -0.47%, -2.07%
   "(4, 31)", 51.56 kHz, 2.60%, +0.50%, -1.31%, -0.71%, -0.12%, -2.60%
   "(5, 0)", 47.13 kHz, 1.56%, -0.98%, -0.51%, -0.59%, -1.56%, -1.30%
   "(5, 16)", 53.46 kHz, 1.84%, -0.47%, -0.83%, -0.69%, -1.10%, -1.84%
   "(5, 31)", 58.85 kHz, 2.38%, -0.06%, -1.06%, -0.77%, -0.74%, -2.38%
   "(6, 0)", 54.74 kHz, 2.45%, -1.81%, -0.09%, -0.62%, -2.45%, -0.88%
   "(6, 16)", 62.28 kHz, 1.94%, -1.27%, -0.41%, -0.71%, -1.94%, -1.43%
   "(6, 31)", 68.72 kHz, 1.97%, -0.84%, -0.67%, -0.79%, -1.55%, -1.97%
   "(7, 0)", 65.15 kHz, 3.62%, -2.87%, +0.47%, -0.71%, -3.62%, -0.42%
   "(7, 16)", 74.43 kHz, 3.08%, -2.33%, +0.12%, -0.80%, -3.08%, -0.97%
   "(7, 31)", 82.37 kHz, 2.67%, -1.88%, -0.15%, -0.88%, -2.67%, -1.52%

T of ota_hi (ota bench at each point, on the schematic of ota_hi), string overdrive and the
DAC's i_vg current at 1.8 V (drift_codes bench, tt, extracted core, schematic leaves):

.. csv-table::
   :header: "codes", "T at -40 C", "T at 27 C", "T at 85 C", "overdrive at -40 C", "overdrive at 85 C", "i_vg at -40 C", "i_vg at 85 C"

   "(2, 0)", 5.22, 5.56, 5.80, 0.139 V, 0.274 V, 0.564 uA, 0.888 uA
   "(2, 16)", 5.74, 6.13, 6.40, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(2, 31)", 6.20, 6.63, 6.93, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA
   "(3, 0)", 4.58, 4.88, 5.09, 0.139 V, 0.274 V, 0.564 uA, 0.888 uA
   "(3, 16)", 5.04, 5.38, 5.62, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(3, 31)", 5.44, 5.82, 6.09, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA
   "(4, 0)", 3.92, 4.18, 4.36, 0.140 V, 0.274 V, 0.564 uA, 0.888 uA
   "(4, 16)", 4.32, 4.61, 4.82, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(4, 31)", 4.66, 4.99, 5.22, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA
   "(5, 0)", 3.28, 3.50, 3.65, 0.139 V, 0.274 V, 0.564 uA, 0.888 uA
   "(5, 16)", 3.61, 3.86, 4.03, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(5, 31)", 3.90, 4.17, 4.37, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA
   "(6, 0)", 2.63, 2.80, 2.92, 0.139 V, 0.274 V, 0.564 uA, 0.888 uA
   "(6, 16)", 2.89, 3.09, 3.23, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(6, 31)", 3.12, 3.35, 3.51, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA
   "(7, 0)", 1.98, 2.12, 2.21, 0.139 V, 0.274 V, 0.564 uA, 0.888 uA
   "(7, 16)", 2.18, 2.34, 2.45, 0.158 V, 0.304 V, 0.690 uA, 1.085 uA
   "(7, 31)", 2.36, 2.53, 2.65, 0.174 V, 0.330 V, 0.808 uA, 1.269 uA

The reference current is the same at every code to 0.03% (0.759 uA at -40 C, 1.002 uA at 27 C
and 1.211 uA at 85 C), and the string overdrive and the replica currents follow the DAC code
alone. T follows mostly the string code, from 6.6 at (2, 31) to 2.1 at (7, 0) at 27 C. The
drift follows T:

- at -40 C f0 rises by 1.31% at (2, 31) and falls by 2.87% at (7, 0), and at each DAC code
  the change falls from string to string as T falls
- at 85 C the order is the reverse, -1.68% at (2, 31) against +0.47% at (7, 0)
- at one T a higher DAC code gives the higher f0 at -40 C. (4, 0) and (5, 31) both have T
  near 4.18 at 27 C and change by -0.39% and -0.06%, so the overdrive or the current is a
  second term
- the supply term is -0.53 to -0.88% at every code, largest at the highest DAC code of each
  string, and every code misses the 0.3% of the tracking-drift budget

No code meets the 1.5% of the budget at the crossings. The smallest largest change is 1.54% at
(4, 0), and (7, 0) reaches 3.62% at -40 C and 1.62 V. The peak gain stays within -0.23 to
+0.50 dB over every code and point.

Run time
~~~~~~~~

Wall and CPU time of `signoff sim signoff/meisa_band.toml BENCH --corner tt --samples 0` on the
shared 8-core host, at a load average of 2 to 6:

.. list-table::
   :header-rows: 1

   * - bench
     - points
     - wall
     - CPU
   * - track_drift
     - trim, then 11 in one process
     - 209 s
     - 209 s
   * - track_drift_codes
     - 11 for each of two codes, side by side
     - 163 s
     - 300 s
   * - drift_supply
     - trim, then 2 in one process
     - 70 s
     - 71 s
   * - drift_codes (records)
     - 11 for each of 18 codes, with T, two codes side by side
     - 2373 s
     - 4744 s

The trim took 27 s of track_drift's time at a light load and 49 s at this one, so the times
move with the load of the host by nearly a factor of 2. The comparison of the two ways above
was run side by side for that reason.

Over mismatch samples
~~~~~~~~~~~~~~~~~~~~~

`make drift-samples` runs track_drift at tt on 40 mismatch samples, each trimmed at 27 C
first.

Change of f0 from its value at 27 C and 1.8 V over the 40 samples (track_drift bench, tt,
extracted core, 40 of 40 runs completed; the trims landed on strings 4 and 5; run before the
crossings, the gain code and the self-cascodes, and run again in On the cells as built below):

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - mean
     - max
     - sigma
   * - -40 C, 1.8 V
     - -2.63%
     - -0.45%
     - +2.13%
     - 1.26%
   * - 0 C, 1.8 V
     - -0.72%
     - +0.01%
     - +0.88%
     - 0.43%
   * - 60 C, 1.8 V
     - -1.16%
     - -0.35%
     - +0.39%
     - 0.41%
   * - 85 C, 1.8 V
     - -2.13%
     - -0.80%
     - +0.39%
     - 0.66%
   * - 27 C, 1.62 V
     - -0.83%
     - -0.74%
     - -0.67%
     - 0.04%
   * - 27 C, 1.98 V
     - +0.41%
     - +0.45%
     - +0.49%
     - 0.02%
   * - largest change
     - 0.68%
     - 1.40%
     - 2.63%
     - 0.50%

Every sample stays within the 3% of the drift_tracking row, and 15 of the 40 exceed the 1.5%
of its stretch row. The spread is largest at -40 C. The loop runs in moderate inversion, and
a threshold offset between its stacks moves the inversion level and with it the slope of the
law, which a trim at 27 C cannot see. The supply figures hardly spread. A sample that drifts
by 2.63% from 27 to -40 C moves by about 0.04% per kelvin, so it uses up the 0.65% that the
trim leaves after about 17 K. The modem should therefore re-trim the section after a change
of about 15 K in the tracking mode, not the 30 K that the nominal part allows.

On the cells as built
---------------------

Every run of this section is on the cells with the gain code and the self-cascodes of bias and
idac (extracted core, schematic leaves). The trims at tt land on string 5, DAC 12, gain 14.

`make drift` at tt, change of f0 from 27 C and 1.8 V (drift and track_drift benches):

.. list-table::
   :header-rows: 1

   * - point
     - iref pin
     - tracking reference
   * - -40 C
     - +18.57%
     - -0.67%
   * - 0 C
     - +6.66%
     - +0.01%
   * - 60 C
     - -7.09%
     - -0.45%
   * - 85 C
     - -11.86%
     - -1.02%
   * - 1.62 V
     - +0.02%
     - -0.11%
   * - 1.98 V
     - -0.15%
     - -0.03%
   * - -40 C, 1.62 V
     - +18.76%
     - -0.58%
   * - -40 C, 1.98 V
     - +18.29%
     - -0.81%
   * - 85 C, 1.62 V
     - -11.99%
     - -1.49%
   * - 85 C, 1.98 V
     - -11.96%
     - -0.98%

The supply term is now +0.02% with the iref pin and -0.11% with the tracking reference at
1.62 V, where it was -0.46% and -0.66% (Crossings and the supply term), and the tracking
drift with the crossings is 1.49%, at 85 C and 1.62 V. The datasheet (Drift at fixed codes)
gives the ss and ff processes and the forced codes from the last clean-clone sign-off run.

`make drift-codes` at tt in the tracking mode, with the codes forced at every string where
parts land and DAC 0, 16 and 31 at gain code 16, the eleven points of each code in one ngspice
process and eight codes side by side, took about 12 minutes of wall time on the 8-core host.
Change of f0 from its value at 27 C and 1.8 V (drift_codes bench, tt, extracted core,
schematic leaves):

.. csv-table::
   :header: "codes", "f0 at 27 C", "largest", "-40 C", "85 C", "1.62 V", "-40 C, 1.62 V", "85 C, 1.62 V"

   "(2, 0)", 33.45 kHz, 1.79%, +0.42%, -1.55%, +0.04%, +0.67%, -1.79%
   "(2, 16)", 37.65 kHz, 2.32%, +0.93%, -1.83%, -0.05%, +1.09%, -2.32%
   "(2, 31)", 41.21 kHz, 2.88%, +1.30%, -2.01%, -0.14%, +1.39%, -2.88%
   "(3, 0)", 37.02 kHz, 1.64%, +0.04%, -1.36%, +0.00%, +0.24%, -1.64%
   "(3, 16)", 41.72 kHz, 2.19%, +0.57%, -1.66%, -0.09%, +0.69%, -2.19%
   "(3, 31)", 45.71 kHz, 2.75%, +0.96%, -1.86%, -0.18%, +1.02%, -2.75%
   "(4, 0)", 41.54 kHz, 1.32%, -0.49%, -1.08%, +0.02%, -0.30%, -1.32%
   "(4, 16)", 46.91 kHz, 1.87%, +0.05%, -1.39%, -0.06%, +0.18%, -1.87%
   "(4, 31)", 51.48 kHz, 2.44%, +0.46%, -1.61%, -0.15%, +0.53%, -2.44%
   "(5, 0)", 47.22 kHz, 1.29%, -1.09%, -0.77%, -0.04%, -0.95%, -1.07%
   "(5, 16)", 53.44 kHz, 1.63%, -0.53%, -1.10%, -0.12%, -0.46%, -1.63%
   "(5, 31)", 58.74 kHz, 2.22%, -0.10%, -1.34%, -0.21%, -0.08%, -2.22%
   "(6, 0)", 54.79 kHz, 2.08%, -1.93%, -0.32%, -0.07%, -1.84%, -0.63%
   "(6, 16)", 62.22 kHz, 1.44%, -1.34%, -0.66%, -0.15%, -1.32%, -1.20%
   "(6, 31)", 68.56 kHz, 1.79%, -0.88%, -0.92%, -0.22%, -0.91%, -1.79%
   "(7, 0)", 65.14 kHz, 3.07%, -3.00%, +0.28%, -0.16%, -3.02%, -0.11%
   "(7, 16)", 74.29 kHz, 2.47%, -2.40%, -0.08%, -0.25%, -2.47%, -0.70%
   "(7, 31)", 82.13 kHz, 2.03%, -1.91%, -0.37%, -0.32%, -2.03%, -1.29%

The reference current is the same at every code (0.759 uA at -40 C, 1.002 uA at 27 C and
1.210 uA at 85 C), and T of ota_hi at 27 C runs from 2.07 at (7, 0) to 6.52 at (2, 31). The
law tilts with T as before the self-cascodes (Drift against code): f0 rises toward -40 C at
high T and falls at low T, and the order reverses at 85 C. The supply term is now -0.32 to
+0.04% at every code, where it was -0.53 to -0.88%. With the crossings three codes meet
1.5%, (5, 0) at 1.29%, (4, 0) at 1.32% and (6, 16) at 1.44%, and the largest change is 3.07%
at (7, 0), at -40 C and 1.98 V.

Over mismatch samples, tracking mode, each part trimmed at 27 C and 1.8 V first: 40 samples at
tt (`make drift-samples`, 40 of 40 runs completed) and 10 samples at ss_cold of signoff's seed
7, a draw that the sign-off does not use (`make drift-samples-cold`, 10 of 10 completed):

.. list-table::
   :header-rows: 1

   * - point
     - tt: min, mean, max
     - tt: sigma
     - ss_cold: min, mean, max
     - ss_cold: sigma
   * - -40 C, 1.8 V
     - -2.87, -0.37, +2.03%
     - 1.42%
     - -0.92, -0.22, +0.96%
     - 0.59%
   * - 0 C, 1.8 V
     - -0.76, +0.11, +0.93%
     - 0.48%
     - -0.04, +0.20, +0.62%
     - 0.21%
   * - 60 C, 1.8 V
     - -1.35, -0.53, +0.31%
     - 0.47%
     - -1.10, -0.68, -0.46%
     - 0.21%
   * - 85 C, 1.8 V
     - -2.48, -1.16, +0.20%
     - 0.76%
     - -2.13, -1.45, -1.09%
     - 0.34%
   * - 27 C, 1.62 V
     - -0.19, -0.13, -0.08%
     - 0.03%
     - -0.24, -0.21, -0.19%
     - 0.02%
   * - 85 C, 1.62 V
     - -3.41, -1.78, -0.39%
     - 0.91%
     - -3.00, -2.33, -1.92%
     - 0.37%
   * - largest change
     - 1.21, 2.11, 3.41%
     - 0.74%
     - 1.92, 2.33, 2.996%
     - 0.37%

At tt the parts landed on string 4 (13, DAC 23 to 30) and string 5 (27, DAC 11 to 23), and
the spread follows the string. Those on string 4 rise by 1.47% at -40 C (sigma 0.40%) and fall
by 2.14% at 85 C (sigma 0.21%); those on string 5 fall by 1.25% at -40 C (sigma 0.70%) and by
0.68% at 85 C (sigma 0.36%). The nominal part with its codes forced there (the grid above)
changes at -40 C by about +0.1 to +0.5% on string 4 and -0.3 to -0.8% on string 5, so the code
term makes about a third of the split of 2.7% between the two groups, and the rest is the
part's own term, which goes with the string a part lands on. Within one string the sigma is
0.4 to 0.7% at -40 C and 0.2 to 0.4% at 85 C. At ss_cold every part landed on string 6, and
the sigma is 0.59% at -40 C and 0.34% at 85 C.

Against the budget of the plan (Architecture, Tracking law at every trim code): the sigma of
the change at tt is 1.42% at -40 C and 0.76% at 85 C against 0.5% at each end, and 7 of the
40 parts at tt drift by more than the 3% that every part must meet, the largest by 3.41% at
85 C and 1.62 V. Both stand in signoff/pending (tracking_drift_sigma). The record of 40
samples before these cells (Over mismatch samples) gave sigmas of 1.26% and 0.66%.

