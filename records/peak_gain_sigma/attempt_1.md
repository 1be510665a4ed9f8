# Peak-gain sigma, attempt 1

The sensitivity run (doc/sensitivity.py, 12 samples at ss_cold, string 4, DAC 30, schematic)
put the spread of the untrimmed peak gain in ota_lo's mirrors and string, whose mirror units
W=1 L=12 and W=1 L=4 sat in weak inversion at a tenth of ota_hi's current, and in ota_hi's
CMFB. ota_lo's units became nfet_01v8 W=1 L=20 and pfet_01v8_lvt W=1 L=12, and ota_hi's CM sense
pairs W=4 L=4 instead of W=2 L=1.

| run | sigma |
|---|---|
| the 12 samples before the change (doc/sensitivity.py, row none, netlist before the change) | 0.146 dB |
| the same 12 samples after the change | 0.105 dB |
| 40 samples after trim, trim bench, extracted core (sign-off draw) | 0.160 dB |

The budget is 0.12 dB for the 40 samples after trim. The change is kept.
