from meisa import spice
from meisa.codes import GAIN_MID, deck_params

ROOT = spice.ROOT
OTA_FIGURES = tuple(f"{name}_{ota}{unit}" for ota in ("hi", "lo") for name, unit in (
    ("rout_diff", "_gohm"), ("cin", "_ff"), ("cout", "_ff"), ("excess_phase", "_deg"),
    ("gm_cm", "_pct_mv"), ("gcm", "_uas"), ("cm_offset", "_mv")))
OTA_FIGURES += ("gm_hi_uav", "gm_lo_nav", "gm_gf1_nav")
BUFFER_FIGURES = ("buffer_gain", "buffer_cin_ff")
DEGENERATION = ("degeneration_t_hi", "degeneration_t_lo")  # printed, not used by the model


def ota_figures(header, netlist, folder, s, d, name="ota", params=None, g=GAIN_MID):
    """Figures of the ota bench at the codes, gin at gain code g."""
    deck = spice.compose(ROOT / "benches" / "ota_block.sp", header, netlist, ROOT,
                         deck_params(s, d, params, g=g))
    return spice.run(deck, folder, name, expect=OTA_FIGURES + DEGENERATION + ("ibias_hi_ua",))


def buffer_figures(header, netlist, folder):
    """Figures of the buffer bench, which the codes do not move."""
    deck = spice.compose(ROOT / "benches" / "buffer.sp", header, netlist, ROOT, {})
    return spice.run(deck, folder, "buffer", expect=BUFFER_FIGURES)
