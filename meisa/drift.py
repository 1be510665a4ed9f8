import re
import sys
from pathlib import Path

from meisa import spice, trim
from meisa.codes import held, mode
from meisa.trim import (F_TONE, SECTION, TrimError, measure_sweep, parser,
                        paths, report)

TEMPERATURES = (-40, 0, 27, 60, 85)  # C, at 1.8 V
SUPPLIES = (1.62, 1.98)  # V, at 27 C
ANALYSIS = re.compile(rf"Doing analysis at TEMP = ({spice.NUMBER})", re.IGNORECASE)


class DriftError(RuntimeError):
    pass


def conditions():
    """(temperature, supply) of every point: the temperatures at 1.8 V, then the supplies."""
    return [(temp, 1.8) for temp in TEMPERATURES] + [(27, vdd) for vdd in SUPPLIES]


def label(temp, vdd):
    """Figure suffix of a point: m40c for -40 C at 1.8 V, 1v62 for 1.62 V at 27 C."""
    if vdd == 1.8:
        return f"{'m' if temp < 0 else ''}{abs(temp)}c"
    return f"{vdd:.2f}".replace(".", "v")


def overridden(header, folder, temp, vdd):
    """Copy of the corner's header in folder with a later .temp and .param vdd.

    ngspice keeps the last .temp and the last .param of a name, so these win over the
    header's own lines. `.options temp=` does not: the header's .temp overrides it."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(Path(header).read_text().rstrip("\n")
                    + f"\n* DRIFT CONDITION\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def analysed_at(log):
    """Temperatures of every analysis that an ngspice log reports."""
    return [float(match) for match in ANALYSIS.findall(log)]


def check_temperature(log_path, temp):
    """Every analysis in the log ran at temp; a log without one is an error too."""
    temps = analysed_at(Path(log_path).read_text())
    if not temps:
        raise DriftError(f"{log_path}: no analysis temperature in the log")
    wrong = [found for found in temps if abs(found - temp) > 1e-6]
    if wrong:
        raise DriftError(f"{log_path}: analysis at {wrong[0]:g} C, {temp:g} C was set")


def point(header, netlist, folder, codes, temp, vdd, params=None):
    """Untrimmed f0, peak gain and operating point at the codes, at temp and vdd."""
    folder = Path(folder) / label(temp, vdd)
    header = overridden(header, folder, temp, vdd)
    s, d = codes["string"], codes["dac"]
    deck = spice.compose(trim.ROOT / "benches" / "drift_point.sp", header, netlist, trim.ROOT,
                         held(codes, params), "section", SECTION)
    names = ("supply_v", "output_cm_v", "string_gate_v", "idd_ua")
    printed = spice.run(deck, folder, "drift_point", expect=names)
    operating = {name: printed[name] for name in names}
    check_temperature(folder / "drift_point.log", temp)
    if abs(operating["supply_v"] - vdd) > 1e-3:
        raise DriftError(f"{folder}: supply at {operating['supply_v']:g} V, {vdd:g} V was set")
    swept = measure_sweep(header, netlist, folder, s, d, params=params, g=codes["gain"])
    check_temperature(folder / f"sweep_{s}_{d}_{codes['gain']}.log", temp)
    return {"f0_hz": swept["f0_hz"], "f0_error_pct": 100 * (swept["f0_hz"] / F_TONE - 1),
            "peak_gain_db": swept["peak_gain_db"], **operating}


def largest_change(f0, reference):
    """Largest |f0 change| in % from the reference point over the other points of f0, a
    mapping of point label to f0."""
    if reference not in f0 or len(f0) < 2:
        raise DriftError(f"no f0 at {reference} or at no other point")
    return max(abs(100 * (value / f0[reference] - 1)) for name, value in f0.items()
               if name != reference)


def main(argv=None):
    command = parser("meisa.drift", "Trim at 27 C and 1.8 V, then f0 and peak gain at those "
                                    "codes over temperature and supply.")
    command.add_argument("--tracking", action="store_true", help="iref_sel high")
    try:
        args = command.parse_args(argv)
        header, netlist, folder = paths(args)
        params = mode(args.tracking)
        codes = trim.trim(overridden(header, folder / "trim", 27, 1.8), netlist, folder,
                          params=params)
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    report("string_code", codes["string"])
    report("dac_code", codes["dac"])
    report("gain_code", codes["gain"])
    print(f"untrimmed from here on: codes fixed at string {codes['string']}, "
          f"DAC {codes['dac']}")

    failed, f0 = [], {}
    for temp, vdd in conditions():
        try:
            figures = point(header, netlist, folder, codes, temp, vdd, params)
        except (DriftError, TrimError, spice.SpiceError, ValueError, OSError) as error:
            failed.append(label(temp, vdd))
            print(f"drift: {temp:g} C, {vdd:g} V: {error}", file=sys.stderr)
            continue
        f0[label(temp, vdd)] = figures["f0_hz"]
        for name, value in figures.items():
            report(f"{name}_at_{label(temp, vdd)}", value)
    if failed:
        print(f"drift: {len(failed)} points failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    reference = label(27, 1.8)
    try:
        drift = largest_change(f0, reference)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for name, value in f0.items():
        if name != reference:
            report(f"f0_change_pct_at_{name}", 100 * (value / f0[reference] - 1))
    report("f0_drift_pct", drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
