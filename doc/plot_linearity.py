import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

from meisa import spice
from meisa.linearity import AMPLITUDES_MV


def curves(source):
    """Corner name, codes, amplitudes, gains, THD and compression point of one linearity
    run."""
    figures = spice.parse_figures(Path(source).read_text())
    amplitudes = [a for a in AMPLITUDES_MV if f"gain_db_{a}mv" in figures]
    if not amplitudes:
        raise SystemExit(f"{source}: no gain figures")
    codes = int(figures["string_code"]), int(figures["dac_code"])
    return (Path(source).parent.name, codes, amplitudes,
            [figures[f"gain_db_{a}mv"] for a in amplitudes],
            [figures[f"thd_dbc_{a}mv"] for a in amplitudes],
            figures.get("compression_in_mv"))


def main(sources, target):
    figure, (gain_axes, thd_axes) = plt.subplots(2, 1, figsize=(6, 5.6), dpi=100, sharex=True)
    for source, style in zip(sources, ("o-", "s--")):
        corner, codes, amplitudes, gains, thd, point = curves(source)
        compressed = "no 1 dB point" if point is None else f"1 dB at {point:.0f} mV"
        line, = gain_axes.semilogx(amplitudes, gains, style,
                                   label=f"{corner}, codes {codes}, {compressed}")
        thd_axes.semilogx(amplitudes, thd, style, color=line.get_color(), label=corner)
        if point is not None:
            gain_axes.axvline(point, color=line.get_color(), linestyle=":", linewidth=1)
    gain_axes.set_ylabel("gain at 52 kHz (dB)")
    gain_axes.set_title("Trimmed section against the tone amplitude,\n"
                        "linearity bench, extracted core", fontsize=10)
    thd_axes.axhline(-35, color="0.5", linewidth=1)
    thd_axes.annotate("THD limit, \u221235 dBc", (22, -35), textcoords="offset points",
                      xytext=(0, -12), color="0.4")
    thd_axes.set_ylabel("THD (dBc)")
    thd_axes.set_xlabel("input, peak differential (mV)")
    ticks = [20, 50, 100, 200, 500, 1000]
    thd_axes.set_xticks(ticks)
    thd_axes.set_xticklabels([str(tick) for tick in ticks])
    thd_axes.xaxis.set_minor_formatter(NullFormatter())
    gain_axes.legend(loc="lower left")
    thd_axes.legend(loc="lower right")
    for axes in (gain_axes, thd_axes):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1:-1], sys.argv[-1])
