import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter
import numpy as np

from meisa import spice


def main(target, *runs):
    """runs: corner=path of reference.txt from the reference bench; the first corner's ideal-Gm
    section is drawn too."""
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for number, run in enumerate(runs):
        corner, path = run.split("=", 1)
        freq, (gain, ideal) = spice.read_columns(path)
        if number == 0:
            axes.semilogx(freq / 1e3, 20 * np.log10(ideal), "k--", linewidth=1,
                          label="ideal-Gm section")
        axes.semilogx(freq / 1e3, 20 * np.log10(gain), linewidth=1, label=corner)
    axes.axvspan(40, 65, color="0.92", zorder=0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain outp/outn to inp/inn (dB)")
    axes.set_title("Trimmed response, reference bench, extracted core")
    axes.set_xticks([40, 45, 50, 55, 60, 65])
    axes.set_xticklabels(["40", "45", "50", "55", "60", "65"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(-14, 1)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_xlim(38, 68)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
