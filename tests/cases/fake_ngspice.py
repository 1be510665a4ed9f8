# A synthetic section with f0(s, d) = FAKE_F_MID * 1.15^(s - 3.5) * ((72 + d)/86)^0.6,
# Q = 10 and unit peak gain. The deck name says what to write.

import math
import os
import re
import sys

F = 52e3
Q = 10


def gain(f, f0):
    return 1 / complex(1, Q * (f / f0 - f0 / f))


deck_name = sys.argv[2]
deck = open(deck_name).read()
params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", deck, re.M).group(1)))
s = sum(int(params[f"str{i}"]) << i for i in range(3))
d = sum(int(params[f"dac{i}"]) << i for i in range(5))
f0 = float(os.environ["FAKE_F_MID"]) * 1.15 ** (s - 3.5) * ((72 + d) / 86) ** 0.6
name = deck_name[:-3]

if name.startswith("probe_"):
    h = gain(F, f0)
    print(f"tone_hz = {float(os.environ.get('FAKE_TONE_HZ', F)):.6e}")
    print(f"gain_db = {20 * math.log10(abs(h)):.6e}")
    print(f"phase_deg = {math.degrees(math.atan2(h.imag, h.real)):.6e}")
sweeps = name.startswith(("probe_", "sweep_"))
if sweeps or name in ("reference", "cascade"):
    with open("sweep.txt" if sweeps else "reference.txt", "w") as out:
        for k in range(261):
            f = 10e3 * 10 ** (k / 200)
            line = f" {f:.8e}  {abs(gain(f, f0)):.8e} "
            if not sweeps:
                line += f" {f:.8e}  {abs(gain(f, 52e3)):.8e} "
            out.write(line + "\n")
elif name in ("tone", "toneprobe"):
    with open("tone.txt", "w") as out:
        for k in range(30 * 100 + 1):
            t = k / (100 * F)
            vin = 0.1 * math.cos(2 * math.pi * F * t)
            vout = (0.05 * math.cos(2 * math.pi * F * t + math.radians(30))
                    + 0.0005 * math.cos(6 * math.pi * F * t))
            out.write(f" {t:.8e}  {vin:.8e}  {t:.8e}  {vout:.8e} \n")
elif name == "noise":
    if "FAKE_NO_NOISE" not in os.environ:
        print("output_uvrms = 123.4")
