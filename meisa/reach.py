import sys

from meisa import spice
from meisa.trim import F_TONE, TrimError, measure_sweep, parser, paths, report

DAC_CODES = (0, 14, 31)


def main(argv=None):
    try:
        args = parser("meisa.reach", "Record the trim range.").parse_args(argv)
        header, netlist, folder = paths(args)
        table = [(s, d, measure_sweep(header, netlist, folder, s, d)["f0_hz"])
                 for s in range(8) for d in DAC_CODES]
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1
    print(f"{'string':>6} {'dac':>4} {'f0_hz':>12} {'f0/52e3':>8}")
    for s, d, f0 in table:
        print(f"{s:>6} {d:>4} {f0:>12.1f} {f0 / F_TONE:>8.4f}")
    report("reach_low", min(f0 for _, _, f0 in table) / F_TONE)
    report("reach_high", max(f0 for _, _, f0 in table) / F_TONE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
