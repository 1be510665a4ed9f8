import math

import numpy as np
import pytest

from meisa import bench, spice

F = 52e3
TIMELINE = {"pd_switched": 1, "before_end_s": 400e-6, "pd_rise_s": 400e-6,
            "pd_fall_s": 500e-6, "after_end_s": 950e-6}


def bandpass_phase(f0, q=10):
    return math.atan(q * (f0 / F - F / f0))


def write_wakeup(folder, f0_before, f0_after):
    """wakeup_tone.txt as wrdata writes it, with the output phase of a band-pass at f0_before
    until pd rises and at f0_after from pd falling on."""
    t = np.arange(0, 950e-6 + 1e-12, 100e-9)
    phase = np.where(t < 450e-6, bandpass_phase(f0_before), bandpass_phase(f0_after))
    vin = 0.02 * np.cos(2 * np.pi * F * t)
    vout = 0.019 * np.cos(2 * np.pi * F * t + phase)
    np.savetxt(folder / "wakeup_tone.txt", np.column_stack([t, vin, t, vout]))


@pytest.mark.parametrize("f0_before, f0_after, change", [
    (51850.0, 51850.0 * 1.002, 0.2),
    (51850.0 * 1.002, 51850.0, -0.2 / 1.002),
])
def test_wakeup_tone_known_change(tmp_path, f0_before, f0_after, change):
    write_wakeup(tmp_path, f0_before, f0_after)
    figures = bench.wakeup_tone(tmp_path, TIMELINE, {}, None)
    assert figures["f0_before_hz"] == pytest.approx(f0_before, rel=1e-5)
    assert figures["f0_after_hz"] == pytest.approx(f0_after, rel=1e-5)
    assert figures["f0_change_pct"] == pytest.approx(change, abs=2e-3)


@pytest.mark.parametrize("key, value, message", [
    ("pd_switched", 0, "did not rise and fall"),
    ("before_end_s", 410e-6, "ends after pd rises"),
    ("after_end_s", 560e-6, "starts before pd falls"),
    ("after_end_s", 990e-6, "outside the record"),
])
def test_wakeup_tone_bad_timeline_raises(tmp_path, key, value, message):
    write_wakeup(tmp_path, 51850.0, 51850.0)
    with pytest.raises(ValueError, match=message):
        bench.wakeup_tone(tmp_path, {**TIMELINE, key: value}, {}, None)


def test_wakeup_tone_missing_or_garbled_record_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such file"):
        bench.wakeup_tone(tmp_path, TIMELINE, {}, None)
    t = np.arange(0, 950e-6, 100e-9)
    np.savetxt(tmp_path / "wakeup_tone.txt", np.column_stack([t, t, t, t, t, t]))
    with pytest.raises(spice.SpiceError, match="3 vectors"):
        bench.wakeup_tone(tmp_path, TIMELINE, {}, None)
    (tmp_path / "wakeup_tone.txt").write_text("0 0.1 0 0.2\n1e-7 x 1e-7 0.3\n")
    with pytest.raises(spice.SpiceError, match="not numeric"):
        bench.wakeup_tone(tmp_path, TIMELINE, {}, None)
