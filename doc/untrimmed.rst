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
tt                    0.888         -11.2           -0.18
ss_cold               0.909          -9.1           -0.32
ss_hot                0.663         -33.7           -0.34
ff_cold               1.239         +23.9           -0.07
ff_hot                0.909          -9.1           -0.10
ss_hot_cap_low        0.832         -16.8           -0.34
==============  ===========  ============  ==============

f0 spans 0.663 (ss_hot) to 1.239 (ff_cold) of 52 kHz, so the trim must raise f0 by 51% at
ss_hot and lower it by 19% at ff_cold. The peak gain is within 0.34 dB of 0 dB at every
corner and lowest at the three slow corners.

Mismatch samples at ss_cold
---------------------------

==============  =====  =====  =====  =====
figure            min   mean    max  sigma
==============  =====  =====  =====  =====
f0 / 52 kHz     0.858  0.908  0.972  0.024
peak gain (dB)  -0.84  -0.33  +0.05   0.19
==============  =====  =====  =====  =====

The samples spread f0 by a sigma of 2.7% of their mean, about four DAC steps. Their mean
f0, 0.908, is that of the plain ss_cold run (0.909). The peak gain of the samples, a mean of
-0.33 dB and a sigma of 0.19 dB, is close to that of the same samples after trim (-0.32 dB
and 0.20 dB in the datasheet, Output resistance and peak gain), so the trim leaves the
spread of the peak gain as it is.
