# A synthetic section in pipe mode for the drift bench, with Q = 10, unit peak gain and
# f0 = 50 kHz * (1 - 0.002 (1 + s/10) (T - 27)) * (1 + 0.05 (1 - d/16) (vdd - 1.8))
# at string s and DAC d. It keeps the temperature of `option temp=` and the value of each
# `alter`ed source, reports each analysis at its temperature and echoes the operating figures.
# FAKE_STUCK_TEMP ignores `option temp=`, FAKE_STUCK_SOURCE=name keeps that source at the value
# of its first alter, FAKE_NO_DEVICE=text fails each let that reads a device path holding the
# text, and FAKE_DIE_AT=n ends the process at the n-th op.

import os
import re
import sys

Q = 10


def f0_at(temp, vdd, s, d):
    slope, supply = 0.002 * (1 + s / 10), 0.05 * (1 - d / 16)
    return 50e3 * (1 - slope * (temp - 27)) * (1 + supply * (vdd - 1.8))


def write_sweep(path, f0):
    with open(path, "w") as out:
        for k in range(401):
            f = 15e3 * 10 ** (k / 400)
            gain = abs(1 / complex(1, Q * (f / f0 - f0 / f)))
            out.write(f" {f:.8e}  {gain:.8e} \n")


def vectors(temp, sources):
    return {"supply": sources.get("vdd", 0.0), "level": 0.4, "gate": 1.3 + 0.0005 * (temp - 27),
            "overdrive": 0.23 + 0.001 * (temp - 27), "idd": 42.0,
            "reference_ua": 1.0 + 0.003 * (temp - 27), "replica_vg_ua": 0.86,
            "replica_vs_ua": 0.85}


params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", open(sys.argv[2]).read(),
                                                     re.M).group(1)))
string = sum(int(params[f"str{i}"]) << i for i in range(3))
dac = sum(int(params[f"dac{i}"]) << i for i in range(5))
temp, sources, number, analyses = 27.0, {}, 0, 0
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
        sys.exit(0)
    elif words[0] == "option" and words[1].startswith("temp="):
        if "FAKE_STUCK_TEMP" not in os.environ:
            temp = float(words[1][5:])
    elif words[0] == "alter":
        if words[1] != os.environ.get("FAKE_STUCK_SOURCE") or words[1] not in sources:
            sources[words[1]] = float(words[4])
    elif words[0] == "print":
        name = re.fullmatch(r"@(\w+)\[dc\]", words[1]).group(1)
        if name in sources:
            print(f"{words[1]} = {sources[name]:e}")
        else:
            print(f"Error: no such device or model name {name}")
    elif words[0] in ("op", "ac"):
        analyses += words[0] == "op"
        if analyses == int(os.environ.get("FAKE_DIE_AT", "0")):
            sys.exit(3)
        print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    elif words[0] == "let" and "@" in command:
        missing = os.environ.get("FAKE_NO_DEVICE")
        if missing and missing in command:
            print("Error: no such device or model name")
    elif words[0] == "wrdata":
        write_sweep(words[1], f0_at(temp, sources.get("vdd", 0.0), string, dac))
    elif words[0] == "echo":
        text = command[4:].strip().strip('"')
        for name in re.findall(r"\$&(\w+)", text):
            value = vectors(temp, sources).get(name)
            if value is None:
                print(f"Error: &{name}: no such variable.")
            text = text.replace(f"$&{name}", "" if value is None else f"{value:g}")
        print(text, flush=True)
