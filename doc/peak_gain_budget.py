"""Parts of the trimmed peak gain per corner, from the model bench's logs of a sign-off run.

    python3 doc/peak_gain_budget.py build/signoff/meisa_band/spec/model
"""
import math
import sys
from pathlib import Path

from meisa import spice

Q = 10
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_hot_cap_low")


def db(ratio):
    return 20 * math.log10(ratio)


def parts(f):
    """dB of each part of the peak gain from the figures of one model bench log."""
    ratio = db(f["gm_lo_nav"] / f["gm_gf1_nav"])
    added = 2 / f["rout_diff_hi_gohm"] + 2 / f["rout_diff_lo_gohm"]  # nS, across C1 and C2
    rout = -db(1 + added / f["gm_gf1_nav"])
    v1_cm = ((f["gcm_hi_uas"] * f["cm_offset_hi_mv"] + 2 * f["gcm_lo_uas"] * f["cm_offset_lo_mv"])
             / (f["gcm_hi_uas"] + 2 * f["gcm_lo_uas"]))
    input_cm = -db(1 + f["gm_cm_lo_pct_mv"] * v1_cm / 100)
    lag = -2 * math.radians(f["excess_phase_hi_deg"])
    phase = -db(1 - Q * lag)
    buffer = db(f["buffer_gain"])
    rest = f["peak_gain_db"] - (ratio + rout + input_cm + phase + buffer)
    return {"codes": f"({int(f['string_code'])}, {int(f['dac_code'])})", "ratio": ratio,
            "rout": rout, "v1_cm_mv": v1_cm, "input_cm": input_cm, "phase": phase,
            "buffer": buffer, "rest": rest, "peak": f["peak_gain_db"]}


def main(folder):
    print("| corner | codes | gin/gf1 | output resistance | input CM of gf1 | excess phase "
          "(schematic) | buffer | rest (extracted core) | peak gain |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        p = parts(spice.parse_figures((Path(folder) / corner / "command.log").read_text()))
        print(f"| {corner} | {p['codes']} | {p['ratio']:+.2f} dB | {p['rout']:+.2f} dB | "
              f"{p['input_cm']:+.2f} dB ({p['v1_cm_mv']:+.1f} mV) | {p['phase']:+.2f} dB | "
              f"{p['buffer']:+.2f} dB | {p['rest']:+.2f} dB | {p['peak']:+.2f} dB |")


if __name__ == "__main__":
    main(sys.argv[1])
