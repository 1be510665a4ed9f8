import math
import statistics
import sys
from pathlib import Path

from meisa import spice
from meisa.trim import F_TONE, TrimError, measure_sweep, parser, paths, report

NOMINAL = (4, 14)  # string and DAC code before trim
FIGURES = ("f0_ratio", "peak_gain_db")
LOG = "command.log"


def figures_of(folder):
    """f0_ratio and peak_gain_db that the bench printed in each run folder below folder, by
    the run folder's name (a corner, or a corner and sample such as ss_cold_sample_7)."""
    runs = {}
    for log in sorted(Path(folder).glob(f"*/{LOG}")):
        printed = spice.parse_figures(log.read_text())
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise TrimError(f"{log}: no {missing[0]} printed")
        bad = [name for name in FIGURES if not math.isfinite(printed[name])]
        if bad:
            raise TrimError(f"{log}: {bad[0]} = {printed[bad[0]]}")
        runs[log.parent.name] = {name: printed[name] for name in FIGURES}
    if not runs:
        raise TrimError(f"{folder}: no run folder with a {LOG}")
    return runs


def spread(values):
    """min, mean, max and sigma (sample standard deviation) of two or more values."""
    values = list(values)
    if len(values) < 2:
        raise TrimError(f"{len(values)} values, a spread needs at least 2")
    return {"min": min(values), "mean": statistics.mean(values), "max": max(values),
            "sigma": statistics.stdev(values)}


def summarize(corners, samples, count):
    """Print the figures of every corner run and the spread of exactly count samples."""
    print(f"{'corner':<16} {'f0 / 52 kHz':>11} {'peak gain dB':>12}")
    for name, figures in figures_of(corners).items():
        print(f"{name:<16} {figures['f0_ratio']:>11.4f} {figures['peak_gain_db']:>12.3f}")
    runs = figures_of(samples)
    if len(runs) != count:
        raise TrimError(f"{samples}: {len(runs)} sample runs, {count} expected")
    print(f"\n{len(runs)} samples")
    print(f"{'figure':<16} {'min':>8} {'mean':>8} {'max':>8} {'sigma':>8}")
    for name in FIGURES:
        found = spread(figures[name] for figures in runs.values())
        print(f"{name:<16} " + " ".join(f"{found[key]:>8.4f}"
                                         for key in ("min", "mean", "max", "sigma")))


def main(argv=None):
    command = parser("meisa.untrimmed", "f0 and peak gain at the nominal codes.")
    command.add_argument("--summary", nargs=2, metavar=("CORNERS", "SAMPLES"),
                         help="print the corner runs and the spread of the sample runs below "
                              "these two folders")
    command.add_argument("--count", type=int, default=40, help="sample runs expected")
    args = command.parse_args(argv)
    try:
        if args.summary:
            summarize(*args.summary, args.count)
            return 0
        header, netlist, folder = paths(args)
        swept = measure_sweep(header, netlist, folder, *NOMINAL)
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"untrimmed: {error}", file=sys.stderr)
        return 1
    report("string_code", NOMINAL[0])
    report("dac_code", NOMINAL[1])
    report("f0_hz", swept["f0_hz"])
    report("f0_ratio", swept["f0_hz"] / F_TONE)
    report("peak_gain_db", swept["peak_gain_db"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
