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

The tables below were run before ota_hi's output resistance, the buffer and the gin to gf1
ratio were reworked. `make drift` was run again on the reworked design, and gave the same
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

Temperature and supply inside one run
-------------------------------------

The header that signoff writes for tt ends with `.temp 27` and `.param vdd=1.8`. For each
point the bench writes a copy of that header with a later `.temp` and `.param vdd` appended,
and ngspice takes the last of each. Note that `.options temp=` does not work here: in a test
deck with `.options temp=85` after the header, ngspice still reported the analysis at 27 C,
because the header's `.temp` wins. An override of that kind would have recorded a flat line.

Each point is checked in the same run and stops with an error on a mismatch:

- every "Doing analysis at TEMP" line of the ngspice log of the sweep and of the operating
  point must give the set temperature
- the supply read back at the operating point (v(vdd)) must be within 1 mV of the set value

The operating point moves as expected with temperature. The output common mode rises by
64 mV from -40 to 85 C as the follower's Vgs falls, and vg rises by 58 mV.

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
runs the same seven points. It prints f0 at each point, its change from the 27 C, 1.8 V point
and the largest change (f0_drift_pct), which the drift_tracking row holds to 3% with a
stretch row at 1.5%. In the sign-off it runs at tt, ss_cold and ff_cold, for the three
processes with their res and cap corners.

Change of f0 from its value at 27 C and 1.8 V (track_drift bench, extracted core):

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

Over mismatch samples
~~~~~~~~~~~~~~~~~~~~~

`make drift-samples` runs track_drift at tt on 40 mismatch samples, each trimmed at 27 C
first.

Change of f0 from its value at 27 C and 1.8 V over the 40 samples (track_drift bench, tt,
extracted core, 40 of 40 runs completed; the trims landed on strings 4 and 5):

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
