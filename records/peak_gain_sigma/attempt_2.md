# Peak-gain sigma, attempt 2

On top of attempt 1, ota_hi's CM tops and CMFB loads were made W=2 L=8 instead of W=2 L=4, to
lower the mismatch that turns the CMFB into a differential output conductance.

| run | result |
|---|---|
| sigma, the 12 samples of attempt 1 (doc/sensitivity.py, schematic) | 0.197 dB |
| CM loop phase margin at ff_hot (cmloop, schematic) | 35.5 deg against 45 |

The larger gates on cmy bring its pole down to the CM loop's crossover, so the change was not
kept.
