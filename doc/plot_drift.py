import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meisa import spice
from meisa.drift import TEMPERATURES, label


def errors(source):
    """Codes and f0 error from 52 kHz at each temperature of a drift bench log."""
    figures = spice.parse_figures(Path(source).read_text())
    codes = int(figures["string_code"]), int(figures["dac_code"])
    return codes, [figures[f"f0_error_pct_at_{label(temp, 1.8)}"] for temp in TEMPERATURES]


def main(pin_log, tracking_log, target):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for source, mode, style, offset in ((pin_log, "iref pin", "o-", 6),
                                        (tracking_log, "tracking reference", "s-", -14)):
        codes, values = errors(source)
        axes.plot(TEMPERATURES, values, style,
                  label=f"{mode}, string {codes[0]}, DAC {codes[1]}")
        for temp, value in zip(TEMPERATURES, values):
            axes.annotate(f"{value:+.1f}%", (temp, value), textcoords="offset points",
                          xytext=(6, offset), fontsize=8)
    axes.axhspan(-1, 1, color="0.92", zorder=0, label="trim limit, 1%")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 error from 52 kHz (%)")
    axes.set_title("f0 at the codes of a trim at 27 C, 1.8 V, drift benches, tt, extracted core",
                   fontsize=9)
    axes.set_xticks(TEMPERATURES)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
