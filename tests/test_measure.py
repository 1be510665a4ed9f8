import math

import numpy as np
import pytest

from meisa import measure

F = 52e3


def bandpass(freq, f0, q, k=1.0):
    """H = K/(1 + jQ(f/f0 - f0/f))."""
    freq = np.asarray(freq, dtype=float)
    return k / (1 + 1j * q * (freq / f0 - f0 / freq))


def log_grid(f_lo, f_hi, per_decade):
    return np.logspace(math.log10(f_lo), math.log10(f_hi),
                       int(per_decade * math.log10(f_hi / f_lo)) + 1)


def record(f, periods, points_per_period, terms, seed=1):
    """Non-uniform time points over `periods` periods and v = sum of A cos(2 pi h f t + phi)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * points_per_period)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t *= periods / f / t[-1]
    v = sum(a * np.cos(2 * np.pi * h * f * t + math.radians(phi)) for h, a, phi in terms)
    return t, v


# peak

@pytest.mark.parametrize("ratio", [0.8, 1.07, 1.3])
def test_peak_of_bandpass(ratio):
    freq = log_grid(10e3, 200e3, 200)
    mag = np.abs(bandpass(freq, ratio * F, 10, k=1.5))
    f0, top = measure.peak(freq, mag)
    assert f0 == pytest.approx(ratio * F, rel=1e-3)
    assert top == pytest.approx(1.5, rel=1e-3)


def test_peak_refines_between_points():
    freq = np.array([1e3, 2e3, 4e3])
    f0, top = measure.peak(freq, [0.5, 1.0, 0.5])
    assert f0 == pytest.approx(2e3) and top == pytest.approx(1.0)
    f0, _ = measure.peak(freq, [0.9, 1.0, 0.5])
    assert f0 < 2e3
    f0, _ = measure.peak(freq, [0.5, 1.0, 0.9])
    assert f0 > 2e3


@pytest.mark.parametrize("freq, mag, message", [
    ([1e3, 2e3], [1.0, 2.0], "at least 3"),
    ([1e3, 2e3, 3e3], [1.0, 2.0], "equal lengths"),
    ([1e3, 3e3, 2e3], [1.0, 2.0, 1.0], "increasing"),
    ([1e3, 2e3, 2e3], [1.0, 2.0, 1.0], "increasing"),
    ([1e3, 2e3, 3e3], [1.0, float("nan"), 1.0], "not finite"),
    ([1e3, 2e3, 3e3], [1.0, 2.0, 0.0], "positive"),
    ([1e3, 2e3, 3e3], [3.0, 2.0, 1.0], "not bracketed"),
    ([1e3, 2e3, 3e3], [1.0, 2.0, 3.0], "not bracketed"),
])
def test_peak_bad_input_raises(freq, mag, message):
    with pytest.raises(ValueError, match=message):
        measure.peak(freq, mag)


def test_peak_unbracketed_bandpass_raises():
    freq = log_grid(60e3, 200e3, 50)
    with pytest.raises(ValueError, match="not bracketed"):
        measure.peak(freq, np.abs(bandpass(freq, F, 10)))


# deviation_db

def deviated(freq, where_db):
    """Unit magnitude with given dB offsets at given indices."""
    mag = np.ones(len(freq))
    for i, db in where_db.items():
        mag[i] = 10 ** (db / 20)
    return mag


FREQ = np.linspace(30e3, 80e3, 51)  # 1 kHz steps: 40 kHz is index 10, 65 kHz index 35


@pytest.mark.parametrize("where_db, worst", [
    ({12: 0.5, 33: -0.8}, 0.8),   # negative worst, late
    ({12: -0.8, 33: 0.5}, 0.8),   # negative worst, early
    ({12: 0.9, 33: -0.3}, 0.9),   # positive worst, early
    ({12: -0.3, 33: 0.9}, 0.9),   # positive worst, late
    ({10: 0.4, 35: -0.6}, 0.6),   # on the band edges
    ({9: 5.0, 20: 0.2, 36: -5.0}, 0.2),  # outside the band: ignored
])
def test_deviation_picks_worst(where_db, worst):
    mag = deviated(FREQ, where_db)
    assert measure.deviation_db(FREQ, mag, np.ones(len(FREQ)), 40e3, 65e3) == pytest.approx(worst)
    # the same against a reference that is not flat
    ref = np.abs(bandpass(FREQ, F, 10))
    assert measure.deviation_db(FREQ, mag * ref, ref, 40e3, 65e3) == pytest.approx(worst)


def test_deviation_bad_input_raises():
    ones = np.ones(len(FREQ))
    with pytest.raises(ValueError, match="does not cover"):
        measure.deviation_db(FREQ, ones, ones, 20e3, 65e3)
    with pytest.raises(ValueError, match="does not cover"):
        measure.deviation_db(FREQ, ones, ones, 40e3, 90e3)
    sparse = np.array([10e3, 20e3, 100e3])
    with pytest.raises(ValueError, match="no sweep point"):
        measure.deviation_db(sparse, np.ones(3), np.ones(3), 40e3, 65e3)
    with pytest.raises(ValueError, match="equal lengths"):
        measure.deviation_db(FREQ, ones[:-1], ones[:-1], 40e3, 65e3)
    bad = ones.copy()
    bad[20] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.deviation_db(FREQ, ones, bad, 40e3, 65e3)
    with pytest.raises(ValueError, match="positive"):
        measure.deviation_db(FREQ, ones * 0, ones, 40e3, 65e3)


# fundamental, harmonics, thd, gain

def test_fundamental_amplitude_and_phase_sign():
    t, v = record(F, 25, 200, [(1, 0.7, 30.0)])
    amp, phase = measure.fundamental(t, v, F, 20)
    assert amp == pytest.approx(0.7, rel=1e-3)
    assert phase == pytest.approx(30.0, abs=0.05)
    t, v = record(F, 25, 200, [(1, 0.7, -30.0)])
    assert measure.fundamental(t, v, F, 20)[1] == pytest.approx(-30.0, abs=0.05)


def test_fundamental_uses_last_periods():
    t, v = record(F, 40, 200, [(1, 1.0, 0.0)])
    v = np.where(t < 20 / F, 2 * v, v)  # amplitude 2 in the first 20 periods, 1 after
    assert measure.fundamental(t, v, F, 20)[0] == pytest.approx(1.0, rel=1e-3)
    assert measure.fundamental(t, v, F, 30)[0] == pytest.approx(1 + 10 / 30, rel=1e-2)


def test_harmonics_known():
    terms = [(1, 1.0, 10.0), (2, 0.01, -70.0), (3, 0.005, 45.0), (5, 0.002, 0.0), (7, 0.05, 0.0)]
    t, v = record(F, 25, 400, terms)
    amps = measure.harmonics(t, v, F, 20, 5)
    assert amps == pytest.approx([1.0, 0.01, 0.005, 0.0, 0.002], abs=1e-4)


def test_thd_dbc_known():
    t, v = record(F, 25, 400, [(1, 1.0, 0.0), (3, 0.01, 20.0)])
    assert measure.thd_dbc(t, v, F, 20) == pytest.approx(-40.0, abs=0.02)
    # -40 dBc at 2 and 3 together: 10 log10(2e-4) = -36.99
    t, v = record(F, 25, 400, [(1, 1.0, 0.0), (2, 0.01, 0.0), (3, 0.01, 90.0)])
    assert measure.thd_dbc(t, v, F, 20) == pytest.approx(10 * math.log10(2e-4), abs=0.02)
    # harmonic 6 lies beyond count = 5
    t, v = record(F, 25, 400, [(1, 1.0, 0.0), (2, 0.01, 0.0), (6, 0.1, 0.0)])
    assert measure.thd_dbc(t, v, F, 20) == pytest.approx(-40.0, abs=0.02)


def test_gain_db_sign():
    t, vin = record(F, 25, 200, [(1, 0.1, 0.0)])
    _, vout = record(F, 25, 200, [(1, 0.05, 25.0)])
    assert measure.gain_db(t, vin, vout, F, 20) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.gain_db(t, vout, vin, F, 20) == pytest.approx(6.0206, abs=1e-3)


def test_record_bad_input_raises():
    t, v = record(F, 25, 100, [(1, 1.0, 0.0)])
    with pytest.raises(ValueError, match="periods"):
        measure.fundamental(t, v, F, 30)
    with pytest.raises(ValueError, match="sorted"):
        measure.fundamental(t[::-1], v, F, 20)
    with pytest.raises(ValueError, match="equal lengths"):
        measure.fundamental(t, v[:-1], F, 20)
    bad = v.copy()
    bad[-5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.harmonics(t, bad, F, 20, 5)
    with pytest.raises(ValueError, match="not finite"):
        measure.thd_dbc(t, bad, F, 20)
    with pytest.raises(ValueError, match="not finite"):
        measure.gain_db(t, v, bad, F, 20)
    with pytest.raises(ValueError, match="no fundamental"):
        measure.gain_db(t, 0 * v, v, F, 20)


# f0_from_phase

@pytest.mark.parametrize("ratio", [0.9, 0.97, 1.0, 1.03, 1.1])
def test_f0_from_phase_inverts_bandpass(ratio):
    phase = math.degrees(np.angle(bandpass(F, ratio * F, 10)))
    assert measure.f0_from_phase(phase, 10) == pytest.approx(ratio * F, rel=1e-9)


def test_f0_from_phase_sign():
    assert measure.f0_from_phase(20.0, 10) > F
    assert measure.f0_from_phase(-20.0, 10) < F
    assert math.degrees(np.angle(bandpass(F, 1.05 * F, 10))) > 0


@pytest.mark.parametrize("phase", [90.0, -90.0, 120.0, float("nan")])
def test_f0_from_phase_bad_input_raises(phase):
    with pytest.raises(ValueError):
        measure.f0_from_phase(phase, 10)


# phase_deg

def test_phase_deg_sign_and_order():
    t, vin = record(F, 12, 200, [(1, 0.02, 0.0)])
    _, vout = record(F, 12, 200, [(1, 0.01, 25.0)])
    end = t[-1]
    assert measure.phase_deg(t, vin, vout, F, 4, end) == pytest.approx(25.0, abs=0.05)
    assert measure.phase_deg(t, vout, vin, F, 4, end) == pytest.approx(-25.0, abs=0.05)


def test_phase_deg_wraps_across_180():
    t, vin = record(F, 12, 200, [(1, 0.02, 170.0)])
    _, vout = record(F, 12, 200, [(1, 0.02, -170.0)])
    assert measure.phase_deg(t, vin, vout, F, 4, t[-1]) == pytest.approx(20.0, abs=0.05)


def test_phase_deg_reads_the_periods_before_end():
    t, vin = record(F, 40, 200, [(1, 0.02, 0.0)])
    _, early = record(F, 40, 200, [(1, 0.02, 10.0)])
    _, late = record(F, 40, 200, [(1, 0.02, -35.0)])
    vout = np.where(t < 20 / F, early, late)
    assert measure.phase_deg(t, vin, vout, F, 4, 20 / F) == pytest.approx(10.0, abs=0.05)
    assert measure.phase_deg(t, vin, vout, F, 4, 15.37 / F) == pytest.approx(10.0, abs=0.05)
    assert measure.phase_deg(t, vin, vout, F, 4, t[-1]) == pytest.approx(-35.0, abs=0.05)


def test_phase_deg_bad_input_raises():
    t, vin = record(F, 12, 200, [(1, 0.02, 0.0)])
    _, vout = record(F, 12, 200, [(1, 0.01, 25.0)])
    with pytest.raises(ValueError, match="outside the record"):
        measure.phase_deg(t, vin, vout, F, 4, t[-1] + 1e-6)
    with pytest.raises(ValueError, match="outside the record"):
        measure.phase_deg(t, vin, vout, F, 4, float("nan"))
    with pytest.raises(ValueError, match="periods"):
        measure.phase_deg(t, vin, vout, F, 4, 3 / F)
    with pytest.raises(ValueError, match="equal lengths"):
        measure.phase_deg(t, vin[:-1], vout, F, 4, t[-1])
    bad = vout.copy()
    bad[-3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.phase_deg(t, vin, bad, F, 4, t[-1])
    with pytest.raises(ValueError, match="no fundamental"):
        measure.phase_deg(t, 0 * vin, vout, F, 4, t[-1])
    with pytest.raises(ValueError, match="no fundamental"):
        measure.phase_deg(t, vin, 0 * vout + 0.9, F, 4, t[-1])
