import math
import re
import sys
from pathlib import Path

from meisa import spice
from meisa.blocks import BUFFER_FIGURES, DEGENERATION, OTA_FIGURES, buffer_figures, ota_figures
from meisa.trim import (F_TONE, ROOT, TrimError, fresh_output, parser, paths, peak_of, report,
                        swept, trim)

W_TONE = 2 * math.pi * F_TONE
CORE = "meisa_core"
PAIRS = {"v1": ("v1p", "v1n"), "v2": ("v2p", "v2n")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$")


def farads(word):
    """A capacitor value of a netlist (5.038e-13, 504f, 0.5p) in farads."""
    match = VALUE.match(word.lower())
    if not match:
        raise spice.SpiceError(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(netlist, cell=CORE):
    """Capacitance of V1 and V2 in the cell's netlist, in farads: each net to ground, with a
    wire to any other net taken as ground, and across each pair."""
    totals = {f"{net}_wiring": 0.0 for pair in PAIRS.values() for net in pair}
    totals.update({f"{name}_across": 0.0 for name in PAIRS})
    inside = found = False
    for line in spice.logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise spice.SpiceError(f"{netlist}: capacitor line {line.strip()!r} is short")
            ends, value = set(words[1:3]), farads(words[3])
            for name, pair in PAIRS.items():
                if ends == set(pair):
                    totals[f"{name}_across"] += value
                else:
                    for net in ends & set(pair):
                        totals[f"{net}_wiring"] += value
    if not found:
        raise spice.SpiceError(f"{netlist}: no subcircuit {cell}")
    return totals


def excess_phase(phase_deg):
    """(tlead, tlag) of the model OTA for an excess phase of Gm at 52 kHz, lead positive."""
    t = math.tan(math.radians(abs(phase_deg))) / W_TONE
    return (t, 0.0) if phase_deg >= 0 else (0.0, t)


def parameters(ota, buffer, core):
    """Deck parameters of the model section, in SI units, from the block benches' figures
    and the core's wiring."""
    params = {"gm_hi": ota["gm_hi_uav"] * 1e-6, "gm_lo": ota["gm_lo_nav"] * 1e-9,
              "gm_gf1": ota["gm_gf1_nav"] * 1e-9}
    for name in ("hi", "lo"):
        params[f"rout_{name}"] = ota[f"rout_diff_{name}_gohm"] * 1e9
        params[f"cin_{name}"] = ota[f"cin_{name}_ff"] * 1e-15
        params[f"cout_{name}"] = ota[f"cout_{name}_ff"] * 1e-15
        params[f"tlead_{name}"], params[f"tlag_{name}"] = excess_phase(
            ota[f"excess_phase_{name}_deg"])
        params[f"gcm_{name}"] = ota[f"gcm_{name}_uas"] * 1e-6
        params[f"kcm_{name}"] = ota[f"gm_cm_{name}_pct_mv"] * 10
        params[f"voff_{name}"] = ota[f"cm_offset_{name}_mv"] * 1e-3
    for key, value in {**params, **core}.items():
        if key.startswith(("kcm", "voff")):
            continue
        if value < 0 or (key.startswith(("gm", "rout", "gcm")) and value == 0):
            raise spice.SpiceError(f"model parameter {key} = {value:.6g} is out of range")
    params.update(core)
    params["buffer_gain"] = buffer["buffer_gain"]
    params["buffer_cin"] = buffer["buffer_cin_ff"] * 1e-15
    return params


def run_model(header, netlist, folder, params):
    """f0_hz and peak_gain_db of the model section."""
    out = fresh_output(folder, "model.txt")
    spice.run(spice.compose(ROOT / "benches" / "model.sp", header, netlist, ROOT, params),
              folder, "model")
    return peak_of(out)


def main(argv=None):
    try:
        args = parser("meisa.model", "Trim the section, then compare the model's f0 with "
                      "the transistors' at the trimmed codes.").parse_args(argv)
        header, netlist, folder = paths(args)
        codes = trim(header, netlist, folder)
        s, d, g = codes["string"], codes["dac"], codes["gain"]
        section = swept(folder, s, d, g)
        ota = ota_figures(header, netlist, folder, s, d, g=g)
        buffer = buffer_figures(header, netlist, folder)
        core = wiring(netlist)
        model = run_model(header, netlist, folder, parameters(ota, buffer, core))
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report("string_code", s)
    report("dac_code", d)
    report("gain_code", g)
    for key in OTA_FIGURES + BUFFER_FIGURES:
        report(key, {**ota, **buffer}[key])
    for key in DEGENERATION:
        report(key, ota[key])
    for key, value in core.items():
        report(f"{key}_ff", value * 1e15)
    report("f0_hz", section["f0_hz"])
    report("peak_gain_db", section["peak_gain_db"])
    report("model_f0_hz", model["f0_hz"])
    report("model_peak_gain_db", model["peak_gain_db"])
    report("f0_error_pct", 100 * (model["f0_hz"] / section["f0_hz"] - 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
