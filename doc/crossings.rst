Crossings
=========

The corners of the sign-off configuration put slow transistors with high passives and fast
transistors with low ones. The crossing ss, 85 C, 1.62 V with the capacitors low is a corner
of the sign-off configuration itself, because noise is worst there. Two more crossings were
run once outside CI with records/meisa_band.toml, which adds these corners to the sign-off
configuration:

- ff_hot_low_supply: ff, 1.62 V, 85 C, res and cap low (fast and hot at low supply)
- ff_cold_cap_high: ff, 1.98 V, -40 C, res and cap high (passives against transistors)

Every block and section bench below was run on the schematic with
`signoff sim records/meisa_band.toml BENCH --corner CORNER --samples 0`, and every row that
applies to all corners holds at both.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ff_hot_low_supply
     - ff_cold_cap_high
   * - trim
     - f0 error after trim (codes)
     - -0.10% (4, 24)
     - +0.13% (3, 29)
   * - trim
     - peak gain
     - -0.37 dB
     - -0.04 dB
   * - tone
     - gain at 52 kHz, THD
     - -0.42 dB, -73.5 dBc
     - -0.15 dB, -66.1 dBc
   * - cmloop
     - CM phase margin
     - 58.6 deg
     - 60.1 deg
   * - powerup
     - output CM error
     - 2.7 mV
     - 4.7 mV
   * - ota
     - ota_hi Gm, T at string 4, DAC 14
     - 2.77 uA/V, 4.4
     - 3.82 uA/V, 4.8
   * - ota
     - ota_hi Vds - Vdsat of the source sinks, branch sinks, folding sources
     - 0.24, 0.12, 0.10 V
     - 0.23, 0.24, 0.21 V
   * - ota
     - ota_lo excess phase at 52 kHz
     - 0.59 deg
     - 0.40 deg
   * - bias
     - vg overdrive, supply current
     - 0.25 V, 7.5 uA
     - 0.17 V, 7.5 uA
   * - idac
     - monotonic, largest step error, supply current at code 31
     - yes, 0.017 LSB, 14.9 uA
     - yes, 0.003 LSB, 15.0 uA

The thinnest margin is on the ota_hi folding sources at ff, 85 C and 1.62 V, where vbp leaves
0.10 V of Vsd above Vdsat. That is close to ff_hot (0.11 V) and below the 0.13 to 0.20 V of the
other sign-off corners (ota bench). It is positive, so no case is added as a row.
