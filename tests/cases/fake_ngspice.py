# A synthetic section with f0(s, d) = FAKE_F_MID * 1.15^(s - 3.5) * ((72 + d)/86)^0.6,
# Q = 10 and a peak gain of FAKE_GAIN_DB (0 unless set) at gain code 16, which gain code g
# multiplies by U/(U - (g - 16)) with U = 28 (10 - s), and a next section on its outputs
# with FAKE_F_NEXT in place of FAKE_F_MID and the next_ codes. In batch mode (-b) the deck name says what to write. In pipe
# mode (-p) it answers commands on stdin as ngspice does, with a prompt before each.

import math
import os
import re
import sys

F = 52e3
Q = 10


def gain(f, f0, peak=1.0):
    return peak / complex(1, Q * (f / f0 - f0 / f))


def f0_at(pins, prefix=""):
    s = sum(pins[f"{prefix}str{i}"] << i for i in range(3))
    d = sum(pins[f"{prefix}dac{i}"] << i for i in range(5))
    mid = os.environ.get("FAKE_F_NEXT") if prefix else None
    return float(mid or os.environ["FAKE_F_MID"]) * 1.15 ** (s - 3.5) * ((72 + d) / 86) ** 0.6


def peak_at(pins, prefix=""):
    s = sum(pins[f"{prefix}str{i}"] << i for i in range(3))
    g = sum(pins.get(f"{prefix}gain{i}", 0) << i for i in range(5))
    units = 28 * (10 - s)
    return 10 ** (float(os.environ.get("FAKE_GAIN_DB", "0")) / 20) * units / (units - (g - 16))


def section(pins, prefix=""):
    return lambda f, f0=f0_at(pins, prefix), peak=peak_at(pins, prefix): gain(f, f0, peak)


# sections between the input pins and each output pair
STAGES = {"inp": (), "outp": ("",), "next_outp": ("", "next_")}
PAIR = r"\(v\((\w+)\)-v\((\w+)\)\)"
RATIO = re.compile(rf"let h = {PAIR}/{PAIR}")


def difference(pins, plus, minus):
    """v(plus) - v(minus) against f for a unit input, or None for nodes it does not know."""
    sign = 1
    if plus[:-1] + "p" == minus:
        plus, minus, sign = minus, plus, -1
    if plus not in STAGES or minus != plus[:-1] + "n":
        return None
    codes = dict(pins)
    return lambda f: sign * math.prod(section(codes, p)(f) for p in STAGES[plus])


def write_sweep(path, response, reference=False):
    with open(path, "w") as out:
        for k in range(261):
            f = 10e3 * 10 ** (k / 200)
            line = f" {f:.8e}  {abs(response(f)):.8e} "
            if reference:
                line += f" {f:.8e}  {abs(gain(f, 52e3)):.8e} "
            out.write(line + "\n")


def probe_vectors(response):
    h = response(F)
    return {"tone": float(os.environ.get("FAKE_TONE_HZ", F)), "gain": 20 * math.log10(abs(h)),
            "phase": math.degrees(math.atan2(h.imag, h.real))}


def batch(name, pins):
    response = section(pins)
    if name.startswith("probe_"):
        vectors = probe_vectors(response)
        print(f"tone_hz = {vectors['tone']:.6e}")
        print(f"gain_db = {vectors['gain']:.6e}")
        print(f"phase_deg = {vectors['phase']:.6e}")
    sweeps = name.startswith(("probe_", "sweep_"))
    if sweeps or name in ("reference", "cascade"):
        write_sweep("sweep.txt" if sweeps else "reference.txt", response,
                    reference=not sweeps)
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


def pipe(pins):
    """Commands on stdin. FAKE_DIE_AT=n ends the process at the n-th ac, FAKE_NO_MARK drops
    the echo of every step mark after the first, FAKE_PHASE prints that text as the phase,
    FAKE_NO_SWEEP writes no sweep and FAKE_QUIT_EXIT is the exit code of quit."""
    vectors, analyses, number, response = {}, 0, 0, None
    while True:
        number += 1
        if number > 1:
            print(f"ngspice {number} -> ", end="", flush=True)
        line = sys.stdin.readline()
        if not line:
            sys.exit(0)
        command = line.strip()
        print(command, flush=True)
        words = command.split()
        if command == "quit":
            sys.exit(int(os.environ.get("FAKE_QUIT_EXIT", "0")))
        elif words[0] == "alter":
            if words[4] not in ("@vdd[dc]", "0"):
                print(f"Error: {words[1]} set to {words[4]}, not from the supply")
            pins[words[1][1:]] = int(words[4] == "@vdd[dc]")
        elif words[0] == "destroy":
            vectors = {}
        elif words[0] == "ac":
            analyses += 1
            if analyses == int(os.environ.get("FAKE_DIE_AT", "0")):
                sys.exit(3)
            response = None
        elif words[0] == "let" and words[1] == "h":
            match = RATIO.fullmatch(command)
            ratio = match and [difference(pins, *match.groups()[i:i + 2]) for i in (0, 2)]
            if not ratio or None in ratio:
                print(f"Error: {command}: not a ratio of known output pairs")
                continue
            response = lambda f, num=ratio[0], den=ratio[1]: num(f) / den(f)
            vectors = probe_vectors(response)
        elif words[0] == "wrdata" and "FAKE_NO_SWEEP" not in os.environ and response:
            write_sweep(words[1], response)
        elif words[0] == "echo":
            text = command[4:].strip().strip('"')
            if text.startswith("end of step") and text != "end of step 1" and (
                    "FAKE_NO_MARK" in os.environ):
                continue
            if text.startswith("phase_deg") and "FAKE_PHASE" in os.environ:
                text = f"phase_deg = {os.environ['FAKE_PHASE']}"
            for name in re.findall(r"\$&(\w+)", text):
                if name not in vectors:
                    print(f"Error: &{name}: no such variable.")
                text = text.replace(f"$&{name}", f"{vectors[name]:g}" if name in vectors else "")
            print(text, flush=True)


option, deck_name = sys.argv[1], sys.argv[2]
deck = open(deck_name).read()
params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", deck, re.M).group(1)))
codes = {name: int(value) for name, value in params.items()
         if re.fullmatch(r"(next_)?(str|dac|gain)\d", name)}
if option == "-p":
    pipe(codes)
else:
    batch(deck_name[:-3], codes)
