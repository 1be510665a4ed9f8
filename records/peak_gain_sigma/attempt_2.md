# Peak-gain sigma, attempt 2

On top of attempt 1, ota_hi's CM tops and CMFB loads were made W=2 L=8 instead of W=2 L=4, to
lower the mismatch that turns the CMFB into a differential output conductance.

| run | result |
|---|---|
| sigma, the 12 samples of attempt 1 (doc/sensitivity.py, row none, schematic) | 0.100 dB, against 0.105 dB without it |
| CM loop phase margin at ff_hot (cmloop, schematic) | 35.5 deg against 45 |

The larger gates on cmy bring its pole down to the CM loop's crossover, and the spread hardly
moves, so the change was not kept.
