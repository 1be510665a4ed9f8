import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meisa import spice
from meisa.drift import TEMPERATURES, label


def main(source, target):
    figures = spice.parse_figures(Path(source).read_text())
    codes = int(figures["string_code"]), int(figures["dac_code"])
    errors = [figures[f"f0_error_pct_at_{label(temp, 1.8)}"] for temp in TEMPERATURES]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(TEMPERATURES, errors, "o-", label=f"string {codes[0]}, DAC {codes[1]}, 1.8 V")
    axes.axhspan(-1, 1, color="0.92", zorder=0, label="trim limit, 1%")
    for temp, error in zip(TEMPERATURES, errors):
        axes.annotate(f"{error:+.1f}%", (temp, error), textcoords="offset points",
                      xytext=(6, 6))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 error from 52 kHz (%)")
    axes.set_title("f0 at the codes of the tt trim, drift bench, tt, extracted core",
                   fontsize=10)
    axes.set_xticks(TEMPERATURES)
    axes.set_ylim(min(errors) - 3, max(errors) + 4)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
