Drift at fixed codes
====================

The trim codes set the bias current IB and the gate drive of the degeneration string, not Gm
itself, so the centre frequency is only right at the temperature and supply of the trim. We
trimmed the section at tt, 27 C and 1.8 V, held the codes, and moved the temperature and then
the supply.

The record is `make drift`, which runs the drift bench with
`signoff sim records/meisa_band.toml drift --corner tt --samples 0` (tt process, extracted
core). The bench trims from the pins first and lands on string 5, DAC 12, the codes of the
trim bench at tt (MEISA-BAND, Results). Every figure below is measured at those codes, so every
figure is untrimmed. f0 and the peak gain are read from the whole-decade magnitude sweep
(15 to 150 kHz, 400 points a decade) and not from the trim probe, because the probe's sweep
of 47.6 to 56 kHz does not bracket an f0 that has moved by more than 7%.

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

The plot is made by `make drift` (doc/plot_drift.py) from the same run.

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