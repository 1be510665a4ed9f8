import sys

from meisa import measure, spice
from meisa.trim import (F_TONE, ROOT, TrimError, bits, fresh_output, parser, paths,
                        report, trim)

PERIODS = 20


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


def noise(folder, figures):
    return {"output_uvrms": figures["output_uvrms"]}


def reference(folder, figures):
    freq, (mag, ref) = vectors(folder / "reference.txt", 2)
    return {"deviation_db": measure.deviation_db(freq, mag, ref, 40e3, 65e3)}


# name -> (figures the deck must echo, file it writes, what to take from them)
BENCHES = {
    "tone": ((), "tone.txt", tone),
    "noise": (("output_uvrms",), None, noise),
    "reference": ((), "reference.txt", reference),
}


def run_bench(name, header, netlist, folder):
    """Trim, run the bench at the codes, return its figures with the codes."""
    expect, written, take = BENCHES[name]
    codes = trim(header, netlist, folder)
    deck = spice.compose(ROOT / "benches" / f"{name}.sp", header, netlist, ROOT,
                         bits(codes["string"], codes["dac"]))
    if written:
        fresh_output(folder, written)
    figures = spice.run(deck, folder, name, expect=expect)
    return {"string_code": codes["string"], "dac_code": codes["dac"],
            **take(folder, figures)}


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
