# Tracking law, attempt 3

Change: the balance between -40 and 85 C, on the cells of attempt 2, with the stack length
and the reference's inversion level (block deck at tt, tracking mode; Gm change from 27 C at
(7, 0), (7, 7), (5, 12) and (2, 31), and at (2, 16) and (6, 28) in some rows).

| stack, rows x units | reference | -40 C | 85 C | worst |
|---|---|---|---|---|
| 3 x 36 | 8 rows, 380 kOhm | -3.28 to -1.66% | -1.25 to -0.36% | 3.28% |
| 3 x 40 | 8 rows, 380 kOhm | -2.84 to -1.06% | -1.58 to -0.61% | 2.84% |
| 3 x 44 | 8 rows, 380 kOhm | -2.47 to -0.54% | -1.87 to -0.81% | 2.47% |
| 3 x 48 (attempt 2) | 8 rows, 380 kOhm | -2.17 to -0.11% | -2.12 to -0.99% | 2.17% |
| 3 x 52 | 8 rows, 380 kOhm | -1.91 to +0.27% | -2.34 to -1.14% | 2.34% |
| 3 x 36, LVT copy 4 x 3, (7, 7) (5, 12) (2, 31) only | ideal 0.764 / 1.224 | -7.79 to -5.75% | +3.25 to +4.63% | 7.79% |
| 3 x 36, LVT copy 4 x 3, (7, 7) (5, 12) (2, 31) only | ideal 0.85 / 1.13 | +0.35 to +2.05% | -1.95 to -1.11% | 2.05% |

A longer stack moves Gm up at -40 C and down at 85 C by about the same amount, so it only
trades the ends. Both ends need a current higher than the near-PTAT law at -40 and at 85 C
together (about 0.87 and 1.16). The loop's law moved both ends the same way at every
inversion level tried (4 rows at 380 kOhm: 0.795 / 1.162; 4 rows at 620 kOhm: 0.822 / 1.139;
W=16 units: 0.823 / 1.136, which split ss from tt by 6% at -40 C), and every kit resistor
has a positive second-order coefficient (res_high_po, res_generic_po, nd, pd, iso_pw), so no
Rp bends the law that way. A CTAT or flat share raises -40 C but lowers 85 C further, which
the stack length can only pass back to -40 C.

A share that rises steeply with temperature was tried last: an nfet_01v8 device on the gate
of an LVT diode fed from the loop, whose current follows exp(-dVt/(n Ut)) with the two
thresholds' difference (about 110 mV, within 5 mV over ss and ff), mirrored into the output.
At 0.7% of the output at 27 C it moved the law by -0.5% at -40 C and +0.7% at 85 C; at about
3% with the stack at 3 x 60 the block deck gave -2.93 to -0.37% at -40 C and -1.26 to +0.44%
at 85 C at (7, 0), (7, 7), (4, 24) and (2, 31), so -40 C lost what 85 C gained. Not kept.

The sigma stays set by the string units (attempt 2). None of this attempt was kept. Best
figures, on the cells kept (attempt 2's self-cascodes on the cells before): 1.60% (tt), 2.45%
(ss) and 2.06% (ff) at each process's own codes with the crossings, 2.98% at the extreme codes
(2, 31) (tt), and a sigma of 1.15% at -40 C and 0.63% at 85 C over 12 samples
(doc/tracking_sensitivity.py, row none, run before the i_vg unit was widened). Both budgets stay out of reach with ota_hi's strings as
drawn; what is left needs a reference with curvature or a second current law for i_vg, and
more or larger string units.
