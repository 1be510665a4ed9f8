Linearity
=========

Every transconductor of the section is a degenerated pair, and its output current is limited
by the current of its source sinks. The trim sets that current with the DAC code, so the
headroom of the section depends on the codes the trim lands on. We drove the trimmed section
with a 52 kHz tone from 20 mV to 1 V peak differential and read the gain and THD at 52 kHz
from outp/outn against inp/inn.

The record is `make linearity`, which runs the linearity bench at tt and ss_cold at the same
time, each with `signoff sim records/meisa_band.toml linearity --corner CORNER --samples 0`
(extracted core). The bench trims from the pins at its own corner and then runs the tone
testbench of the sign-off (power-up, 0.828 ms, the last 10 periods read) at the trimmed codes
for each amplitude. The 1 dB compression point is the input amplitude where the gain at
52 kHz has fallen 1 dB below the gain at 20 mV, interpolated linearly between the two
measured amplitudes around it.

Results
-------

Gain, phase and THD at 52 kHz against the peak differential input (linearity bench, extracted
core; tt at string 5, DAC 12 and ss_cold at string 4, DAC 29, each from its own trim):

.. list-table::
   :header-rows: 1

   * - input
     - tt gain
     - tt phase
     - tt THD
     - ss_cold gain
     - ss_cold phase
     - ss_cold THD
   * - 20 mV
     - -0.07 dB
     - -4.0 deg
     - -91.6 dBc
     - -0.38 dB
     - -1.5 deg
     - -95.5 dBc
   * - 50 mV
     - -0.10 dB
     - -6.6 deg
     - -75.4 dBc
     - -0.39 dB
     - -3.0 deg
     - -81.5 dBc
   * - 100 mV
     - -0.36 dB
     - -15.9 deg
     - -64.4 dBc
     - -0.47 dB
     - -8.2 deg
     - -71.2 dBc
   * - 150 mV
     - -1.05 dB
     - -27.3 deg
     - -59.7 dBc
     - -0.73 dB
     - -16.0 deg
     - -67.2 dBc
   * - 200 mV
     - -2.02 dB
     - -36.9 deg
     - -56.7 dBc
     - -1.33 dB
     - -26.0 deg
     - -62.3 dBc
   * - 250 mV
     - -3.31 dB
     - -43.7 deg
     - -52.5 dBc
     - -2.76 dB
     - -36.5 deg
     - -53.3 dBc
   * - 300 mV
     - -4.72 dB
     - -46.7 deg
     - -47.3 dBc
     - -4.20 dB
     - -40.2 deg
     - -48.3 dBc
   * - 400 mV
     - -7.10 dB
     - -48.3 deg
     - -42.7 dBc
     - -6.60 dB
     - -42.3 deg
     - -43.9 dBc
   * - 500 mV
     - -8.98 dB
     - -48.4 deg
     - -41.2 dBc
     - -8.48 dB
     - -42.9 deg
     - -42.4 dBc
   * - 700 mV
     - -11.82 dB
     - -48.2 deg
     - -40.2 dBc
     - -11.33 dB
     - -43.5 deg
     - -41.4 dBc
   * - 1000 mV
     - -14.83 dB
     - -48.5 deg
     - -38.6 dBc
     - -14.31 dB
     - -46.4 deg
     - -39.0 dBc

.. image:: linearity.png
   :alt: gain and THD at 52 kHz against the input amplitude at tt and ss_cold

The plot is made by `make linearity` (doc/plot_linearity.py) from the same two runs.

.. list-table::
   :header-rows: 1

   * - figure (linearity bench, extracted core)
     - tt
     - ss_cold
   * - small-signal gain at 52 kHz, 20 mV
     - -0.07 dB
     - -0.38 dB
   * - 1 dB compression, input
     - 151 mV peak
     - 202 mV peak
   * - output at the compression point
     - 134 mV peak
     - 172 mV peak
   * - output above 300 mV input
     - 174 to 181 mV peak
     - 185 to 192 mV peak

THD reaches -38.6 dBc at 1 V peak, where the gain has fallen by 15 dB, and so it never
crosses the -35 dBc limit of the thd row. The section compresses and detunes long before
its THD becomes a concern.

Mechanism
---------

At f0 the peak gain gin/gf1 is close to 1, so V1 is about as large as the input. V2 lags V1
by 90 degrees with the amplitude g2 V1/(w0 C2), which is V1 again because g2 = w0 C2 after
trim. Every OTA therefore sees about the input amplitude across its inputs: gin the input
itself, gf1 and g2 the voltage V1, and gf2 the voltage V2.

The input pair of ota_hi has a source sink of IB on each side with the string R1 between
the sources. The signal current through R1 can never exceed IB, because one side is then
cut off. The ota bench (`signoff sim signoff/meisa_band.toml ota --corner CORNER --samples 0
--schematic`, string 4, DAC 14) gives the figures below. The DAC current per OTA is
ibias_hi_ua, and the source sinks carry 4/3 of it. ota_lo, at a tenth of the current with
ten times the string, reaches its limit at the same input (0.38 V at tt).

.. list-table::
   :header-rows: 1

   * - ota_hi (ota bench, schematic, string 4, DAC 14)
     - tt
     - ss_cold
   * - DAC current per OTA
     - 0.876 uA
     - 0.864 uA
   * - IB per source sink
     - 1.17 uA
     - 1.15 uA
   * - Gm
     - 3.11 uA/V
     - 3.52 uA/V
   * - degeneration T = IB R1/(2 Ut)
     - 4.6
     - 5.2
   * - input at which Gm times the input reaches IB
     - 0.38 V
     - 0.33 V

After trim Gm = w0 C2, about 3.4 uA/V with the extracted share of C2 (a few percent more at
ss_cold, where the capacitors are high), and IB follows the DAC code as
4/3 (72 + code) x 10 nA. At the codes of the runs above that gives:

- tt, DAC 12: IB = 1.12 uA, and Gm times the input reaches IB at about 0.33 V
- ss_cold, DAC 29: IB = 1.35 uA, and Gm times the input reaches IB at about 0.4 V

As the peak input approaches IB/Gm, each pair spends more of the cycle near its limit and its
Gm for the fundamental falls. gin and gf1 fall together, so their ratio, the peak gain, moves
little. g2 and gf2 set w0 = sqrt(g2 gf2/(C1 C2)), so the section detunes downward. At Q = 10 a
fall of f0 by 2.5% costs 1 dB at 52 kHz. The phase at 52 kHz in the table shows the detuning.
Read through the band-pass phase with Q = 10 and taken from the phase at 20 mV, it puts f0 2.2%
lower at tt at 150 mV and 2.3% lower at ss_cold at 200 mV, the two amplitudes next to the
compression points. A loss of about 2% in Gm is enough, so the compression point lies at about
half of IB/Gm at both corners, far below the level where the pairs clip. Above 300 mV the OTAs
are at their current limit, the phase stays near -48 degrees at tt and the output amplitude
stops growing.

The tt trim sits on string 5 at DAC 12, with a shorter string and 17% less DAC current than
the ss_cold trim on string 4 at DAC 29. It has less headroom, and its compression point is
25% lower. Note that the function row at tt, -0.36 dB at 100 mV peak, is mostly this
compression: the gain at 20 mV is -0.07 dB.

THD stays low because the harmonics that the OTAs make are filtered by the resonator before
they reach the output. At the third harmonic the band-pass response is 1/(Q (3 - 1/3)),
about 28 dB below its peak.

Dynamic range
-------------

At tt the output at the 1 dB compression point is 134 mV peak, or 94.5 mVrms for a sine.
Against the output noise of 247 uVrms integrated from 10 to 200 kHz (noise bench, tt,
extracted core, MEISA-BAND, Results), the dynamic range is 20 log10(94.5 mV / 247 uV) =
51.7 dB. The noise bench was not run at ss_cold, so no dynamic range is given there.
