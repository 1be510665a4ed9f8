# Tracking law, attempt 1

The budget: after one trim at 27 C and 1.8 V, f0 within 1.5% of its 27 C value at -40 and
85 C at the extreme landing codes, (7, 7) and (2, 31) at tt, and at every process with the
crossings; the sigma of the change over samples at tt at most 0.5% at -40 and at 85 C.

Before any change (drift point bench, tt, tracking mode, extracted core, codes forced), f0
moved by -2.63% at (7, 7) and +1.31% at (2, 31) at -40 C. With an ideal current law on the
iref pin of ota_hi's blocks (bias, DAC, reference, one ota_hi; an exploration deck that is not kept), the pair's
share of 1/Gm holds at 0.872 and 1.127 of the 27 C current at -40 and 85 C, and R1 holds only
with i_vg at 0.736 and 1.247. Both currents come from one DAC code.

Change: the replica stack (2 rows of 72 string units) stood on a foot one res_high_po drop
below the source-node replica. The drop's current was half from the DAC (i_vs) and half fixed
(iref), so the overdrive kept its sqrt(I) scaling. Reference: an ideal 0.83 / 1.14 law.

| run (block deck, tt, tracking law ideal) | -40 C, Gm change over codes | 85 C |
|---|---|---|
| ideal current sinks at the foot, 2 x 72 units, 150 kOhm | -3.22 to -3.13% | +1.04 to +1.32% |
| real W=8 L=8 sinks, 2 x 72 units, 150 kOhm | -0.63 to +1.48% | -1.13 to +1.74% |
| real sinks, 2 x 48 units, 100 kOhm | +2.08 to +4.19% | -2.54 to -3.19% |

With ideal sinks the code term was gone (0.1% spread), and the common offset was the
reference law, which the drop's size can trade. The drop had to be 0.25 to 0.28 V, which put
the foot at 0.10 to 0.15 V; the real sinks left saturation at 85 C and DAC 31 (0.002 V of
margin) and R1's law followed the DAC code (-4.3% at DAC 0, -1.0% at DAC 31, at -40 C). A
drop that the sinks allow (0.15 V) recovered only 2.3% of R1's 8.9% fall. Not kept.
