Tracking reference study
========================

In the tracking mode an on-chip reference takes the place of the iref pin. Its current
follows the law that holds f0 at fixed codes, which we measured by sweeping iref at tt with
the extracted core: 0.764, 0.902, 1.000, 1.125 and 1.224 of its 27 C value at -40, 0, 27,
60 and 85 C. Before the circuit we worked out what such a reference does to the trim at each
corner, because the current that reaches IB and the string replica now falls at the cold end
and moves with the resistor corner.

Method
------

This is arithmetic, not a simulation of the new mode. `python3 doc/tracking_study.py` prints
the tables below from these inputs:

- f0 at every code from the calibration record at tt (model, extracted core wiring), scaled
  to each corner by that corner's f0 at string 4, DAC 14 with 1 uA on iref.
- f0 moves as the reference current to the power 0.65, the slope of the iref sweep.
- The reference is a PTAT share over res_high_po, which scales as 1/Rp, blended with a
  constant-gm share, which scales as 1/Rp². The kit moves the sheet resistance of
  res_high_po by +13.8% (res high, the ss corners) and -14.8% (res low, the ff corners). The
  process corners move threshold, not mobility, so the constant-gm share sees only Rp.
- The trim keeps the lowest string whose DAC range holds 52 kHz, as the production trim does.
- After trim Gm is fixed, so 1 + T grows in proportion to IB, taken from the default-mode T
  at the default-mode codes (model bench). IB/Gm = 2 n Ut (1 + T) with n = 1.3.

IB is given relative to the default-mode trim at tt.

Results
-------

.. list-table:: Reference of 1.0 uA at tt, 27 C, 0.4 PTAT and 0.6 constant-gm
   :header-rows: 1

   * - corner
     - reference
     - codes
     - reach (f0 / 52 kHz)
     - IB
     - T
     - IB/Gm
   * - tt
     - 1.00 uA
     - (5, 12)
     - 0.54 to 1.57
     - 1.00
     - 3.8
     - 0.32 V
   * - ss_cold
     - 0.62 uA
     - (7, 7)
     - 0.40 to 1.18
     - 0.59
     - 2.2
     - 0.17 V
   * - ss_hot
     - 1.00 uA
     - (7, 8)
     - 0.40 to 1.17
     - 0.95
     - 2.4
     - 0.27 V
   * - ff_cold
     - 0.99 uA
     - (2, 16)
     - 0.75 to 2.18
     - 1.04
     - 6.4
     - 0.39 V
   * - ff_hot
     - 1.59 uA
     - (2, 17)
     - 0.74 to 2.17
     - 1.68
     - 6.9
     - 0.63 V
   * - ss_hot_cap_low
     - 1.00 uA
     - (5, 22)
     - 0.50 to 1.47
     - 1.12
     - 4.1
     - 0.41 V

.. list-table:: Reference of 1.2 uA at tt, 27 C, 0.4 PTAT and 0.6 constant-gm
   :header-rows: 1

   * - corner
     - reference
     - codes
     - reach (f0 / 52 kHz)
     - IB
     - T
     - IB/Gm
   * - tt
     - 1.20 uA
     - (4, 14)
     - 0.61 to 1.77
     - 1.23
     - 4.9
     - 0.40 V
   * - ss_cold
     - 0.75 uA
     - (6, 15)
     - 0.46 to 1.33
     - 0.77
     - 3.2
     - 0.22 V
   * - ss_hot
     - 1.20 uA
     - (6, 16)
     - 0.45 to 1.32
     - 1.25
     - 3.5
     - 0.36 V
   * - ff_cold
     - 1.19 uA
     - (0, 26)
     - 0.84 to 2.45
     - 1.39
     - 8.9
     - 0.52 V
   * - ff_hot
     - 1.90 uA
     - (0, 27)
     - 0.84 to 2.44
     - 2.24
     - 9.5
     - 0.84 V
   * - ss_hot_cap_low
     - 1.20 uA
     - (4, 25)
     - 0.57 to 1.65
     - 1.38
     - 5.3
     - 0.51 V

With the PTAT share alone at 1.2 uA, ss_cold lands on (5, 31) with T = 4.4 and IB/Gm = 0.28 V,
and ss_hot on (6, 9) with T = 3.4. Its law misses f0 by +3.0% and -3.6% at the ends, so it is
not an option on its own.

Findings
--------

- A reference of 1.0 uA at 27 C leaves T at 2.2 (ss_cold) and 2.4 (ss_hot), under the 2.5
  that the tracking mode needs. Both ss corners pair the cold or hot end of the law with res
  high, which takes 18% off a blended reference. ss_hot already sits at T = 2.3 in the
  default mode.
- At 1.2 uA, T is 3.2 or more at every corner and every corner keeps at least 16% of reach
  both ways (ff_cold at the bottom, 0.84). Raising the whole bias tree by 20% at 27 C would
  cost about 18 uA of supply, against the 5 uA that the mode may add.
- T is set by where the trim lands more than by the current, because a larger current moves
  the trim to a lower string with more degeneration. The steps of T follow the string steps.
- At ss_cold IB/Gm is 0.22 V against 0.35 V in the default mode. The 1 dB compression point
  lies at about half of IB/Gm (Linearity), so the 100 mV tone of the function and THD rows
  comes near compression there. These rows are run at ss_cold in the tracking mode.
- ff_hot draws about twice the default IB. This costs supply current and no row.
- The res corner is what a blend pays for its law. The constant-gm share doubles the
  resistor's weight, so a larger PTAT share trades law error for resistor spread.

Outcome
-------

The reference was built as one constant-gm loop in moderate inversion instead of a blend
(Design failures, PTAT share flatter than planned). It moves less with the resistor corner
than the blend assumed here: 0.682 uA at ss_cold and 1.069 uA at ss_hot for 1.00 uA at tt
(track_ref bench, schematic). At those currents the trim lands both ss corners on string 6,
so the reference stays at 1.0 uA at 27 C. The sign-off gives T of 3.10 (ss_cold) to 6.89
after trim and adds 2.9 uA of supply (track_trim and track_supply benches, extracted core).
IB/Gm at ss_cold is 0.17 V, as this study expected for a string-6 landing, and the 100 mV
function row holds there at -0.94 dB.
