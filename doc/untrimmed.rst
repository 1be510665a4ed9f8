Untrimmed spread
================

The untrimmed bench sweeps the section at the nominal codes, string 4 and DAC 14, before
any trim. It gives f0 as a fraction of 52 kHz and the peak gain, both from a magnitude sweep
of a whole decade (15 to 150 kHz, 400 points a decade) after the same operating point as the
trim probe. The section holds the extracted meisa_core and ota_lo, idac, bias and buffer as
schematics.

The record is run outside CI with `make untrimmed`. It runs the untrimmed bench of
records/meisa_band.toml at the six corners, then at ss_cold over 40 mismatch samples with
the fixed seeds 1 to 40, which are the samples of the mismatch yield row of the sign-off.
The bench has no row of its own, so `signoff sim --samples 40` runs it once per sample at
the corner given. The target ends with the table of the corners and the spread of the
samples.

Corners
-------

==============  ===========  ============  ==============
corner          f0 / 52 kHz  f0 error (%)  peak gain (dB)
==============  ===========  ============  ==============
tt                    0.888         -11.2           +0.02
ss_cold               0.903          -9.7           -0.16
ss_hot                0.663         -33.7           -0.11
ff_cold               1.239         +23.9           +0.15
ff_hot                0.920          -8.0           +0.18
ss_hot_cap_low        0.831         -16.9           -0.05
==============  ===========  ============  ==============

f0 spans 0.663 (ss_hot) to 1.239 (ff_cold) of 52 kHz, so the trim must raise f0 by 51% at
ss_hot and lower it by 19% at ff_cold. The peak gain is within 0.18 dB of 0 dB at every
corner. These are the figures of the design with the reworked output stage and the gin to gf1
ratio of the last sign-off run.

Mismatch samples at ss_cold
---------------------------

==============  =====  =====  =====  =====
figure            min   mean    max  sigma
==============  =====  =====  =====  =====
f0 / 52 kHz     0.810  0.895  0.951  0.029
peak gain (dB)  -0.48  -0.19  +0.15   0.15
==============  =====  =====  =====  =====

The samples spread f0 by a sigma of 3.2% of their mean, about five DAC steps. Their mean
f0, 0.895, is close to that of the plain ss_cold run (0.903). The peak gain of the samples, a
mean of -0.19 dB and a sigma of 0.15 dB, is close to that of the same samples after trim
(-0.15 dB and 0.16 dB in the datasheet, Output resistance and peak gain), so the trim leaves
the spread of the peak gain as it is.
