# Tracking law, attempt 2

Change: the source-node replica in bias is made of short LVT units (two rows of four
W=2 L=0.5 in series), whose Vgs exceeds the long input pair's by about 66 mV, flat within
3 mV from -40 to 85 C (65, 73 and 60 mV at tt, ss and ff). The stack (3 rows of 48 string
units) stands on it, so the string's overdrive is the stack's less that step. A fixed 0.5 uA
fed into vs_rep keeps the overdrive's sqrt(I) scaling (R1 falls by 1.20 from DAC 0 to 31, as
before). track_ref's loop runs near weak inversion (eight rows of its W=1 L=4 units, Rp
380 kOhm), law 0.830 / 0.933 / 1.078 / 1.132 at -40, 0, 60 and 85 C at tt, 0.841 / 1.128 at
ss and 0.824 / 1.136 at ff (track_ref bench). Self-cascodes on the master sink, the reference
diode and i_vg.

f0 change from 27 C and 1.8 V, tt, tracking mode (drift point bench, extracted core, codes
forced; the trim at 27 C lands on (4, 24)):

| codes | -40 C | 85 C | 1.62 V | -40 C, 1.62 V | 85 C, 1.62 V |
|---|---|---|---|---|---|
| (4, 24) | -0.45% | -1.98% | +0.02% | +0.04% | -3.16% |
| (7, 7) | -1.78% | -1.23% | -0.05% | -1.46% | -1.83% |
| (2, 31) | +0.10% | -2.28% | -0.04% | +0.56% | -3.94% |

The code spread at -40 C fell from 3.94 to 1.88%, and the supply term from 0.7 to 0.05%. All
codes lose 1.2 to 2.3% at 85 C: R1 ends about 2.4% high there when it is right at -40 C, and at
85 C and 1.62 V the i_vg source, with vg at 1.42 V, loses 1.7% of its current.

Sigma over 12 samples at (5, 12): 1.67% at -40 C and 0.80% at 85 C
(doc/tracking_sensitivity.py). The replica stack no longer shows in it. A 5 mV offset on one
ota_hi's string gate moves its -40 C change by 0.53%, so the string units (24 mV sigma each)
alone give about 0.57% at string 5, 0.73% at string 7 and 0.45% at string 2. Best figures:
nominal 2.28% at the extreme codes (85 C, 1.8 V), 3.94% at the 85 C, 1.62 V crossing; sigma
1.67% at -40 C.

Only the self-cascodes were kept. The step, the 144-unit stack and the reference near weak
inversion were not: they lowered the spread over the codes at -40 C, but moved every code by
1.2 to 2.3% at 85 C and made the worst figures larger than with the cells before (3.94%
against 2.98% at (2, 31), and 3.16% against 1.69% at tt's own codes, both at the 85 C, 1.62 V
crossing). With the self-cascodes alone, on the cells before (the i_vg unit widened to keep
its current), the drift bench gives 1.60% (tt), 2.45% (ss) and 2.06% (ff) at each process's own
codes and 2.91% at (7, 7), 2.98% at (2, 31) (track_drift and track_drift_codes benches,
extracted core).
