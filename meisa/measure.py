import math

import numpy as np


def response(freq, mag, ref=None):
    """Checked arrays of a sampled magnitude response (and its reference)."""
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    arrays = [freq, mag] if ref is None else [freq, mag, np.asarray(ref, dtype=float)]
    if any(a.ndim != 1 or len(a) != len(freq) for a in arrays):
        raise ValueError("frequency and magnitude need one dimension and equal lengths")
    if len(freq) < 3:
        raise ValueError(f"{len(freq)} points, a response needs at least 3")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("the response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if any(np.any(a <= 0) for a in arrays[1:]):
        raise ValueError("magnitude must be positive")
    return arrays


def peak(freq, mag):
    """(f, |H|) of the maximum, from a parabola through three points in (log f, dB)."""
    freq, mag = response(freq, mag)
    i = int(np.argmax(mag))
    if i == 0 or i == len(mag) - 1:
        raise ValueError(f"maximum at the sweep edge {freq[i]:.6g} Hz: the peak is not bracketed")
    x = np.log10(freq[i - 1:i + 2])
    y = 20 * np.log10(mag[i - 1:i + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return freq[i], mag[i]
    xv = -b / (2 * a)
    return 10 ** xv, 10 ** ((c - b * b / (4 * a)) / 20)


def deviation_db(freq, mag, ref, f_lo, f_hi):
    """Largest |20 log10(mag/ref)| over f_lo <= f <= f_hi; ref is a response or one number."""
    if np.ndim(ref) == 0:
        ref = np.full(np.shape(freq), ref, dtype=float)
    freq, mag, ref = response(freq, mag, ref)
    if not f_lo < f_hi:
        raise ValueError(f"empty band {f_lo:.6g} to {f_hi:.6g} Hz")
    tol = 1e-9 * f_hi
    if freq[0] > f_lo + tol or freq[-1] < f_hi - tol:
        raise ValueError(f"the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
                         f"{f_lo:.6g} to {f_hi:.6g} Hz")
    inside = (freq >= f_lo - tol) & (freq <= f_hi + tol)
    if not np.any(inside):
        raise ValueError(f"no sweep point from {f_lo:.6g} to {f_hi:.6g} Hz")
    return float(np.max(np.abs(20 * np.log10(mag[inside] / ref[inside]))))


def phasors(t, v, f, periods, count):
    """Complex amplitudes of harmonics 1..count of v over the last `periods` periods,
    as A exp(j phi) for A cos(2 pi h f t + phi)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value need one dimension and equal lengths")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not finite")
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must be sorted and hold at least two points")
    if not (f > 0 and int(periods) == periods >= 1 and int(count) == count >= 1):
        raise ValueError("frequency, periods and count must be positive")
    periods, count = int(periods), int(count)
    start = t[-1] - periods / f
    if start < t[0] - 1e-9 / f:
        raise ValueError(f"the record spans {(t[-1] - t[0]) * f:.3g} periods, "
                         f"{periods} are needed")
    in_window = np.count_nonzero(t >= start)
    per_period = max(64, 4 * count, -(-in_window // periods))
    n = periods * per_period
    grid = start + np.arange(n) / (per_period * f)
    samples = np.interp(grid, t, v)
    h = np.arange(1, count + 1)[:, None]
    return 2 / n * (samples * np.exp(-2j * np.pi * h * f * grid)).sum(axis=1)


def fundamental(t, v, f, periods):
    """(amplitude, phase in degrees) of v = A cos(2 pi f t + phase) over the last periods."""
    x = phasors(t, v, f, periods, 1)[0]
    return float(abs(x)), math.degrees(np.angle(x))


def harmonics(t, v, f, periods, count):
    """Amplitudes of harmonics 1..count over the last periods."""
    return np.abs(phasors(t, v, f, periods, count))


def thd_dbc(t, v, f, periods, count=5):
    """10 log10(power of harmonics 2..count / power of harmonic 1)."""
    if count < 2:
        raise ValueError("THD needs at least harmonic 2")
    a = harmonics(t, v, f, periods, count)
    if a[0] == 0 or not np.any(a[1:]):
        raise ValueError("THD undefined: no fundamental or no harmonic at all")
    return float(10 * np.log10(np.sum(a[1:] ** 2) / a[0] ** 2))


def gain_db(t, vin, vout, f, periods):
    """20 log10 of the fundamental amplitude ratio out/in."""
    a_in = fundamental(t, vin, f, periods)[0]
    a_out = fundamental(t, vout, f, periods)[0]
    if a_in == 0 or a_out == 0:
        raise ValueError("gain undefined: no fundamental at the input or output")
    return 20 * math.log10(a_out / a_in)


def until(t, v, end):
    """The record up to `end`, closed there by a point interpolated at end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value need one dimension and equal lengths")
    if not (math.isfinite(end) and len(t) >= 2 and t[0] < end <= t[-1]):
        raise ValueError(f"window end {end:.6g} s lies outside the record")
    keep = t < end
    return np.append(t[keep], end), np.append(v[keep], np.interp(end, t, v))


def phase_deg(t, vin, vout, f, periods, end):
    """Phase in degrees, within +-180, of the fundamental of vout against that of vin over
    the whole periods that end at `end`."""
    phases = []
    for v in (vin, vout):
        t_w, v_w = until(t, v, end)
        amplitude, phase = fundamental(t_w, v_w, f, periods)
        span = np.ptp(v_w[t_w >= end - periods / f])
        if span == 0 or amplitude < 0.005 * span:
            raise ValueError(f"phase undefined: no fundamental in the window before {end:.6g} s")
        phases.append(phase)
    return (phases[1] - phases[0] + 180) % 360 - 180


def f0_from_phase(phase_deg, q, f=52e3):
    """Centre frequency of H = K/(1 + jQ(f/f0 - f0/f)) that has this phase at f.

    With t = tan(phase) and x = f0/f: x^2 - (t/q) x - 1 = 0.
    """
    if not (math.isfinite(phase_deg) and abs(phase_deg) < 90):
        raise ValueError(f"phase {phase_deg} deg: a band-pass phase lies within +-90 deg")
    if not (q > 0 and f > 0):
        raise ValueError("q and f must be positive")
    r = math.tan(math.radians(phase_deg)) / q
    return f * (r + math.sqrt(r * r + 4)) / 2
