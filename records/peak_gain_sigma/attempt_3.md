# Peak-gain sigma, attempt 3

ota_hi's CM tops and CMFB loads were made W=4 L=8, the unit of the first cut of the longer
folding sources.

| run | result |
|---|---|
| sigma, the 12 samples of attempt 1 (doc/sensitivity.py, row none, schematic) | 0.100 dB, against 0.105 dB without it |
| CM loop phase margin at ff_hot with 0.2 pF CM capacitors (cmloop, schematic) | 20 deg against 45 |

The change was not kept. With the CMFB held to W=2 L=4 by the CM loop, the remaining spread
lies in ota_lo's string, sinks and DAC branches and pair, and in ota_hi's CMFB (Output
resistance and peak gain, in the datasheet).
