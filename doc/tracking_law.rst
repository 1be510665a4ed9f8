Tracking law at every trim code
===============================

With iref_sel high, track_ref feeds the bias in place of the iref pin, and its current has to
hold f0 after one trim at 27 C and 1.8 V at whatever codes a part lands on. Gm of each OTA is
1/(n (R1 + 2 Ut/IB)), so f0 holds only if the string's R1 and the pair's share of 1/Gm both
hold. The codes set the weights of the two: T runs from about 2 at string 7 and low DAC codes
to about 6 at string 2 and DAC 31.

These notes hold what was measured, what was tried and what was kept. The rows are in the
sign-off configuration (Tracking mode), and the budgets that they miss stand in
signoff/pending.

Code term
---------

With the codes forced at tt in the tracking mode (drift bench, codes 7:7 and 2:31, extracted
core), f0 moved from 27 to -40 C by -2.63% at string 7, DAC 7 and by +1.31% at string 2,
DAC 31, nearly in proportion to T, which the ota bench gave as 2.07 and 6.20 at -40 C. The whole
grid of codes (`make drift-codes`, Drift at fixed codes) shows the same: the reference current
is the same at every code, and the change at -40 C follows T of ota_hi.

The ota bench at the same codes and temperatures splits 1/Gm into R1 and the rest. From 27 to
-40 C, R1 fell by 4.4% at every code, while the rest, (n - 1) R1 + n 2Ut/IB, rose by 7 to 10%.
At 85 C, R1 rose by 3.3% and the rest fell by 2 to 4%. A code with much R1 therefore gains f0
at -40 C, and a code with little R1 loses it.

With an ideal current law on the iref pin of a block deck (bias, DAC, reference and one ota_hi
at the codes), the two terms hold only under different laws:

.. list-table::
   :header-rows: 1

   * - current, relative to 27 C
     - -40 C
     - 85 C
   * - IB, for the pair's share to hold
     - 0.872
     - 1.127
   * - i_vg, for R1 to hold
     - 0.736
     - 1.247
   * - the reference as built
     - 0.764
     - 1.224

Both currents come from one DAC code, so one law cannot hold both terms, and the reference's
law is their compromise at the T of tt's codes.

Part's own term
---------------

doc/tracking_sensitivity.py runs the section at tt in the tracking mode with the codes held at
string 5, DAC 12, at -40, 27 and 85 C and 1.8 V, over 12 mismatch samples, and takes the
mismatch out of one group of devices at a time (mult=1e12 on its device lines, as
doc/sensitivity.py does). It runs on a schematic netlist, so that ota_hi's string units keep
their names. The figures are the sigma of the f0 change from 27 C.

.. list-table:: 12 samples, the cells as built (netlist of `signoff sim signoff/meisa_band.toml supply --corner tt --schematic`)
   :header-rows: 1

   * - mismatch taken out of
     - sigma at -40 C
     - sigma at 85 C
   * - nothing
     - 1.09%
     - 0.60%
   * - track_ref
     - 0.76%
     - 0.42%
   * - bias, vg replica string
     - 1.07%
     - 0.57%
   * - bias, source-node replica
     - 1.06%
     - 0.58%
   * - bias, mirrors
     - 1.01%
     - 0.56%
   * - idac
     - 1.12%
     - 0.61%
   * - OTA strings and switches
     - 1.02%
     - 0.56%
   * - OTA input pairs
     - 1.10%
     - 0.61%
   * - OTA sinks and their bias
     - 1.10%
     - 0.60%
   * - every group above
     - 0.28%
     - 0.13%

No single group sets the spread. With 12 samples each share is uncertain by about a third,
and a change of the netlist draws every later device anew: on the cells before the
self-cascodes, 14 samples gave 1.30% at -40 C, 0.85% with the vg replica's mismatch taken out
and 0.20% with every group's, so the seven-unit replica was the largest share there, as the
design review expected (G4), and track_ref is here. A 5 mV offset on one ota_hi's string
gate moves its change from 27 to -40 C by about 0.4 to 0.5%. One string unit's Vgs spreads by
about 24 mV in the kit's mismatch model and f0 follows the mean of g2 and gf2, so the strings
alone give about 0.57% at string 5, 0.73% at string 7 and 0.45% at string 2, at or above the
0.5% budget by themselves. A replica of three rows of 21 string units in place of 7, at the
same overdrive, lowered the sigma at -40 C from 1.15 to 0.98% over 12 samples, on the cells
before the i_vg unit was widened, but moved the mean change at -40 C from -0.60 to -1.50%, and
was not kept.

What was tried
--------------

Three attempts (records/tracking_law/) tried to give R1 the steeper law from the one current:

- a replica foot one resistor drop below the source-node replica, whose sinks left saturation
  at 85 C and DAC 31
- a flat step of about 70 mV from short LVT devices under a replica of 144 string units, with
  the reference near weak inversion, which lowered the spread over the codes at -40 C from
  3.94 to 1.88% but moved every code by 1.2 to 2.3% at 85 C
- the balance of the two ends through the stack's length, the loop's inversion level and a
  share of current that rises with temperature, each of which traded one end for the other

Both ends need a current that is higher than a near-PTAT law at -40 C and at 85 C together.
A constant-gm loop at any inversion level moves both ends the same way, and every resistor of
the kit has a positive second-order coefficient, so neither gives that curvature. What is left
needs a second current law for the replica, or a reference with that curvature, and more or
larger string units, which change ota_hi and meisa_core.

What was kept
-------------

Only the cure of the supply term was kept (Design failures, Supply through the master sink):
self-cascodes on the master sink of bias, on the reference diode that it mirrors and on the
i_vg source of the DAC, whose unit is 18 um wide to make up for the self-cascode's drop.

f0 change from 27 C and 1.8 V in the tracking mode, codes held from a trim at 27 C and 1.8 V
on each process (track_drift and track_drift_codes benches, extracted core, last clean-clone
sign-off run, string, DAC and gain codes as trimmed):

.. list-table::
   :header-rows: 1

   * - process and codes
     - largest change, crossings included
     - 1.62 V at 27 C
     - before the self-cascodes
   * - tt, (5, 12, 14)
     - 1.49%
     - -0.11%
     - 1.69% and -0.66%
   * - ss, (6, 22, 14)
     - 2.30%
     - -0.20%
     - 2.57% and -0.92%
   * - ff, (2, 26, 16)
     - 2.04%
     - -0.12%
     - 2.22% and -0.69%
   * - tt, forced (7, 7)
     - 2.78%
     - -0.20%
     - 3.36%
   * - tt, forced (2, 31)
     - 2.88%
     - -0.14%
     - 2.98%

The first `signoff sim` runs of the self-cascoded cells gave 1.60, 2.45 and 2.06% at the
three processes, 2.91 and 2.98% at the forced codes, and -0.22, -0.35 and -0.19% at 1.62 V,
while the transient operating point was still 40 us long; the tracking mode's transient now
runs 60 us (Design failures, Probe operating point in the tracking mode). What part of the
difference the longer transient makes was not run apart.

The largest changes are at 85 C and 1.62 V for the processes' own codes and for (2, 31), and
at -40 C for (7, 7). With the iref pin, f0 moves by +0.02% (tt), -0.07% (ss) and +0.02% (ff)
from 1.8 to 1.62 V (drift_supply bench), where it moved by -0.46% at tt before. Of the figures
before the self-cascodes, those at tt and the forced codes are from the drift bench with the
crossings on the cells before, the largest changes at ss and ff are from the design review
(N2), and the supply figures at ss and ff from Drift at fixed codes.
