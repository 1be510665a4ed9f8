import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter
import numpy as np

from meisa import spice


def main(source, target):
    freq, (gain, ideal) = spice.read_columns(source)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freq / 1e3, 20 * np.log10(gain), label="section, transistors")
    axes.semilogx(freq / 1e3, 20 * np.log10(ideal), "--", label="ideal-Gm section")
    axes.axvspan(40, 65, color="0.92", zorder=0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain outp/outn to inp/inn (dB)")
    axes.set_title("Trimmed response at tt, reference bench, extracted core")
    axes.set_xticks([40, 45, 50, 55, 60, 65])
    axes.set_xticklabels(["40", "45", "50", "55", "60", "65"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
