Trim range
==========

The reach bench (`signoff sim signoff/meisa_band.toml reach`, schematic) sweeps the section
at every string code with the DAC at 0, 14 and 31 and takes f0 as the magnitude peak. The
budget of the architecture asks for a fine span of at least 22%, an LSB of at most 0.85% of
f0, every coarse step at most 0.85 of the fine span at its string, and a reach of at least
10% past 52 kHz both ways. Every corner meets all four as this bench measures them, with the LSB taken as the mean
step over a span. The step of each code, from the model at all 256 codes (Calibration),
reaches 0.90 to 0.94% at the lowest DAC codes of the upper strings, above the 0.85% budget. The untrimmed f0 at string 4, DAC 14
is in the last column.

.. list-table::
   :header-rows: 1

   * - corner
     - fine span (%)
     - LSB (% of f0)
     - coarse steps (%)
     - worst step / span
     - reach (f0 / 52 kHz)
     - untrimmed f0 / 52 kHz
   * - tt
     - 23.2 to 26.0
     - 0.67 to 0.75
     - 8.9 to 19.6
     - 0.78
     - 0.552 to 1.632
     - 0.917
   * - ss_cold
     - 23.3 to 26.4
     - 0.68 to 0.76
     - 8.8 to 19.4
     - 0.76
     - 0.562 to 1.655
     - 0.930
   * - ss_hot
     - 22.0 to 24.9
     - 0.64 to 0.72
     - 9.0 to 20.1
     - 0.84
     - 0.413 to 1.229
     - 0.687
   * - ff_cold
     - 24.0 to 27.0
     - 0.70 to 0.77
     - 8.7 to 18.8
     - 0.72
     - 0.771 to 2.243
     - 1.273
   * - ff_hot
     - 22.7 to 25.3
     - 0.66 to 0.73
     - 8.9 to 19.3
     - 0.78
     - 0.572 to 1.670
     - 0.946
   * - ss_hot_cap_low
     - 22.0 to 24.9
     - 0.64 to 0.72
     - 9.0 to 20.1
     - 0.84
     - 0.521 to 1.549
     - 0.866

f0 / 52 kHz at ss_hot:

.. list-table::
   :header-rows: 1

   * - string
     - DAC 0
     - DAC 14
     - DAC 31
   * - 0
     - 0.413
     - 0.457
     - 0.504
   * - 1
     - 0.450
     - 0.498
     - 0.549
   * - 2
     - 0.495
     - 0.548
     - 0.605
   * - 3
     - 0.549
     - 0.609
     - 0.672
   * - 4
     - 0.618
     - 0.687
     - 0.760
   * - 5
     - 0.705
     - 0.784
     - 0.869
   * - 6
     - 0.822
     - 0.918
     - 1.019
   * - 7
     - 0.984
     - 1.102
     - 1.229

f0 / 52 kHz at ff_cold:

.. list-table::
   :header-rows: 1

   * - string
     - DAC 0
     - DAC 14
     - DAC 31
   * - 0
     - 0.771
     - 0.860
     - 0.956
   * - 1
     - 0.838
     - 0.935
     - 1.041
   * - 2
     - 0.918
     - 1.026
     - 1.143
   * - 3
     - 1.015
     - 1.135
     - 1.266
   * - 4
     - 1.137
     - 1.273
     - 1.422
   * - 5
     - 1.290
     - 1.447
     - 1.635
   * - 6
     - 1.492
     - 1.678
     - 1.882
   * - 7
     - 1.766
     - 1.994
     - 2.243

