import sys
from pathlib import Path

from meisa import measure, spice
from meisa.codes import bits, held, mode
from meisa.trim import (F_TONE, ROOT, SECTION, TrimError, fresh_output, parser, paths, report,
                        swept, trim, trimmed_figures)

PERIODS = 10  # the last 10 periods of the tone deck, from 0.635 ms after power-up
TESTER_TONE = 0.02  # peak differential trim tone, where OTA compression is under 0.1% of Gm
WAKE_PERIODS = 4  # read before pd rises and again at the end of the wake-up tone deck
Q = 10
NEXT = "next_"  # code sources and figures of the next section in the cascade fixture
NEXT_START = (4, 14)  # the next section's codes while the one before it trims


def vectors(path, count):
    """Scale and exactly `count` vectors of a wrdata file."""
    scale, values = spice.read_columns(path)
    if len(values) != count:
        raise spice.SpiceError(f"{path}: {len(values)} vectors, {count} expected")
    return scale, values


def tone(folder, figures, codes, sweep):
    t, (vin, vout) = vectors(folder / "tone.txt", 2)
    return {"gain_db": measure.gain_db(t, vin, vout, F_TONE, PERIODS),
            "thd_dbc": measure.thd_dbc(t, vout, F_TONE, PERIODS, 5)}


def toneprobe(folder, figures, codes, sweep):
    t, (vin, vout) = vectors(folder / "tone.txt", 2)
    return {"ac_phase_deg": codes["phase_deg"],
            "tone_phase_deg": measure.phase_deg(t, vin, vout, F_TONE, PERIODS, t[-1])}


def noise(folder, figures, codes, sweep):
    return {"output_uvrms": figures["output_uvrms"]}


def reference(folder, figures, codes, sweep):
    freq, (mag, ref) = vectors(folder / "reference.txt", 2)
    return {"deviation_db": measure.deviation_db(freq, mag, ref, 40e3, 65e3)}


def wakeup_tone(folder, figures, codes, sweep):
    t, (vin, vout) = vectors(folder / "wakeup_tone.txt", 2)
    if figures["pd_switched"] != 1:
        raise ValueError("pd did not rise and fall as the deck's timeline says")
    if figures["before_end_s"] > figures["pd_rise_s"]:
        raise ValueError("the window before power-down ends after pd rises")
    if figures["after_end_s"] - WAKE_PERIODS / F_TONE <= figures["pd_fall_s"]:
        raise ValueError("the window after wake-up starts before pd falls")
    before, after = (measure.f0_from_phase(
        measure.phase_deg(t, vin, vout, F_TONE, WAKE_PERIODS, figures[end]), Q)
        for end in ("before_end_s", "after_end_s"))
    return {"f0_before_hz": before, "f0_after_hz": after,
            "f0_change_pct": 100 * (after / before - 1)}


# name -> (deck, figures it must echo, file it writes, what to take from them, parameters,
# section fixture)
BENCHES = {
    "tone": ("tone", (), "tone.txt", tone, {"tone_peak": 0.1}, "section"),
    "toneprobe": ("tone", (), "tone.txt", toneprobe, {"tone_peak": TESTER_TONE}, "section"),
    "noise": ("noise", ("output_uvrms",), None, noise, {}, "section"),
    "reference": ("reference", (), "reference.txt", reference, {}, "section"),
    "wakeup_tone": ("wakeup_tone", ("pd_switched", "before_end_s", "pd_rise_s", "pd_fall_s",
                                    "after_end_s"),
                    "wakeup_tone.txt", wakeup_tone, {"tone_peak": TESTER_TONE}, "section"),
}


def run_bench(name, header, netlist, folder, tracking=False):
    """Trim, run the bench at the codes, return its figures with the codes."""
    template, expect, written, take, params, fixture = BENCHES[name]
    codes = trim(header, netlist, folder, fixture, mode(tracking))
    deck = spice.compose(ROOT / "benches" / f"{template}.sp", header, netlist, ROOT,
                         held(codes, {**params, **mode(tracking)}), fixture, SECTION)
    if written:
        fresh_output(folder, written)
    figures = spice.run(deck, folder, name, expect=expect)

    def sweep():
        return swept(folder, codes["string"], codes["dac"], codes["gain"])

    return {"string_code": codes["string"], "dac_code": codes["dac"],
            "gain_code": codes["gain"], **take(folder, figures, codes, sweep)}


def trimmed(codes, folder):
    """The trim bench's figures of a section at its kept codes."""
    figures = trimmed_figures(codes, swept(folder, codes["string"], codes["dac"], codes["gain"]))
    del figures["mismatch_pass"]
    return figures


def run_cascade(header, netlist, folder, tracking=False):
    """Trim the section from its pins with the next section on v1p/v1n, then trim the next
    section through it, the section held at its codes, and compare the section with the
    ideal one at both sets of codes. One ngspice process a trim, and one for the reference."""
    started = spice.started
    folder = Path(folder)
    first = trim(header, netlist, folder, "cascade",
                 {**mode(tracking), **bits(*NEXT_START, prefix=NEXT)})
    kept = bits(first["string"], first["dac"], first["gain"])
    try:
        second = trim(header, netlist, folder / "next", params={**mode(tracking), **kept},
                      deck="probe_next", prefix=NEXT)
    except TrimError as error:
        raise TrimError(f"next section: {error}") from None

    # both sections at their codes
    both = {**mode(tracking), **bits(second["string"], second["dac"], second["gain"], NEXT)}
    deck = spice.compose(ROOT / "benches" / "reference.sp", header, netlist, ROOT,
                         held(first, both), "cascade", SECTION)
    fresh_output(folder, "reference.txt")
    spice.run(deck, folder, "cascade")

    figures = {**trimmed(first, folder), **reference(folder, {}, first, None)}
    for name, value in trimmed(second, folder / "next").items():
        figures[f"{NEXT}{name}"] = value
    return {**figures, "ngspice_runs": spice.started - started}


def main(argv=None):
    command = parser("meisa.bench", "Run a bench at the trimmed codes.")
    command.add_argument("name", choices=sorted([*BENCHES, "cascade"]))
    command.add_argument("--tracking", action="store_true", help="iref_sel high")
    args = command.parse_args(argv)
    try:
        if args.name == "cascade":
            figures = run_cascade(*paths(args), args.tracking)
        else:
            figures = run_bench(args.name, *paths(args), args.tracking)
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"bench {args.name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        report(key, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
