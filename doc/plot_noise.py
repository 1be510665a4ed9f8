import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

from meisa import spice


def main(target, *runs):
    """runs: corner=path of noise_density.txt from the noise bench."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in runs:
        corner, path = run.split("=", 1)
        freq, (density,) = spice.read_columns(path)
        axes.loglog(freq / 1e3, density * 1e9, label=corner)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output noise, outp - outn (nV/rtHz)")
    axes.set_title("Output noise density after trim, noise bench, extracted core")
    axes.set_xticks([10, 20, 50, 100, 200])
    axes.set_xticklabels(["10", "20", "50", "100", "200"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
