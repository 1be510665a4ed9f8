import sys

from meisa import measure, spice
from meisa.trim import (F_TONE, ROOT, TrimError, bits, fresh_output, measure_sweep, parser,
                        paths, report, trim)

PERIODS = 20
TESTER_TONE = 0.02  # peak differential trim tone, where OTA compression is under 0.1% of Gm


def vectors(path, count):
    """Scale and exactly `count` vectors of a wrdata file."""
    scale, values = spice.read_columns(path)
    if len(values) != count:
        raise spice.SpiceError(f"{path}: {len(values)} vectors, {count} expected")
    return scale, values


def tone(folder, figures):
    t, (vin, vout) = vectors(folder / "tone.txt", 2)
    return {"gain_db": measure.gain_db(t, vin, vout, F_TONE, PERIODS),
            "thd_dbc": measure.thd_dbc(t, vout, F_TONE, PERIODS, 5)}


def toneprobe(folder, figures):
    t, (vin, vout) = vectors(folder / "tone.txt", 2)
    phase = measure.fundamental(t, vout, F_TONE, PERIODS)[1] - measure.fundamental(
        t, vin, F_TONE, PERIODS)[1]
    return {"tone_phase_deg": (phase + 180) % 360 - 180}


def noise(folder, figures):
    return {"output_uvrms": figures["output_uvrms"]}


def reference(folder, figures):
    freq, (mag, ref) = vectors(folder / "reference.txt", 2)
    return {"deviation_db": measure.deviation_db(freq, mag, ref, 40e3, 65e3)}


# name -> (deck, figures it must echo, file it writes, what to take from them, parameters,
# section fixture)
BENCHES = {
    "tone": ("tone", (), "tone.txt", tone, {"tone_peak": 0.1}, "section"),
    "toneprobe": ("tone", (), "tone.txt", toneprobe, {"tone_peak": TESTER_TONE}, "section"),
    "noise": ("noise", ("output_uvrms",), None, noise, {}, "section"),
    "reference": ("reference", (), "reference.txt", reference, {}, "section"),
    "cascade": ("reference", (), "reference.txt", reference, {}, "cascade"),
}


def run_bench(name, header, netlist, folder):
    """Trim, run the bench at the codes, return its figures with the codes."""
    template, expect, written, take, params, fixture = BENCHES[name]
    codes = trim(header, netlist, folder, fixture)
    deck = spice.compose(ROOT / "benches" / f"{template}.sp", header, netlist, ROOT,
                         {**bits(codes["string"], codes["dac"]), **params}, fixture)
    if written:
        fresh_output(folder, written)
    figures = spice.run(deck, folder, name, expect=expect)
    found = {"string_code": codes["string"], "dac_code": codes["dac"]}
    if name == "toneprobe":
        found["ac_phase_deg"] = codes["phase_deg"]
    if name == "cascade":
        swept = measure_sweep(header, netlist, folder, codes["string"], codes["dac"], fixture)
        found["f0_error_pct"] = 100 * (swept["f0_hz"] / F_TONE - 1)
    return {**found, **take(folder, figures)}


def main(argv=None):
    command = parser("meisa.bench", "Run a bench at the trimmed codes.")
    command.add_argument("name", choices=sorted(BENCHES))
    args = command.parse_args(argv)
    try:
        figures = run_bench(args.name, *paths(args))
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"bench {args.name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        report(key, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
