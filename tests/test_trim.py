import csv
import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meisa import bench, blocks, codes, measure, reach, records, trim
from meisa.codes import CodeError
from meisa.trim import TrimError

F = 52e3
Q = 10
CASES = Path(__file__).parent / "cases"


def model(f_mid, a=1.15):
    """f0(s, d) = f_mid * a^(s - 3.5) * ((72 + d)/(72 + 14))^0.6."""
    return lambda s, d: f_mid * a ** (s - 3.5) * ((72 + d) / (72 + 14)) ** 0.6


def phase_at(f0, q=Q, f=F):
    """Phase of H = 1/(1 + jQ(f/f0 - f0/f)) at f: the inverse of measure.f0_from_phase."""
    return math.degrees(-math.atan(q * (f / f0 - f0 / f)))


def trimmed(f0):
    """Search a model part, probing the band-pass phase at 52 kHz; check the probes."""
    calls = []

    def probe(s, d):
        assert 0 <= s <= 7 and 0 <= d <= 31
        calls.append((s, d))
        return phase_at(f0(s, d))

    result = trim.search(probe)
    assert len(calls) == len(set(calls)), "a code was probed twice"
    assert result["probes"] == len(calls) <= 15
    return result


def within_half_step(f0, s, d):
    """f0(s, d) is within half a DAC step of 52 kHz (in log frequency)."""
    steps = [math.log(f0(s, e + 1) / f0(s, e)) for e in (d - 1, d) if 0 <= e and e + 1 <= 31]
    return abs(math.log(f0(s, d) / F)) <= max(steps) / 2


def test_inverse_phase_agrees():
    for ratio in (0.9, 1.1):
        assert measure.f0_from_phase(phase_at(ratio * F), Q) == pytest.approx(ratio * F)
    assert phase_at(1.1 * F) > 0 > phase_at(0.9 * F)


@pytest.mark.parametrize("f_mid", [F / 1.3, F * 0.7, F * 1.3, F])
def test_slow_and_fast_parts_trim_to_52k(f_mid):
    f0 = model(f_mid)
    result = trimmed(f0)
    assert within_half_step(f0, result["string"], result["dac"])
    assert result["phase_deg"] == pytest.approx(phase_at(f0(result["string"], result["dac"])))


def test_slow_and_fast_parts_take_opposite_strings():
    slow, fast = trimmed(model(F * 0.7)), trimmed(model(F * 1.3))
    assert slow["string"] > 3 >= fast["string"]


def test_every_reachable_part_trims_in_at_most_15_probes():
    worst = 0
    for f_mid in np.geomspace(F * 0.56, F * 1.8, 400):
        f0 = model(f_mid)
        result = trimmed(f0)
        assert within_half_step(f0, result["string"], result["dac"])
        worst = max(worst, result["probes"])
    assert worst <= 15


def test_reversed_string_direction_raises():
    # below 52 kHz at the middle string, so its upper neighbour is probed, and above it
    with pytest.raises(TrimError, match="does not rise from string 5 to 6"):
        trimmed(model(F, a=1 / 1.15))
    with pytest.raises(TrimError, match="does not rise from string 4 to 5"):
        trimmed(model(F * 2, a=1 / 1.15))


@pytest.mark.parametrize("f_mid, neighbour", [(F / 1.15 ** 1.2, 4), (F / 1.15 ** 1.8, 6)])
def test_search_starts_at_the_middle_string_and_its_neighbour_toward_52k(f_mid, neighbour):
    f0 = model(f_mid)
    calls = []

    def probe(s, d):
        calls.append((s, d))
        return phase_at(f0(s, d))

    trim.search(probe)
    assert calls[:2] == [(trim.STRING_MID, 14), (neighbour, 14)]


def test_first_string_guess_lands_beside_the_boundary_despite_the_clip():
    # strings 5 and 4 at 82 and 77 degrees, whose step the clip at 80 degrees flattens; the
    # boundary is at string 3
    f0 = model(F * 1.15)
    assert phase_at(f0(2, 14)) < 0 <= phase_at(f0(3, 14)) and phase_at(f0(5, 14)) > 80
    calls = []

    def probe(s, d):
        calls.append((s, d))
        return phase_at(f0(s, d))

    trim.search(probe)
    assert calls[2] in ((2, 14), (3, 14))


@pytest.mark.parametrize("boundary", [5, 6])
def test_part_with_the_boundary_beside_the_middle_string_trims_in_five_probes(boundary):
    # f0 at DAC 14 crosses 52 kHz a quarter of a string step above string boundary - 1
    f0 = model(F / 1.15 ** (boundary - 0.75 - 3.5))
    assert f0(boundary - 1, 14) < F <= f0(boundary, 14)
    result = trimmed(f0)
    assert result["probes"] == 5
    assert within_half_step(f0, result["string"], result["dac"])


@pytest.mark.parametrize("f_mid", [F * 2.5, F / 2.5])
def test_out_of_range_raises(f_mid):
    with pytest.raises(TrimError, match="out of range"):
        trimmed(model(f_mid))


def test_out_of_range_names_the_side():
    with pytest.raises(TrimError, match="above"):
        trimmed(model(F * 2.5))
    with pytest.raises(TrimError, match="below"):
        trimmed(model(F / 2.5))


def test_rail_within_half_step_is_kept():
    # f0 at string 7, DAC 31 lies a quarter DAC step below 52 kHz
    top = model(1.0)(7, 31)
    step = model(1.0)(7, 31) / model(1.0)(7, 30)
    result = trimmed(model(F / top / step ** 0.25))
    assert (result["string"], result["dac"]) == (7, 31)
    # and three quarters of a step below: out of range
    with pytest.raises(TrimError, match="out of range"):
        trimmed(model(F / top / step ** 0.75))


def test_lower_string_kept_when_both_neighbours_reach():
    f0 = model(F / 1.05 * 1.15 ** 0.5)  # f0(3, 14) = 52 kHz / 1.05, f0(4, 14) above 52 kHz
    assert f0(3, 14) < F < f0(4, 14)
    assert f0(3, 31) > F and f0(4, 0) < F, "both neighbours reach 52 kHz"
    result = trimmed(f0)
    assert result["string"] == 3
    assert within_half_step(f0, 3, result["dac"])


def test_higher_string_when_lower_cannot_reach():
    f0 = model(F / 1.12 * 1.15 ** 0.5)  # f0(3, 31) stays below 52 kHz
    assert f0(3, 31) < F < f0(4, 14)
    result = trimmed(f0)
    assert result["string"] == 4
    assert within_half_step(f0, 4, result["dac"])


def counted(phase):
    """phase with the probed codes recorded, and known() over them."""
    seen = {}

    def probe(c):
        assert c not in seen, f"code {c} probed twice"
        seen[c] = phase(c)
        return seen[c]
    return probe, seen.get, seen


def test_boundary_lands_on_a_linear_crossing():
    # tan(phase) linear in the code with the nominal slope, crossing zero at 12.3
    probe, known, seen = counted(lambda c: math.degrees(math.atan(0.14 * (c - 12.3))))
    assert trim.boundary(probe, -1, 32, known, 0.14) == 13
    assert len(seen) <= 3 and {12, 13} <= set(seen)
    # the same crossing with the slope reversed in sign is not found from the slope
    probe, known, seen = counted(lambda c: math.degrees(math.atan(0.14 * (c - 19.7))))
    assert trim.boundary(probe, -1, 32, known, 0.14) == 20
    assert len(seen) <= 3


def test_boundary_never_takes_more_than_three_times_bisection():
    for edge in (0, 1, 7, 30, 31, 32):
        # a step: interpolation points at the wrong end, so halving must take over
        probe, known, seen = counted(lambda c: 1.0 if c >= edge else -80.0)
        assert trim.boundary(probe, -1, 32, known, 0.14) == edge
        assert len(seen) <= 3 * 6


def test_nan_phase_raises():
    with pytest.raises(TrimError, match="nan"):
        trim.search(lambda s, d: float("nan"))


def test_bits_msb_first():
    assert codes.bits(5, 19, 22) == {"str2": 1, "str1": 0, "str0": 1,
                                     "dac4": 1, "dac3": 0, "dac2": 0, "dac1": 1, "dac0": 1,
                                     "gain4": 1, "gain3": 0, "gain2": 1, "gain1": 1, "gain0": 0}
    assert codes.bits(0, 0)["gain4"] == 1, "gain code 16 unless told"
    for s, d, g in ((8, 0, 16), (0, 32, 16), (0, 0, 32), (0, 0, -1)):
        with pytest.raises(CodeError):
            codes.bits(s, d, g)


# gain search on synthetic parts

def gain_part(peak16_db, s, units_per_string=28):
    """Peak gain in dB at gain code g of a part whose gin Gm goes as U/(U - (g - 16))."""
    units = units_per_string * (10 - s)
    return lambda g: peak16_db + 20 * math.log10(units / (units - (g - 16)))


def gain_trimmed(peak, s, phase=0.0):
    """Search the gain code of a part, answering gain and phase at 52 kHz; check the probes."""
    calls = []

    def answer(g):
        return {"gain_db": peak(g) + 20 * math.log10(math.cos(math.radians(phase))),
                "phase_deg": phase}

    def probe(g):
        assert 0 <= g <= 31
        calls.append(g)
        return answer(g)

    result = trim.gain_search(probe, s, answer(16))
    assert len(calls) == len(set(calls)) == result["gain_probes"] <= 2
    assert 16 not in calls, "code 16 is read from the kept probe"
    return result


def test_peak_reading_takes_out_the_detuning():
    assert trim.peak_reading({"gain_db": -0.5, "phase_deg": 30.0}) == pytest.approx(
        -0.5 - 20 * math.log10(math.cos(math.radians(30))))
    assert trim.peak_reading({"gain_db": -0.5, "phase_deg": -30.0}) == pytest.approx(0.7494,
                                                                                    abs=1e-4)
    with pytest.raises(TrimError, match="too far from f0"):
        trim.peak_reading({"gain_db": -3.0, "phase_deg": 46.0})


@pytest.mark.parametrize("s", [2, 5, 7])
def test_gain_search_lands_within_half_a_step(s):
    # the reach of the synthetic part is 0.6 dB each way on string 2
    for peak16 in np.linspace(-0.6, 0.6, 25):
        peak = gain_part(peak16, s)
        g = gain_trimmed(peak, s)["gain"]
        steps = [peak(h + 1) - peak(h) for h in (g - 1, g) if 0 <= h < 31]
        assert abs(peak(g)) <= max(steps) / 2 + 1e-9


def test_gain_search_moves_against_the_error_either_way():
    high, low = gain_part(0.3, 5), gain_part(-0.3, 5)
    assert gain_trimmed(high, 5)["gain"] < 16 < gain_trimmed(low, 5)["gain"]


def test_gain_search_measures_the_step_at_the_landing_code():
    peak = gain_part(-0.41, 7)
    result = gain_trimmed(peak, 7)
    g, readings = result["gain"], result["gain_readings"]
    other = [h for h in readings if abs(h - g) == 1]
    assert other, "a neighbour of the landing code is probed"
    assert result["gain_step_db"] == pytest.approx((peak(g) - peak(other[0])) / (g - other[0]))
    # the step on string 7 is about 2.6 times that on string 2
    assert result["gain_step_db"] == pytest.approx(20 * math.log10(84 / 83), rel=0.15)


@pytest.mark.parametrize("units", [14, 56])
def test_gain_search_survives_a_nominal_step_off_by_two(units):
    # within the 0.4 dB of reach of the part with 56 units a string
    for peak16 in (-0.35, -0.15, 0.15, 0.35):
        peak = gain_part(peak16, 4, units)
        g = gain_trimmed(peak, 4)["gain"]
        assert abs(peak(g)) <= (peak(g + 1) - peak(g - 1)) / 4 + 1e-9


def test_gain_search_reads_the_peak_through_the_phase():
    peak = gain_part(0.33, 5)
    assert gain_trimmed(peak, 5, phase=20.0)["gain"] == gain_trimmed(peak, 5)["gain"]


@pytest.mark.parametrize("peak16, where", [(2.0, "above 0 dB at gain code 0"),
                                           (-2.0, "below 0 dB at gain code 31")])
def test_gain_out_of_range_raises(peak16, where):
    with pytest.raises(TrimError, match=f"out of range: the peak gain stays {where}"):
        gain_trimmed(gain_part(peak16, 2), 2)


def test_gain_falling_with_the_code_shows_a_negative_step():
    result = gain_trimmed(lambda g: 0.2 - 0.05 * (g - 16), 5)
    assert result["gain_step_db"] < 0


def write_band_pass(path, f0, peak_db):
    """A probe's sweep, 47.6 to 56 kHz, of a Q = 10 band-pass at f0 with its peak gain."""
    with open(path, "w") as out:
        for k in range(22):
            f = 47.6e3 + 400 * k
            h = 10 ** (peak_db / 20) / abs(complex(1, Q * (f / f0 - f0 / f)))
            out.write(f" {f:.8e}  {h:.8e} \n")


@pytest.mark.parametrize("shift_low, shift_high", [(0.05, -0.02), (-0.02, 0.05)])
def test_gain_reach_reads_the_sweeps(tmp_path, shift_low, shift_high):
    for g, peak_db, shift in ((0, -0.9, shift_low), (16, 0.1, 0.0), (31, 1.2, shift_high),
                              (14, 0.02, 0.01)):
        write_band_pass(tmp_path / f"sweep_5_12_{g}.txt", 51.8e3 * (1 + shift / 100), peak_db)
    found = trim.gain_reach(tmp_path, {"string": 5, "dac": 12, "gain": 14})
    assert found["gain_reach_down_db"] == pytest.approx(-1.0, abs=1e-3)
    assert found["gain_reach_up_db"] == pytest.approx(1.1, abs=1e-3)
    assert found["gain_f0_shift_pct"] == pytest.approx(0.05, abs=2e-3)
    (tmp_path / "sweep_5_12_31.txt").unlink()
    with pytest.raises(trim.spice.SpiceError, match="sweep_5_12_31.txt: no such file"):
        trim.gain_reach(tmp_path, {"string": 5, "dac": 12, "gain": 14})


@pytest.mark.parametrize("low, high", [(-0.03, 0.05), (0.05, -0.03)])
def test_carry_step_is_code_16_against_15(tmp_path, low, high):
    write_band_pass(tmp_path / "sweep_5_12_15.txt", 51.8e3, low)
    write_band_pass(tmp_path / "sweep_5_12_16.txt", 51.9e3, high)
    found = trim.carry_step(tmp_path, {"string": 5, "dac": 12, "gain": 14})
    assert found["gain_carry_step_db"] == pytest.approx(high - low, abs=1e-3)
    (tmp_path / "sweep_5_12_15.txt").write_text("51800 garbled\n")
    with pytest.raises(trim.spice.SpiceError, match="not numeric"):
        trim.carry_step(tmp_path, {"string": 5, "dac": 12, "gain": 14})
    (tmp_path / "sweep_5_12_15.txt").unlink()
    with pytest.raises(trim.spice.SpiceError, match="sweep_5_12_15.txt: no such file"):
        trim.carry_step(tmp_path, {"string": 5, "dac": 12, "gain": 14})


# ngspice glue, against a synthetic section in a stand-in ngspice

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Stand-in ngspice on PATH, bench templates in a temporary root, header and netlist."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "benches").mkdir()
    for name in ("sweep", "tone", "noise", "reference"):
        (tmp_path / "benches" / f"{name}.sp").write_text(f"* {name} bench\n.end\n")
    # the probe bench's own analysis, sent to the stand-in once a probe
    (tmp_path / "benches" / "probe.sp").write_text((trim.ROOT / "benches" / "probe.sp").read_text())
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def printed(text):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_main_trims_and_reports(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    assert trim.main([]) == 0
    out = printed(capsys.readouterr().out)
    assert list(out) == ["string_code", "dac_code", "gain_code", "probes", "gain_probes",
                         "f0_hz", "f0_error_pct", "peak_gain_db", "gain_step_db",
                         "mismatch_pass", "gain_reach_down_db", "gain_reach_up_db",
                         "gain_f0_shift_pct", "ngspice_runs"]
    assert out["ngspice_runs"] == 1
    f0 = model(F * 0.7)
    assert out["f0_hz"] == pytest.approx(f0(out["string_code"], out["dac_code"]), rel=1e-3)
    assert abs(out["f0_error_pct"]) < 0.5
    assert out["peak_gain_db"] == pytest.approx(0, abs=0.01)
    assert out["mismatch_pass"] == 1
    assert out["probes"] <= 15
    # reach of the fake's gain code at its string, against code 16
    units = 28 * (10 - out["string_code"])
    assert out["gain_reach_down_db"] == pytest.approx(20 * math.log10(units / (units + 16)),
                                                      abs=1e-3)
    assert out["gain_reach_up_db"] == pytest.approx(20 * math.log10(units / (units - 15)),
                                                    abs=1e-3)
    assert out["gain_f0_shift_pct"] == pytest.approx(0, abs=1e-3)
    log = (fake / "run" / "probe.log").read_text()
    assert log.count("alter vdac0 dc") == out["probes"] + out["gain_probes"] + 2


def test_main_carry_probes_code_15_and_reports_its_step(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    assert trim.main(["--carry"]) == 0
    out = printed(capsys.readouterr().out)
    units = 28 * (10 - out["string_code"])
    assert out["gain_carry_step_db"] == pytest.approx(20 * math.log10((units + 1) / units),
                                                      abs=1e-3)
    kept = f"sweep_{out['string_code']:.0f}_{out['dac_code']:.0f}_15.txt"
    assert (fake / "run" / kept).is_file()


def test_main_flags_win_over_environment(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("SIGNOFF_HEADER", str(fake / "absent.sp"))
    assert trim.main(["--header", str(fake / "header.sp"), "--dir", str(fake / "other")]) == 0
    assert (fake / "other" / "probe.sp").is_file()


def test_main_out_of_range_exits_1(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 2.5))
    assert trim.main([]) == 1
    assert "out of range" in capsys.readouterr().err


def test_main_missing_input_exits_1(fake, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert trim.main([]) == 1
    assert "netlist" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake / "absent.sp"))
    assert trim.main([]) == 1
    assert "no such file" in capsys.readouterr().err


def test_bench_tone_noise_reference(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    assert bench.main(["tone"]) == 0
    out = printed(capsys.readouterr().out)
    assert out["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert out["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert {"string_code", "dac_code"} <= set(out)
    assert bench.main(["noise"]) == 0
    assert printed(capsys.readouterr().out)["output_uvrms"] == 123.4
    assert bench.main(["reference"]) == 0
    assert 0 < printed(capsys.readouterr().out)["deviation_db"] < 1


def test_bench_toneprobe_phase_sign(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    assert bench.main(["toneprobe"]) == 0
    out = printed(capsys.readouterr().out)
    assert out["tone_phase_deg"] == pytest.approx(30, abs=0.1)
    assert abs(out["ac_phase_deg"]) < 5


def deck_codes(path, prefix=""):
    """(string, DAC) codes on the .param line of a deck, for the section named by prefix."""
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", path.read_text(),
                                                        re.M).group(1)))
    code = {name: int(params[f"{prefix}{name}"]) for name in codes.bits(0, 0)}
    return (sum(code[f"str{i}"] << i for i in range(3)),
            sum(code[f"dac{i}"] << i for i in range(5)))


@pytest.fixture
def cascade(fake):
    for name in ("probe_next", "reference"):
        source = trim.spice.ROOT / "benches" / f"{name}.sp"
        (fake / "benches" / f"{name}.sp").write_text(source.read_text())
    return fake


@pytest.mark.parametrize("first_mid, next_mid", [(F * 0.7, F * 1.3), (F * 1.3, F * 0.7)])
def test_bench_cascade_trims_both_sections(cascade, monkeypatch, capsys, first_mid, next_mid):
    monkeypatch.setenv("FAKE_F_MID", str(first_mid))
    monkeypatch.setenv("FAKE_F_NEXT", str(next_mid))
    assert bench.main(["cascade"]) == 0
    out = printed(capsys.readouterr().out)
    first = (int(out["string_code"]), int(out["dac_code"]))
    second = (int(out["next_string_code"]), int(out["next_dac_code"]))
    assert (first[0] > 3 >= second[0]) == (first_mid < next_mid)
    for f0, codes, prefix in ((model(first_mid), first, ""), (model(next_mid), second, "next_")):
        assert within_half_step(f0, *codes)
        assert out[f"{prefix}f0_error_pct"] == pytest.approx(100 * (f0(*codes) / F - 1), abs=0.02)
        assert abs(out[f"{prefix}peak_gain_db"]) < 0.01
        assert out[f"{prefix}probes"] <= 15
    assert 0 < out["deviation_db"] < 1
    assert out["ngspice_runs"] == 3

    # the next section starts at its first search codes, then trims with the first held
    run = cascade / "run"
    assert "benches/cascade.sp" in (run / "probe.sp").read_text()
    assert deck_codes(run / "probe.sp", "next_") == bench.NEXT_START
    assert deck_codes(run / "next" / "probe.sp") == first
    assert deck_codes(run / "cascade.sp") == first
    assert deck_codes(run / "cascade.sp", "next_") == second


def test_next_section_trims_through_an_untrimmed_one(cascade, monkeypatch):
    # The section before sits at string 0, far from 52 kHz, so that reading the next one
    # against the input pins would move its codes.
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_F_NEXT", str(F * 0.8))
    found = trim.trim(cascade / "header.sp", cascade / "netlist.sp", cascade / "run",
                      params=codes.bits(0, 14), deck="probe_next", prefix="next_")
    assert within_half_step(model(F * 0.8), found["string"], found["dac"])
    assert abs(found["phase_deg"]) < 5
    log = (cascade / "run" / "probe.log").read_text()
    assert "alter vnext_str2" in log and "alter vstr2" not in log


def test_bench_cascade_next_out_of_range_names_it(cascade, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_F_NEXT", str(F * 2.5))
    assert bench.main(["cascade"]) == 1
    assert "next section: out of range" in capsys.readouterr().err


def test_bench_cascade_garbled_probe_deck_exits_1(cascade, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    deck = cascade / "benches" / "probe_next.sp"
    deck.write_text(deck.read_text().replace("v(next_outp)", "v(next_out)"))
    assert bench.main(["cascade"]) == 1
    assert "not a ratio of known output pairs" in capsys.readouterr().err


def test_prefixed_codes_name_the_next_section():
    assert codes.bits(5, 19, 3, "next_") == {f"next_{name}": bit
                                             for name, bit in codes.bits(5, 19, 3).items()}
    params = codes.deck_params(0, 0, codes.bits(5, 19), "next_")
    assert params["str2"] == 1 and params["next_str2"] == 0 and params["buf_off"] == 0
    for name in ("next_dac3", "next_gain1"):
        with pytest.raises(CodeError, match=name):
            codes.deck_params(0, 0, {name: 1}, "next_")


def test_bench_missing_output_exits_1(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_NO_NOISE", "1")
    assert bench.main(["noise"]) == 1
    assert "output_uvrms missing" in capsys.readouterr().err


def probe_once(fake, s, d):
    with trim.Section(fake / "header.sp", fake / "netlist.sp", fake / "run") as section:
        return section.probe(s, d)


def test_probe_never_keeps_an_old_sweep(fake, monkeypatch):
    (fake / "run").mkdir()
    for name in ("sweep.txt", "sweep_3_14_16.txt"):
        (fake / "run" / name).write_text(" 1.0e4 1.0 1.0e4 1.0\n")
    # an ngspice that prints its figures and writes nothing
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_NO_SWEEP", "1")
    with pytest.raises(trim.spice.SpiceError, match="sweep.txt: no such file"):
        probe_once(fake, 3, 14)
    with pytest.raises(trim.spice.SpiceError, match="sweep_3_14_16.txt: no such file"):
        trim.swept(fake / "run", 3, 14)
    monkeypatch.setattr(trim.spice, "run", lambda deck, folder, name, expect=(): {})
    (fake / "run" / "sweep.txt").write_text(" 1.0e4 1.0 1.0e4 1.0\n")
    with pytest.raises(trim.spice.SpiceError, match="sweep.txt: no such file"):
        trim.measure_sweep(fake / "header.sp", fake / "netlist.sp", fake / "run", 3, 14)


def test_probe_read_off_52k_raises(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_TONE_HZ", "52200")
    with pytest.raises(trim.spice.SpiceError, match="read at 52200"):
        probe_once(fake, 3, 14)


def test_swept_reads_the_probe_at_the_codes(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    for s, d in ((3, 14), (4, 14)):
        probe_once(fake, s, d)
    f0 = model(F)
    for s, d in ((4, 14), (3, 14)):
        assert trim.swept(fake / "run", s, d)["f0_hz"] == pytest.approx(f0(s, d), rel=2e-3)


def test_one_process_probes_codes_from_rest(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    f0 = model(F * 0.7)
    codes = ((5, 12), (4, 31), (5, 12))
    with trim.Section(fake / "header.sp", fake / "netlist.sp", fake / "run") as section:
        phases = [section.probe(s, d)["phase_deg"] for s, d in codes]
    assert phases[0] == phases[2] != phases[1]
    for (s, d), phase in zip(codes, phases):
        assert phase == pytest.approx(phase_at(f0(s, d)), abs=1e-4)
    log = (fake / "run" / "probe.log").read_text()
    assert "Error" not in log, "a code pin was not driven from the deck's supply"
    assert log.count("destroy all") == 3


def test_trim_adds_parameters_to_the_deck(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    trim.trim(fake / "header.sp", fake / "netlist.sp", fake / "run", params={"iref_sel": 1})
    deck = (fake / "run" / "probe.sp").read_text().splitlines()
    params = [line.split()[1:] for line in deck if line.startswith(".param")]
    assert len(params) == 1 and "iref_sel=1" in params[0] and "dac0=0" in params[0]
    with pytest.raises(CodeError, match="dac3"):
        trim.trim(fake / "header.sp", fake / "netlist.sp", fake / "run", params={"dac3": 1})


def test_deck_params_take_the_iref_pin_and_the_section_on_unless_told():
    assert codes.deck_params(5, 19) == {"str2": 1, "str1": 0, "str0": 1, "dac4": 1, "dac3": 0,
                                        "dac2": 0, "dac1": 1, "dac0": 1, "gain4": 1,
                                        "gain3": 0, "gain2": 0, "gain1": 0, "gain0": 0,
                                        "iref_sel": 0, "pd": 0, "buf_off": 0}
    assert codes.deck_params(0, 0, g=5)["gain0"] == 1
    assert codes.held({"string": 5, "dac": 19, "gain": 5}) == codes.deck_params(5, 19, g=5)
    assert codes.deck_params(0, 0, {"pd": 1})["pd"] == 1
    assert codes.deck_params(0, 0, codes.mode(True))["iref_sel"] == 1
    assert codes.deck_params(0, 0, codes.mode(False))["iref_sel"] == 0
    assert codes.deck_params(0, 0, {"tone_peak": 0.1})["tone_peak"] == 0.1
    for name in ("str2", "gain4"):
        with pytest.raises(CodeError, match=name):
            codes.deck_params(0, 0, {name: 1})


def test_default_trim_deck_takes_the_iref_pin(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    trim.trim(fake / "header.sp", fake / "netlist.sp", fake / "run")
    deck = (fake / "run" / "probe.sp").read_text().splitlines()
    params = [line.split()[1:] for line in deck if line.startswith(".param")]
    assert len(params) == 1 and "iref_sel=0" in params[0]


def test_tracking_trim_sets_iref_sel_and_reports_t(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    asked = []

    def degeneration(header, netlist, folder, s, d, params=None, g=16):
        asked.append((s, d, params, g))
        return {"degeneration_t": 3.1, "ib_over_gm_v": 0.21}

    monkeypatch.setattr(trim, "degeneration", degeneration)
    assert trim.main(["--tracking"]) == 0
    out = printed(capsys.readouterr().out)
    assert (out["degeneration_t"], out["ib_over_gm_v"]) == (3.1, 0.21)
    assert asked == [(out["string_code"], out["dac_code"], {"iref_sel": 1}, out["gain_code"])]
    deck = (fake / "run" / "probe.sp").read_text()
    assert "iref_sel=1" in deck


def test_tracking_trim_leaves_t_out_at_a_sample(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(trim, "degeneration", lambda *args: pytest.fail("ota bench run"))
    assert trim.main(["--tracking"]) == 0
    captured = capsys.readouterr()
    assert "degeneration_t" not in printed(captured.out)
    assert "T not measured at a mismatch sample" in captured.err


def test_degeneration_is_the_smaller_t(monkeypatch):
    figures = {"ibias_hi_ua": 0.9, "gm_hi_uav": 3.0}
    for t_hi, t_lo in ((2.4, 3.6), (3.6, 2.4)):
        monkeypatch.setattr(blocks, "ota_figures", lambda *args, **kwargs: {
            **figures, "degeneration_t_hi": t_hi, "degeneration_t_lo": t_lo})
        found = trim.degeneration("h", "n", "f", 5, 12)
        assert found["degeneration_t"] == 2.4
        assert found["ib_over_gm_v"] == pytest.approx(0.3)


def test_simulated_trim_answers_the_tester_lines(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    assert trim.main([]) == 0
    captured = capsys.readouterr()
    out = printed(captured.out)
    part = FakeTester(model(F * 0.7))
    assert on_tester(monkeypatch, part) == 0
    on_part = printed(part.printed)
    for name in ("string_code", "dac_code", "gain_code", "probes", "gain_probes"):
        assert out[name] == on_part[name]
    shown = captured.err.splitlines()
    applied = [line for line in part.printed.splitlines() if line.startswith("apply")]
    # the simulated trim also probes gain codes 0 and 31 for the reach
    assert [line.split(":")[0] for line in shown][:-2] == applied
    assert not any(trim.spice.FIGURE.match(line) for line in shown)


@pytest.mark.parametrize("env, message", [
    ("FAKE_DIE_AT=3", "ended with exit 3 before 'end of step 3'"),
    ("FAKE_NO_MARK=1", "never printed 'end of step 2'"),
    ("FAKE_PHASE=-12.5x", "figure phase_deg missing"),
    ("FAKE_QUIT_EXIT=2", "quit with exit 2"),
])
def test_ngspice_failing_mid_trim_stops_it(fake, monkeypatch, capsys, env, message):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    monkeypatch.setenv(*env.split("="))
    assert trim.main([]) == 1
    assert message in capsys.readouterr().err
    line = record_of(fake / "run")
    assert line["result"] == "fail" and message in line["error"]
    assert line["string_code"] == ""
    if "DIE" in env:
        assert line["probes"] == "2"


def test_answer_line_round_trips_exactly():
    figures = {"gain_db": -0.0646132, "phase_deg": -3.25549242965}
    line = trim.answer_line(figures)
    assert line == "-0.0646132 -3.25549242965\n"
    assert trim.read_answer(line, 5, 12, 16) == figures
    assert trim.applied(trim.apply_line(5, 12, 3)) == (5, 12, 3)
    assert trim.apply_line(5, 12, 3) == "apply string 5 dac 12 gain 3"


@pytest.mark.parametrize("line", ["apply string 5", "apply dac 12 string 5 gain 16",
                                  "apply string five dac 12 gain 16", "",
                                  "apply string -1 dac 3 gain 16", "apply string 5 dac 12",
                                  "apply string 5 dac 12 gain"])
def test_garbled_apply_line_raises(line):
    with pytest.raises(TrimError, match="not an apply line"):
        trim.applied(line)


def test_reach_table(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    assert reach.main([]) == 0
    out = capsys.readouterr().out
    assert len(out.splitlines()) == 1 + 24 + 2
    figures = printed(out)
    f0 = model(F)
    assert figures["reach_low"] == pytest.approx(f0(0, 0) / F, rel=1e-3)
    assert figures["reach_high"] == pytest.approx(f0(7, 31) / F, rel=1e-3)



# trim record of the trim bench

def record_of(folder):
    """The one line of folder/trim_record.csv, by field."""
    with open(folder / trim.RECORD, newline="") as source:
        rows = list(csv.DictReader(source))
    assert len(rows) == 1
    return rows[0]


def test_main_writes_the_record(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 0.7))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert trim.main([]) == 0
    out = printed(capsys.readouterr().out)
    line = record_of(fake / "run")
    assert (line["corner"], line["sample"], line["result"], line["error"]) == (
        "ss_cold", "3", "pass", "")
    assert (int(line["string_code"]), int(line["dac_code"]), int(line["probes"])) == (
        out["string_code"], out["dac_code"], out["probes"])
    for name in ("f0_hz", "f0_error_pct", "peak_gain_db"):
        assert float(line[name]) == pytest.approx(out[name])
    phases = [word.split(":") for word in line["phases"].split()]
    assert len(phases) == out["probes"]
    assert [(s, d) for s, d, _ in phases[:2]] == [("5", "14"), ("6", "14")]
    f0 = model(F * 0.7)
    for s, d, phase in phases:
        assert float(phase) == pytest.approx(phase_at(f0(int(s), int(d))), abs=1e-4)


def test_failed_trim_still_writes_its_record(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F * 2.5))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert trim.main([]) == 1
    line = record_of(fake / "run")
    assert (line["corner"], line["sample"], line["result"]) == ("tt", "", "fail")
    assert "out of range" in line["error"] and "out of range" in capsys.readouterr().err
    assert line["string_code"] == line["dac_code"] == line["f0_hz"] == ""
    assert int(line["probes"]) == len(line["phases"].split()) >= 3


def test_spice_error_still_writes_its_record(fake, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake / "absent.sp"))
    assert trim.main([]) == 1
    line = record_of(fake / "run")
    assert line["result"] == "fail" and "no such file" in line["error"]
    assert (line["probes"], line["phases"]) == ("0", "")


# records of a run gathered by meisa.records

SMALL_CONFIG = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[spec]]
name = "f0"
figure = "trim.f0_error_pct"

[[spec]]
name = "yield"
figure = "trim.mismatch_pass"
samples = 2
corners = ["slow"]

[[spec]]
name = "thd"
figure = "tone.thd_dbc"
"""


@pytest.fixture
def run(tmp_path):
    """A run folder with the trim records of SMALL_CONFIG; slow sample 2 is out of range."""
    (tmp_path / "small.toml").write_text(SMALL_CONFIG)
    for corner, sample in records.points(tmp_path / "small.toml"):
        folder = tmp_path / "run" / "spec" / "trim" / records.folder_name(corner, sample)
        probes = {(3, 14): {"phase_deg": -20.0}, (4, 14): {"phase_deg": 30.0}}
        if sample == 2:
            trim.write_record(folder, corner, "2", {}, probes, TrimError("out of range: f0"))
            continue
        found = {"string": 3, "dac": 20, "gain": 17, "probes": 2, "gain_probes": 2,
                 "gain_step_db": 0.06}
        figures = trim.trimmed_figures(found, {"f0_hz": 52.1e3, "peak_gain_db": -0.3})
        trim.write_record(folder, corner, "" if sample is None else str(sample), figures, probes,
                          readings={16: 0.1, 18: -0.05, 17: 0.02})
    return tmp_path


def gathered(run, *options):
    """Exit code of meisa.records on the run folder, and the lines of its CSV."""
    out = run / "trim_codes.csv"
    code = records.main(["--run", str(run / "run"), "--config", str(run / "small.toml"),
                         "--out", str(out), *options])
    return code, out.read_text().splitlines() if out.is_file() else []


def test_records_points_of_the_signoff_configuration(monkeypatch):
    monkeypatch.chdir(trim.ROOT)
    found = records.points("signoff/meisa_band.toml")
    plain = [corner for corner, sample in found if sample is None]
    assert plain == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_hot_cap_low"]
    assert [point for point in found if point[1]] == [("ss_cold", n) for n in range(1, 41)]
    assert records.folder_name("ss_cold", 40) == "ss_cold_sample_40"
    assert records.points("signoff/meisa_band.toml", ["tt"], 0) == [("tt", None)]


def test_records_gathers_every_corner_and_sample(run):
    code, lines = gathered(run)
    assert code == 0
    assert lines[0].startswith("# generated by meisa/records.py (make trim-records)")
    assert "python3 -m meisa.records --run" in lines[1] and str(run / "run") in lines[2]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert [(row["corner"], row["sample"]) for row in rows] == [
        ("tt", ""), ("slow", ""), ("slow", "1"), ("slow", "2")]
    assert [row["result"] for row in rows] == ["pass", "pass", "pass", "fail"]
    assert "out of range" in rows[3]["error"]
    assert rows[0]["phases"] == "3:14:-20 4:14:30"
    assert rows[0]["gains"] == "16:0.1 18:-0.05 17:0.02" and rows[0]["gain_code"] == "17"
    assert rows[3]["gains"] == ""


def test_records_of_a_sim_run_are_narrowed(run):
    code, lines = gathered(run, "--corner", "tt", "--samples", "0")
    assert code == 1, "the slow runs are not in a run at tt alone"
    for name in ("slow", "slow_sample_1", "slow_sample_2"):
        for path in (run / "run" / "spec" / "trim" / name).iterdir():
            path.unlink()
        (run / "run" / "spec" / "trim" / name).rmdir()
    code, lines = gathered(run, "--corner", "tt", "--samples", "0")
    assert code == 0 and len(lines) == 3 + 1 + 1


def test_records_missing_one_fails(run, capsys):
    assert gathered(run)[0] == 0
    (run / "run" / "spec" / "trim" / "slow_sample_1" / trim.RECORD).unlink()
    code, lines = gathered(run)
    assert code == 1
    assert "slow_sample_1/trim_record.csv: no trim record" in capsys.readouterr().err
    assert len(lines) == 3 + 1 + 4, "the last good CSV is kept"


@pytest.mark.parametrize("old, new", [
    (",pass,,", ",pass,"),                      # a field short
    ("3:14:-20 ", "3:14 "),                     # a probe without its phase
    ("3:14:-20 ", "3:14:-20x "),                # a phase that is not a number
    ("52100", "nan"),                           # a trimmed f0 that is not a number
    (",3,20,", ",9,20,"),                       # a string code out of range
    (",20,17,", ",20,32,"),                     # a gain code out of range
    (",17,2,2,", ",17,3,2,"),                   # probes against the phases listed
    (",17,2,2,", ",17,2,1,"),                   # gain probes against the readings listed
    ("18:-0.05 ", "18: "),                      # a gain reading without its value
    (",0.06,", ",x,"),                          # a gain step that is not a number
    ("slow,1,", "slow,2,"),                     # another sample's record
    ("-0.3,0.06,pass", "-1.3,0.06,pass"),       # a pass that the rule fails
])
def test_records_garbled_one_fails(run, capsys, old, new):
    path = run / "run" / "spec" / "trim" / "slow_sample_1" / trim.RECORD
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert gathered(run)[0] == 1
    assert "slow_sample_1/trim_record.csv: " in capsys.readouterr().err


def test_records_unexpected_run_fails(run, capsys):
    (run / "run" / "spec" / "trim" / "slow_sample_3").mkdir()
    assert gathered(run)[0] == 1
    assert "slow_sample_3: not a trim run of this configuration" in capsys.readouterr().err


def test_records_without_a_run_folder_fails(tmp_path, capsys):
    (tmp_path / "small.toml").write_text(SMALL_CONFIG)
    assert gathered(tmp_path)[0] == 1
    assert "no such folder" in capsys.readouterr().err


# tester mode, against a synthetic part on stdin and stdout

class FakeTester:
    """A tester on a part of model f0 and peak gain peak(s, g) in dB: answers each printed
    "apply string S dac D gain G" with the gain and phase at 52 kHz, except at probe `at`,
    answered with the line `bad`."""

    def __init__(self, f0, bad=None, at=3, peak=lambda s, g: 0.0):
        self.f0, self.bad, self.at, self.peak = f0, bad, at, peak
        self.printed, self.asked = "", []

    def write(self, text):
        self.printed += text
        return len(text)

    def flush(self):
        pass

    def readline(self):
        s, d, g = map(int, re.fullmatch(r"apply string (\d) dac (\d+) gain (\d+)",
                                        self.printed.splitlines()[-1]).groups())
        self.asked.append((s, d, g))
        if self.bad is not None and len(self.asked) == self.at:
            return self.bad
        phase = phase_at(self.f0(s, d))
        gain_db = self.peak(s, g) + 20 * math.log10(math.cos(math.radians(phase)))
        return f"{gain_db:.6f} {phase:.6f}\n"


def on_tester(monkeypatch, part):
    monkeypatch.setattr(sys, "stdin", part)
    monkeypatch.setattr(sys, "stdout", part)
    return trim.main(["--tester"])


@pytest.mark.parametrize("f_mid", [F * 0.7, F * 1.3])
def test_tester_trims_slow_and_fast_parts(monkeypatch, f_mid):
    f0 = model(f_mid)
    part = FakeTester(f0)
    assert on_tester(monkeypatch, part) == 0
    out = printed(part.printed)
    assert list(out) == ["string_code", "dac_code", "gain_code", "probes", "gain_probes",
                         "phase_deg", "gain_db", "peak_gain_db", "gain_step_db"]
    s, d = int(out["string_code"]), int(out["dac_code"])
    assert within_half_step(f0, s, d)
    simulated = trimmed(f0)
    assert (s, d, out["probes"]) == (simulated["string"], simulated["dac"], simulated["probes"])
    assert len(part.asked) == len(set(part.asked)) == out["probes"] + out["gain_probes"]
    assert all(g == 16 for _, _, g in part.asked[:int(out["probes"])])
    applied = [line for line in part.printed.splitlines() if line.startswith("apply")]
    assert applied == [f"apply string {s} dac {d} gain {g}" for s, d, g in part.asked]
    assert out["phase_deg"] == pytest.approx(phase_at(f0(s, d)), abs=1e-5)
    assert out["gain_db"] == pytest.approx(20 * math.log10(math.cos(math.radians(
        out["phase_deg"]))), abs=1e-5)
    assert out["peak_gain_db"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("f0, message", [(model(F, a=1 / 1.15), "does not rise from string 5 to 6"),
                                         (model(F * 2.5), "out of range")])
def test_tester_trim_errors_exit_1(monkeypatch, capsys, f0, message):
    part = FakeTester(f0)
    assert on_tester(monkeypatch, part) == 1
    assert message in capsys.readouterr().err
    assert "string_code" not in part.printed


@pytest.mark.parametrize("bad, message", [
    ("", "end of input"),
    ("\n", "not two numbers"),
    ("-0.3\n", "not two numbers"),
    ("-0.3 12.5x\n", "not two numbers"),
    ("-0.3 12.5 deg\n", "not two numbers"),
    ("nan 12.5\n", "not finite"),
    ("-0.3 inf\n", "not finite"),
])
def test_tester_bad_line_exits_1(monkeypatch, capsys, bad, message):
    part = FakeTester(model(F * 0.7), bad)
    assert on_tester(monkeypatch, part) == 1
    s, d, g = part.asked[-1]
    assert len(part.asked) == 3
    err = capsys.readouterr().err
    assert message in err and f"string {s}, DAC {d}, gain {g}" in err
    assert "string_code" not in part.printed


@pytest.mark.parametrize("answers, message", [("tester_short.txt", "end of input"),
                                              ("tester_reversed.txt", "does not rise")])
def test_tester_from_the_command_line(answers, message):
    with open(CASES / answers) as source:
        done = subprocess.run([sys.executable, "-m", "meisa.trim", "--tester"], stdin=source,
                              capture_output=True, text=True, cwd=trim.ROOT)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout.splitlines()[:2] == ["apply string 5 dac 14 gain 16",
                                            "apply string 6 dac 14 gain 16"]
