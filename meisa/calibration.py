import csv
import math
import statistics
import sys
from pathlib import Path

from meisa import blocks, model, spice
from meisa.codes import DACS, STRINGS
from meisa.trim import F_TONE, ROOT, TrimError, parser, paths, peak_of, report

CODES = tuple((s, d) for s in range(STRINGS) for d in range(DACS))
STEP_DACS = (0, 14, 31)  # DAC codes of the string steps
CHECKED = ((0, 0), (7, 31))  # codes also run through the model bench's own deck
OTA_PARAMETERS = ("gm", "rout", "cout", "cin", "tlead", "tlag", "kcm", "gcm", "voff")
AGREEMENT_PCT = 1e-4
SWEEP = ("ac dec 2000 20k 140k", "let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))")
MARKER = "* CODES\n"
TABLE = "calibration.csv"


class CalibrationError(ValueError):
    pass


# STEP ARITHMETIC

def checked(table):
    """The table (string, dac) -> f0, refused unless it holds every code, and nothing else,
    with a positive finite value."""
    missing = [code for code in CODES if code not in table]
    if missing:
        raise CalibrationError(f"{len(missing)} codes missing, the first {missing[0]}")
    extra = [code for code in table if code not in CODES]
    if extra:
        raise CalibrationError(f"code {extra[0]} is not a string and DAC code")
    bad = [code for code in CODES if not (math.isfinite(table[code]) and table[code] > 0)]
    if bad:
        raise CalibrationError(f"f0 at string {bad[0][0]}, DAC {bad[0][1]} is {table[bad[0]]}")
    return table


def step_pct(low, high):
    return 100 * (high / low - 1)


def dac_steps(f0, s):
    """f0 step from each DAC code to the next at string s, in % of f0."""
    return [step_pct(f0[s, d], f0[s, d + 1]) for d in range(DACS - 1)]


def string_steps(f0, d):
    """f0 step from each string code to the next at DAC code d, in %."""
    return [step_pct(f0[s, d], f0[s + 1, d]) for s in range(STRINGS - 1)]


def fine_span(f0, s):
    return step_pct(f0[s, 0], f0[s, DACS - 1])


def reversals(f0):
    """Steps where f0 does not rise with the code, as (code, string, dac) of the lower end."""
    found = [("dac", s, d) for s in range(STRINGS) for d in range(DACS - 1)
             if f0[s, d + 1] <= f0[s, d]]
    found += [("string", s, d) for d in range(DACS) for s in range(STRINGS - 1)
              if f0[s + 1, d] <= f0[s, d]]
    return found


def steps(f0):
    """Step sizes, fine spans, reach and reversals of a complete f0 table."""
    checked(f0)
    lsb = {s: dac_steps(f0, s) for s in range(STRINGS)}
    return {"lsb": {s: (min(v), max(v), statistics.mean(v)) for s, v in lsb.items()},
            "span": {s: fine_span(f0, s) for s in range(STRINGS)},
            "string": {d: string_steps(f0, d) for d in STEP_DACS},
            "reach": (min(f0.values()) / F_TONE, max(f0.values()) / F_TONE),
            "reversals": reversals(f0)}


# MODEL SECTION

def altered(params):
    """altermod lines that give the model OTAs the parameters. gf1's model takes ota_lo's
    parameters but its own Gm.

    Each parameter gets its own line, because ngspice applies only the first of several
    parameters on one altermod line of an OSDI model and ignores the rest without a word."""
    lines = []
    for ota in ("hi", "lo", "gf1"):
        for name in OTA_PARAMETERS:
            key = f"{name}_{ota}" if ota != "gf1" else ("gm_gf1" if name == "gm" else f"{name}_lo")
            value = params[key]
            if not math.isfinite(value):
                raise CalibrationError(f"model parameter {key} = {value} is not finite")
            lines.append(f"altermod ota_{ota}_va {name}={value:.12g}")
    return lines


def sweep_codes(header, netlist, folder, params):
    """f0_hz and peak_gain_db of the model section at every code, from one ngspice run that
    alters the models and sweeps once per code into model_{s}_{d}.txt."""
    lines = []
    for (s, d), values in params.items():
        lines += altered(values) + list(SWEEP) + [f"wrdata model_{s}_{d}.txt gain"]
    deck = spice.compose(ROOT / "benches" / "calibration.sp", header, netlist, ROOT,
                         params[CODES[0]])
    if deck.count(MARKER) != 1:
        raise spice.SpiceError(f"calibration deck: no single {MARKER.strip()!r} line")
    folder = Path(folder)
    for s, d in params:
        (folder / f"model_{s}_{d}.txt").unlink(missing_ok=True)
    spice.run(deck.replace(MARKER, "\n".join(lines) + "\n"), folder, "calibration")
    return {(s, d): peak_of(folder / f"model_{s}_{d}.txt") for s, d in params}


def agreement_pct(looped, direct):
    """f0 of the altermod loop against a run of the model bench's deck, in %."""
    return step_pct(direct["f0_hz"], looped["f0_hz"])


# OUTPUT

def print_tables(f0, gain, found):
    print(f"{'string':>6} {'lsb_min%':>9} {'lsb_max%':>9} {'lsb_mean%':>9} {'span%':>7} "
          + " ".join(f"{'step@' + str(d) + '%':>9}" for d in STEP_DACS))
    for s in range(STRINGS):
        low, high, mean = found["lsb"][s]
        coarse = " ".join(f"{found['string'][d][s]:>9.2f}" if s < STRINGS - 1 else f"{'':>9}"
                          for d in STEP_DACS)
        print(f"{s:>6} {low:>9.3f} {high:>9.3f} {mean:>9.3f} {found['span'][s]:>7.2f} {coarse}")
    print()
    print("f0 / 52 kHz (DAC rows, string columns)")
    print(f"{'dac':>4} " + " ".join(f"{s:>6}" for s in range(STRINGS)))
    for d in range(DACS):
        print(f"{d:>4} " + " ".join(f"{f0[s, d] / F_TONE:>6.3f}" for s in range(STRINGS)))
    print()
    print("peak gain in dB (DAC rows, string columns)")
    print(f"{'dac':>4} " + " ".join(f"{s:>6}" for s in range(STRINGS)))
    for d in range(DACS):
        print(f"{d:>4} " + " ".join(f"{gain[s, d]:>6.2f}" for s in range(STRINGS)))
    for code, s, d in found["reversals"]:
        print(f"f0 does not rise with the {code} code from string {s}, DAC {d}")


def write_table(folder, sections, blocks):
    with open(Path(folder) / TABLE, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(("string_code", "dac_code", "f0_hz", "peak_gain_db", "gm_hi_uav",
                         "gm_lo_nav"))
        for s, d in CODES:
            writer.writerow((s, d, f"{sections[s, d]['f0_hz']:.10g}",
                             f"{sections[s, d]['peak_gain_db']:.10g}",
                             f"{blocks[s, d]['gm_hi_uav']:.10g}",
                             f"{blocks[s, d]['gm_lo_nav']:.10g}"))


def main(argv=None):
    try:
        args = parser("meisa.calibration", "f0 and peak gain of the model section at every "
                      "code, with the trim steps.").parse_args(argv)
        header, netlist, folder = paths(args)
        buffer = blocks.buffer_figures(header, netlist, folder)
        core = model.wiring(netlist)
        blocks = {code: blocks.ota_figures(header, netlist, folder / "ota", *code,
                                          name=f"ota_{code[0]}_{code[1]}") for code in CODES}
        params = {code: model.parameters(blocks[code], buffer, core) for code in CODES}
        sections = sweep_codes(header, netlist, folder, params)
        agreement = [agreement_pct(sections[code],
                                   model.run_model(header, netlist, folder, params[code]))
                     for code in CHECKED]
        f0 = {code: sections[code]["f0_hz"] for code in CODES}
        gain = {code: sections[code]["peak_gain_db"] for code in CODES}
        found = steps(f0)
        write_table(folder, sections, blocks)
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    print_tables(f0, gain, found)
    lsb = found["lsb"].values()
    coarse = [step for d in STEP_DACS for step in found["string"][d]]
    report("reach_low", found["reach"][0])
    report("reach_high", found["reach"][1])
    report("lsb_min_pct", min(low for low, _, _ in lsb))
    report("lsb_max_pct", max(high for _, high, _ in lsb))
    report("lsb_mean_pct", statistics.mean(mean for _, _, mean in lsb))
    report("fine_span_min_pct", min(found["span"].values()))
    report("fine_span_max_pct", max(found["span"].values()))
    report("string_step_min_pct", min(coarse))
    report("string_step_max_pct", max(coarse))
    report("reversals", len(found["reversals"]))
    report("monotonic", int(not found["reversals"]))
    report("f0_ratio_4_14", f0[4, 14] / F_TONE)
    report("peak_gain_min_db", min(gain.values()))
    report("peak_gain_max_db", max(gain.values()))
    report("loop_agreement_pct", max(agreement, key=abs))
    if max(abs(value) for value in agreement) > AGREEMENT_PCT:
        print(f"calibration: the altermod loop differs from the model bench's deck by "
              f"{max(agreement, key=abs):.3g}% in f0", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
