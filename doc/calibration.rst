Trim calibration with the model
===============================

The calibration bench gives f0 and peak gain of the model section at every string code
(0 to 7) and DAC code (0 to 31), 256 codes, at the six corners of the sign-off. The model
section is the one of the model bench: four Verilog-A OTAs in the places of gin, gf1, g2 and
gf2, the MIM units of meisa_core, the wiring capacitance read from the extracted meisa_core,
and the buffer as its input capacitance and gain. At each code the OTA parameters come from
the ota bench at that code, which holds ota_hi and ota_lo as schematics with the bias and
idac schematics. The buffer bench does not depend on the codes and is run once per corner.

The record is run outside CI with `make calibration` (the calibration bench of
records/meisa_band.toml, all six corners, three at a time). Each corner takes 256 runs of
the ota bench and then one ngspice run of the model section that alters the two OTA models
and sweeps once per code. Its folder holds calibration.csv with f0, peak gain and both Gm at
every code, and its log holds the tables below and the f0 and peak gain table of every code.

Note that ngspice applies only the first parameter of an `altermod` line on an OSDI model and
ignores the others without a message, so the bench writes one parameter per line. At string
0, DAC 0 and string 7, DAC 31 the looped f0 equals that of the model bench's own deck run
separately with the same parameters, to the last printed digit, at every corner.

Definitions
-----------

- LSB: the f0 step from DAC code d to d + 1 at a fixed string code, in % of f0 at d.
- String step: the f0 step from string code s to s + 1 at a fixed DAC code, in %.
- Fine span: f0 at DAC 31 against DAC 0 at a fixed string code, in %.
- Reach: the lowest and highest f0 over all 256 codes, as a fraction of 52 kHz.
- Monotonic: f0 rises with every step of either code, at every code of the other.
- Step / span: the largest string step at DAC 0 divided by the fine span of the lower
  string. The budget in Trim range allows at most 0.85.

Results
-------

f0 rises with both codes at every corner, with no reversal among the 256 codes. Every
corner reaches at least from 0.755 to 1.182 of 52 kHz, well past the 10% both ways that
Trim range asks for. The peak gain over all codes is -0.53 to +0.17 dB and rises with the
string code.

==============  ===================  =========  ===============================  ==============
corner          reach (f0 / 52 kHz)  monotonic  f0 / 52 kHz at string 4, DAC 14  peak gain (dB)
==============  ===================  =========  ===============================  ==============
tt                   0.538 to 1.572        yes                            0.888  -0.37 to +0.06
ss_cold              0.552 to 1.604        yes                            0.909  -0.46 to -0.09
ss_hot               0.400 to 1.182        yes                            0.663  -0.53 to -0.05
ff_cold              0.755 to 2.165        yes                            1.239  -0.32 to +0.14
ff_hot               0.550 to 1.597        yes                            0.908  -0.42 to +0.17
ss_hot_cap_low       0.502 to 1.483        yes                            0.832   -0.53 to 0.00
==============  ===================  =========  ===============================  ==============

==============  =============  =============  ============  ================  ===========
corner          fine span (%)  LSB (% of f0)  mean LSB (%)  string steps (%)  step / span
==============  =============  =============  ============  ================  ===========
tt               22.6 to 25.6   0.54 to 0.92          0.69       8.8 to 19.8         0.76
ss_cold          22.6 to 25.9   0.54 to 0.92          0.69       8.7 to 19.5         0.75
ss_hot           21.6 to 24.7   0.51 to 0.90          0.66       8.9 to 20.3         0.82
ff_cold          23.2 to 26.4   0.55 to 0.94          0.71       8.6 to 18.9         0.71
ff_hot           22.4 to 25.1   0.51 to 0.92          0.68       8.8 to 19.5         0.77
ss_hot_cap_low   21.6 to 24.7   0.51 to 0.90          0.66       8.9 to 20.3         0.82
==============  =============  =============  ============  ================  ===========

The LSB falls steadily with the DAC code at every string, because the DAC adds equal
current steps to a growing current. It is largest at DAC 0 and grows with the string code.
At the lowest DAC codes (up to DAC 6) of the upper strings it exceeds the 0.85% of the
budget in Trim range, at every corner (6 to 19 of the 248 DAC steps). Half of the largest
LSB is 0.47% of f0, inside the 1% of the trim. The string steps grow with the string code,
and slightly with the DAC code (up to about 1 point from DAC 0 to DAC 31).

Steps per corner
----------------

All figures are in %. The LSB columns are taken over the 31 DAC steps of the string, and the
string step of row s is the step from string s to s + 1.

tt:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.54     0.82      0.66       22.6         8.8          8.8          8.9
1          0.54     0.82      0.66       22.8         9.7          9.9         10.0
2          0.54     0.83      0.67       23.0        10.7         10.8         10.9
3          0.55     0.84      0.68       23.3        12.3         12.5         12.6
4          0.56     0.85      0.69       23.7        13.7         13.9         14.1
5          0.57     0.87      0.70       24.1        16.1         16.4         16.7
6          0.58     0.89      0.72       24.8        18.9         19.3         19.8
7          0.60     0.92      0.74       25.6
======  =======  =======  ========  =========  ==========  ===========  ===========

ss_cold:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.54     0.80      0.66       22.6         8.7          8.8          8.8
1          0.55     0.81      0.66       22.7         9.7          9.8          9.9
2          0.55     0.82      0.67       23.0        10.6         10.7         10.8
3          0.56     0.83      0.68       23.3        12.2         12.4         12.6
4          0.57     0.84      0.69       23.7        13.5         13.7         14.0
5          0.58     0.86      0.70       24.2        15.9         16.2         16.6
6          0.59     0.88      0.72       25.0        18.6         19.1         19.5
7          0.61     0.92      0.75       25.9
======  =======  =======  ========  =========  ==========  ===========  ===========

ss_hot:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.51     0.79      0.63       21.6         8.9          8.9          9.0
1          0.51     0.80      0.64       21.8         9.9         10.0         10.1
2          0.51     0.81      0.64       22.0        10.8         10.9         11.1
3          0.52     0.82      0.65       22.2        12.6         12.8         13.0
4          0.53     0.83      0.66       22.7        13.9         14.2         14.4
5          0.53     0.84      0.67       23.1        16.5         16.9         17.2
6          0.55     0.87      0.69       23.8        19.5         19.9         20.3
7          0.57     0.90      0.71       24.7
======  =======  =======  ========  =========  ==========  ===========  ===========

ff_cold:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.55     0.84      0.68       23.2         8.6          8.7          8.8
1          0.55     0.84      0.68       23.4         9.5          9.6          9.7
2          0.55     0.85      0.69       23.6        10.4         10.6         10.7
3          0.56     0.86      0.69       23.9        11.9         12.0         12.2
4          0.57     0.88      0.71       24.3        13.3         13.5         13.7
5          0.58     0.89      0.72       24.8        15.4         15.7         16.1
6          0.59     0.91      0.73       25.5        18.1         18.5         18.9
7          0.61     0.94      0.76       26.4
======  =======  =======  ========  =========  ==========  ===========  ===========

ff_hot:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.51     0.83      0.65       22.4         8.8          8.8          8.9
1          0.51     0.83      0.66       22.5         9.7          9.8          9.9
2          0.52     0.84      0.66       22.7        10.7         10.8         10.9
3          0.52     0.85      0.67       23.0        12.2         12.4         12.6
4          0.53     0.86      0.68       23.3        13.6         13.8         14.0
5          0.54     0.87      0.69       23.7        16.0         16.3         16.5
6          0.55     0.89      0.70       24.3        18.8         19.2         19.5
7          0.57     0.92      0.72       25.1
======  =======  =======  ========  =========  ==========  ===========  ===========

ss_hot_cap_low:

======  =======  =======  ========  =========  ==========  ===========  ===========
string  LSB min  LSB max  LSB mean  fine span  step DAC 0  step DAC 14  step DAC 31
======  =======  =======  ========  =========  ==========  ===========  ===========
0          0.51     0.79      0.63       21.6         8.9          8.9          9.0
1          0.51     0.80      0.64       21.8         9.9         10.0         10.1
2          0.51     0.81      0.64       22.0        10.8         10.9         11.1
3          0.52     0.82      0.65       22.2        12.6         12.8         13.0
4          0.53     0.83      0.66       22.7        14.0         14.2         14.4
5          0.53     0.84      0.67       23.1        16.5         16.9         17.2
6          0.55     0.87      0.69       23.8        19.5         19.9         20.3
7          0.57     0.90      0.71       24.7
======  =======  =======  ========  =========  ==========  ===========  ===========

f0 at tt
--------

f0 / 52 kHz at tt, at every fourth DAC code and at DAC 14 and 31 (every code is in the
bench log and in calibration.csv):

======  =====  =====  =====  ======  ======  ======  ======  ======  ======  ======
string  DAC 0  DAC 4  DAC 8  DAC 12  DAC 14  DAC 16  DAC 20  DAC 24  DAC 28  DAC 31
======  =====  =====  =====  ======  ======  ======  ======  ======  ======  ======
0       0.538  0.555  0.572   0.588   0.596   0.604   0.619   0.634   0.649   0.659
1       0.585  0.604  0.622   0.640   0.649   0.657   0.674   0.690   0.706   0.718
2       0.642  0.663  0.683   0.703   0.713   0.722   0.741   0.759   0.777   0.789
3       0.710  0.734  0.757   0.779   0.790   0.800   0.821   0.841   0.861   0.876
4       0.797  0.824  0.850   0.876   0.888   0.900   0.924   0.947   0.970   0.986
5       0.906  0.938  0.968   0.997   1.011   1.025   1.053   1.080   1.106   1.125
6       1.052  1.089  1.125   1.160   1.177   1.194   1.227   1.259   1.290   1.313
7       1.252  1.297  1.341   1.384   1.405   1.426   1.466   1.506   1.544   1.572
======  =====  =====  =====  ======  ======  ======  ======  ======  ======  ======

Comparison with the transistors
-------------------------------

Trim range records the reach bench, which sweeps the transistor section with every block as
schematic at every string code and at DAC 0, 14 and 31. The calibration differs from it in
two ways. It holds the extracted core's wiring, about 5% across C1 and C2, which puts f0
2.5 to 4% lower. And its LSB is taken per code, where Trim range gives the mean step over
DAC 0 to 14 and over DAC 14 to 31.

- Reach at tt: 0.538 to 1.572 here against 0.552 to 1.632 in Trim range, and at the
  extremes 0.400 to 1.182 (ss_hot) against 0.413 to 1.229 and 0.755 to 2.165 (ff_cold)
  against 0.771 to 2.243.
- f0 at string 4, DAC 14: 0.888 here at tt against 0.917 in Trim range. The untrimmed
  bench on the transistors with the extracted core gives 0.888 as well. Over the six
  corners the model is within 0.05% of that bench (Untrimmed spread).
- The mean LSB here, 0.66 to 0.71%, falls inside the 0.64 to 0.77% of Trim range, and the
  per-code range 0.51 to 0.94% is wider.
- The fine span is 21.6 to 26.4% here against 22.0 to 27.0%, the string steps 8.6 to 20.3%
  against 8.7 to 20.1%, and the step / span 0.71 to 0.82 against 0.72 to 0.84.
