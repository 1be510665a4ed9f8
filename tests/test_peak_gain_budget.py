import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "peak_gain_budget", Path(__file__).parent.parent / "doc" / "peak_gain_budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

FIGURES = {"string_code": 4, "dac_code": 14, "gm_lo_nav": 300.0, "gm_gf1_nav": 300.0,
           "rout_diff_hi_gohm": 1e9, "rout_diff_lo_gohm": 1e9, "gcm_hi_uas": 6.0,
           "cm_offset_hi_mv": 0.0, "gcm_lo_uas": 0.4, "cm_offset_lo_mv": 0.0,
           "gm_cm_lo_pct_mv": -0.3, "excess_phase_hi_deg": 0.0, "buffer_gain": 1.0,
           "peak_gain_db": 0.0}


def test_an_ideal_section_has_no_parts():
    parts = budget.parts(FIGURES)
    assert all(abs(parts[key]) < 1e-6 for key in ("ratio", "rout", "input_cm", "phase", "rest"))


def test_each_part_has_its_size_and_sign():
    figures = {**FIGURES, "gm_lo_nav": 270.0, "rout_diff_hi_gohm": 2.0 / 3.0,
               "rout_diff_lo_gohm": 2.0 / 3.0, "excess_phase_hi_deg": -0.1,
               "buffer_gain": 0.5, "cm_offset_hi_mv": 5.0, "cm_offset_lo_mv": 5.0}
    parts = budget.parts(figures)
    assert parts["ratio"] == pytest.approx(20 * math.log10(0.9))
    assert parts["rout"] == pytest.approx(-20 * math.log10(1.02))
    assert parts["v1_cm_mv"] == pytest.approx(5.0)
    assert parts["input_cm"] == pytest.approx(-20 * math.log10(1 - 0.015))
    assert parts["phase"] > 0.29 and parts["phase"] < 0.32
    assert parts["buffer"] == pytest.approx(-6.0206, abs=1e-3)
    assert parts["phase"] == pytest.approx(-budget.parts(
        {**figures, "excess_phase_hi_deg": 0.1})["phase"], rel=0.05)


def test_a_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["gm_gf1_nav"]
    with pytest.raises(KeyError):
        budget.parts(figures)
