import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meisa import blocks, spice, trim
from meisa.codes import DACS, GAIN_MID, STRINGS, held, mode
from meisa.trim import (F_TONE, ROOT, SECTION, TrimError, fresh_output, parser, paths, peak_of,
                        report)

TEMPERATURES = (-40, 0, 27, 60, 85)  # C, at 1.8 V
SUPPLIES = (1.62, 1.98)  # V, at 27 C
CROSSINGS = tuple((temp, vdd) for temp in (-40, 85) for vdd in SUPPLIES)
REFERENCE = (27, 1.8)
LOW_SUPPLY = (27, 1.62)
OPERATING = ("supply_v", "output_cm_v", "string_gate_v", "string_overdrive_v", "idd_ua",
             "reference_ua", "replica_vg_ua", "replica_vs_ua")
SUPPLY_TOLERANCE = 1e-3  # V
ANALYSIS = re.compile(rf"Doing analysis at TEMP = ({spice.NUMBER})", re.IGNORECASE)
CODES = re.compile(r"(\d+):(\d+)")
# an expression in braces or quotes that names the vdd parameter
NAMES_VDD = re.compile(r"[{'][^}']*\bvdd\b[^}']*[}']")
FOLLOWS_VDD = re.compile(r"(?:dc\s+)?\{\s*vdd\s*(?:\*\s*(\w+)\s*)?\}")
INCLUDE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


class DriftError(RuntimeError):
    pass


# POINTS AND CODES

def conditions(supply_only=False):
    """(temperature, supply) of every point: the temperatures at 1.8 V, the supplies at 27 C,
    then the crossings."""
    if supply_only:
        return [REFERENCE, LOW_SUPPLY]
    return ([(temp, 1.8) for temp in TEMPERATURES] + [(27, vdd) for vdd in SUPPLIES]
            + list(CROSSINGS))


def label(temp, vdd):
    """Figure suffix of a point: m40c at 1.8 V, 1v62 at 27 C, m40c_1v62 for a crossing."""
    degrees = f"{'m' if temp < 0 else ''}{abs(temp):g}c"
    volts = f"{vdd:.2f}".replace(".", "v")
    if vdd == 1.8:
        return degrees
    if temp == 27:
        return volts
    return f"{degrees}_{volts}"


def parse_codes(text):
    """Sets of codes of --codes, such as 7:7,2:31 for string 7, DAC 7 and string 2, DAC 31,
    each at gain code 16."""
    found = []
    for item in text.split(","):
        match = CODES.fullmatch(item.strip())
        if not match:
            raise DriftError(f"--codes {text!r}: {item.strip()!r} is not string:dac")
        s, d = int(match.group(1)), int(match.group(2))
        if not (0 <= s < STRINGS and 0 <= d < DACS):
            raise DriftError(f"--codes {text!r}: string {s}, DAC {d} is out of range "
                             f"(string 0 to {STRINGS - 1}, DAC 0 to {DACS - 1})")
        codes = {"string": s, "dac": d, "gain": GAIN_MID}
        if codes in found:
            raise DriftError(f"--codes {text!r}: {item.strip()} is given twice")
        found.append(codes)
    return found


def code_name(codes):
    return f"{codes['string']}_{codes['dac']}"


# TEMPERATURE AND SUPPLY

def overridden(header, folder, temp, vdd):
    """Copy of the corner's header in folder with a later .temp and .param vdd.

    ngspice keeps the last .temp and the last .param of a name, so these win over the
    header's own lines. `.options temp=` does not: the header's .temp overrides it."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(Path(header).read_text().rstrip("\n")
                    + f"\n* DRIFT CONDITION\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def deck_lines(text, header, seen=None):
    """Logical lines of deck text and of every file it includes, less the header, whose own
    includes are the kit's."""
    seen = set() if seen is None else seen
    lines = spice.logical_lines(text)
    for raw in text.splitlines():
        match = INCLUDE.fullmatch(raw.strip())
        if match:
            path = Path(match.group(1).replace("$ROOT", str(ROOT))).resolve()
            if path != Path(header).resolve() and path not in seen:
                seen.add(path)
                lines += deck_lines(path.read_text(), header, seen)
    return lines


def followers(lines, params):
    """Every voltage source whose value follows the vdd parameter, with its volts per volt
    of vdd: 1 for {vdd}, the parameter's value for {vdd*name}. Any other use of vdd in an
    expression is an error, because it would not follow a supply set between points."""
    found = {}
    for line in lines:
        if not NAMES_VDD.search(line):
            continue
        words = line.split()
        match = FOLLOWS_VDD.fullmatch(" ".join(words[3:]))
        if not words[0].startswith("v") or not match:
            raise DriftError(f"cannot set the supply between points: {line.strip()!r}")
        factor = match.group(1)
        if factor and factor not in params:
            raise DriftError(f"{words[0]} follows vdd times {factor}, which is no parameter "
                             "of the deck")
        found[words[0]] = params[factor] if factor else 1
    if not found:
        raise DriftError("no source follows the vdd parameter")
    return found


def settings(temp, vdd, sources):
    """Commands that set the temperature and every source that follows the supply."""
    return ([f"option temp={temp:g}"]
            + [f"alter {name} dc = {vdd * factor:.12g}" for name, factor in sources.items()])


def readback(sources):
    return [f"print @{name}[dc]" for name in sources]


def analysed_at(text):
    """Temperatures of every analysis that ngspice output reports."""
    return [float(match) for match in ANALYSIS.findall(text)]


def check_temperature(text, temp, where):
    """Every analysis in the output ran at temp; output without one is an error too."""
    temps = analysed_at(text)
    if not temps:
        raise DriftError(f"{where}: no analysis temperature in the output")
    wrong = [found for found in temps if abs(found - temp) > 1e-6]
    if wrong:
        raise DriftError(f"{where}: analysis at {wrong[0]:g} C, {temp:g} C was set")


def check_supply(figures, sources, vdd, where):
    """v(vdd) at the operating point and every source that follows the supply are at the
    set values."""
    found = {"v(vdd)": figures.get("supply_v")}
    expected = {"v(vdd)": vdd}
    for name, factor in sources.items():
        found[name] = figures.get(f"@{name}[dc]")
        expected[name] = vdd * factor
    for name, value in found.items():
        if value is None:
            raise DriftError(f"{where}: {name} was not read back")
        if abs(value - expected[name]) > SUPPLY_TOLERANCE:
            raise DriftError(f"{where}: {name} at {value:g} V, {expected[name]:g} V was set")


# ONE PROCESS FOR EACH SET OF CODES

def run_points(header, netlist, folder, codes, points, params=None):
    """Figures of each point at the codes, every point in one ngspice process. Returns
    ({label: figures}, {label: error}) in the order of points."""
    folder = Path(folder)
    start = overridden(header, folder, *REFERENCE)
    values = held(codes, params)
    deck = spice.compose(ROOT / "benches" / "drift.sp", start, netlist, ROOT, values, "section",
                         SECTION)
    sources = followers(deck_lines(deck, start), values)
    deck, analysis = spice.split_control(deck)
    found, failed = {}, {}
    with spice.Interactive(deck, folder, "drift") as ngspice:
        for temp, vdd in points:
            try:
                found[label(temp, vdd)] = point(ngspice, folder, analysis, sources, temp, vdd)
            except (DriftError, spice.SpiceError, ValueError, OSError) as error:
                failed[label(temp, vdd)] = str(error)
    return found, failed


def point(ngspice, folder, analysis, sources, temp, vdd):
    """f0, its error from 52 kHz, peak gain and the operating figures at one point."""
    where = f"{temp:g} C, {vdd:g} V"
    out = fresh_output(folder, "sweep.txt")
    kept = fresh_output(folder, f"sweep_{label(temp, vdd)}.txt")
    figures = ngspice.step(["destroy all", *settings(temp, vdd, sources), *readback(sources),
                            *analysis], expect=OPERATING)
    check_temperature("\n".join(ngspice.output), temp, where)
    check_supply(figures, sources, vdd, where)
    if not out.is_file():
        raise DriftError(f"{where}: no sweep written")
    out.rename(kept)
    swept = peak_of(kept)
    return {"f0_hz": swept["f0_hz"], "f0_error_pct": 100 * (swept["f0_hz"] / F_TONE - 1),
            "peak_gain_db": swept["peak_gain_db"],
            **{name: figures[name] for name in OPERATING}}


def degeneration(header, netlist, folder, codes, temp, vdd, params=None):
    """T of ota_hi at the codes from the ota bench at temp and vdd."""
    folder = Path(folder) / label(temp, vdd)
    ota = blocks.ota_figures(overridden(header, folder, temp, vdd), netlist, folder,
                             codes["string"], codes["dac"], params=params, g=codes["gain"])
    check_temperature((folder / "ota.log").read_text(), temp, f"ota bench, {folder}")
    check_supply(ota, {}, vdd, f"ota bench, {folder}")
    return ota["degeneration_t_hi"]


def run_codes(header, netlist, folder, codes, points, params=None, ota=False):
    """run_points, then T of ota_hi at each point that ran where ota is set."""
    try:
        found, failed = run_points(header, netlist, folder, codes, points, params)
    except (DriftError, TrimError, spice.SpiceError, ValueError, OSError) as error:
        return {}, {"all points": str(error)}
    for name, figures in found.items() if ota else ():
        temp, vdd = next(condition for condition in points if label(*condition) == name)
        try:
            figures["degeneration_t_hi"] = degeneration(header, netlist, folder, codes, temp,
                                                        vdd, params)
        except (DriftError, TrimError, spice.SpiceError, ValueError, OSError) as error:
            failed[name] = f"ota bench: {error}"
    return found, failed


# FIGURES

def change_pct(f0, name, reference):
    return 100 * (f0[name] / f0[reference] - 1)


def largest_change(f0, reference):
    """Largest |f0 change| in % from the reference point over the other points of f0, a
    mapping of point label to f0."""
    if reference not in f0 or len(f0) < 2:
        raise DriftError(f"no f0 at {reference} or at no other point")
    return max(abs(change_pct(f0, name, reference)) for name in f0 if name != reference)


def supply_change(f0):
    """Signed f0 change in % at 27 C from 1.8 to 1.62 V."""
    reference, low = label(*REFERENCE), label(*LOW_SUPPLY)
    if reference not in f0 or low not in f0:
        raise DriftError(f"no f0 at {reference} or at {low}")
    return change_pct(f0, low, reference)


def worst(values):
    """The value of the largest magnitude, with its sign."""
    if not values:
        raise DriftError("no value to take the worst of")
    return max(values, key=abs)


def summary(found, supply_only):
    """f0 change at every point but the reference, the largest change unless only the supply
    points ran, and the supply figure."""
    f0 = {name: figures["f0_hz"] for name, figures in found.items()}
    reference = label(*REFERENCE)
    figures = {f"f0_change_pct_at_{name}": change_pct(f0, name, reference)
               for name in f0 if name != reference}
    if not supply_only:
        figures["f0_drift_pct"] = largest_change(f0, reference)
    figures["f0_supply_pct"] = supply_change(f0)
    return figures


def table(head, rows, form):
    """Text table, the first column a name and the others numbers in the given format."""
    cells = [head] + [[row[0], *(form.format(value) for value in row[1:])] for row in rows]
    widths = [max(len(line[i]) for line in cells) for i in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) if i == 0 else cell.rjust(width)
                               for i, (cell, width) in enumerate(zip(line, widths)))
                     for line in cells)


def print_tables(results, points, ota):
    """Summary of forced codes: f0 change at each point and the largest, then the operating
    figures at -40, 27 and 85 C."""
    names = [label(*condition) for condition in points if condition != REFERENCE]
    rows = [[code, figures["f0_drift_pct"], *(figures[f"f0_change_pct_at_{name}"]
                                              for name in names)]
            for code, (_, figures) in results.items()]
    print("\nf0 change from 27 C, 1.8 V (%)")
    print(table(["code", "largest", *names], rows, "{:+.2f}"))

    columns = [*OPERATING[2:], *(["degeneration_t_hi"] if ota else [])]
    rows = [[f"{code} {name}", *(found[name][column] for column in columns)]
            for code, (found, _) in results.items()
            for name in (label(temp, 1.8) for temp in (-40, 27, 85))]
    print("\noperating figures at 1.8 V")
    print(table(["code, point", *columns], rows, "{:.4g}"))


def report_codes(found, failed, suffix, supply_only):
    """Print the figures of each point of one set of codes, then its summary unless a point
    failed, each name ending in the suffix. A summary that cannot be made fails too."""
    for name, figures in found.items():
        for figure, value in figures.items():
            report(f"{figure}_at_{name}{suffix}", value)
    if failed:
        return {}
    try:
        figures = summary(found, supply_only)
    except DriftError as error:
        failed["summary"] = str(error)
        return {}
    for figure, value in figures.items():
        report(f"{figure}{suffix}", value)
    return figures


def main(argv=None):
    command = parser("meisa.drift", "Trim at 27 C and 1.8 V, or take the codes given, then f0 "
                                    "and peak gain at those codes over temperature and supply.")
    command.add_argument("--tracking", action="store_true", help="iref_sel high")
    command.add_argument("--codes", help="sets of codes string:dac, comma-separated, held in "
                                         "place of a trim, such as 7:7,2:31")
    command.add_argument("--jobs", type=int, default=2,
                         help="sets of codes run side by side, one ngspice process each")
    command.add_argument("--supply-only", action="store_true",
                         help="only the points 27 C at 1.8 and 1.62 V")
    command.add_argument("--ota", action="store_true",
                         help="T of ota_hi at every point, one ota bench run a point")
    args = command.parse_args(argv)
    points = conditions(args.supply_only)
    params = mode(args.tracking)
    try:
        header, netlist, folder = paths(args)
        if args.jobs < 1:
            raise DriftError(f"--jobs {args.jobs}: at least one set of codes must run")
        # The ota bench is a netlist of its own, so at a mismatch sample it would draw other
        # devices than the section's, and its T would not be the section's.
        if args.ota and os.environ.get("SIGNOFF_SEED"):
            raise DriftError("--ota cannot run at a mismatch sample")
        if args.codes:
            sets = {code_name(codes): codes for codes in parse_codes(args.codes)}
        else:
            codes = trim.trim(overridden(header, folder / "trim", *REFERENCE), netlist, folder,
                              params=params)
            check_temperature((folder / "probe.log").read_text(), REFERENCE[0], "trim")
            sets = {"": codes}
    except (DriftError, TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    if not args.codes:
        report("string_code", sets[""]["string"])
        report("dac_code", sets[""]["dac"])
        report("gain_code", sets[""]["gain"])
        print(f"untrimmed from here on: codes fixed at string {sets['']['string']}, "
              f"DAC {sets['']['dac']}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {name: pool.submit(run_codes, header, netlist,
                                  folder / (f"codes_{name}" if name else "points"), codes,
                                  points, params, args.ota)
                for name, codes in sets.items()}
    results, failures = {}, []
    for name, run in runs.items():
        found, failed = run.result()
        figures = report_codes(found, failed, f"_{name}" if name else "", args.supply_only)
        failures += [f"{name or 'trimmed codes'}, {where}: {error}"
                     for where, error in failed.items()]
        results[name] = found, figures

    if failures:
        for failure in failures:
            print(f"drift: {failure}", file=sys.stderr)
        print(f"drift: {len(failures)} points failed", file=sys.stderr)
        return 1
    if args.codes and not args.supply_only:
        report("f0_drift_pct", max(figures["f0_drift_pct"] for _, figures in results.values()))
    if args.codes:
        report("f0_supply_pct", worst([figures["f0_supply_pct"]
                                       for _, figures in results.values()]))
    if args.codes and not args.supply_only:
        print_tables(results, points, args.ota)
    return 0


if __name__ == "__main__":
    sys.exit(main())
