import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from meisa import bench, measure, reach, trim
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
    with pytest.raises(TrimError, match="does not rise from string 3 to 4"):
        trimmed(model(F, a=1 / 1.15))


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
    assert trim.bits(5, 19) == {"str2": 1, "str1": 0, "str0": 1,
                                "dac4": 1, "dac3": 0, "dac2": 0, "dac1": 1, "dac0": 1}
    with pytest.raises(TrimError):
        trim.bits(8, 0)
    with pytest.raises(TrimError):
        trim.bits(0, 32)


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
    for name in ("probe", "sweep", "tone", "noise", "reference"):
        (tmp_path / "benches" / f"{name}.sp").write_text(f"* {name} bench\n.end\n")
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
    assert list(out) == ["string_code", "dac_code", "probes", "f0_hz", "f0_error_pct",
                         "peak_gain_db", "mismatch_pass"]
    f0 = model(F * 0.7)
    assert out["f0_hz"] == pytest.approx(f0(out["string_code"], out["dac_code"]), rel=1e-3)
    assert abs(out["f0_error_pct"]) < 0.5
    assert out["peak_gain_db"] == pytest.approx(0, abs=0.01)
    assert out["mismatch_pass"] == 1
    assert out["probes"] <= 15
    assert (fake / "run" / f"probe_3_14.log").is_file()


def test_main_flags_win_over_environment(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("SIGNOFF_HEADER", str(fake / "absent.sp"))
    assert trim.main(["--header", str(fake / "header.sp"), "--dir", str(fake / "other")]) == 0
    assert (fake / "other" / "probe_3_14.sp").is_file()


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


def test_bench_cascade_reports_f0_and_deviation(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    for name in ("probe", "reference"):
        (fake / "benches" / f"{name}.sp").write_text(
            f"* {name} bench\n.include $ROOT/benches/section.sp\n.end\n")
    assert bench.main(["cascade"]) == 0
    out = printed(capsys.readouterr().out)
    assert abs(out["f0_error_pct"]) < 0.5 and 0 < out["deviation_db"] < 1
    assert "benches/cascade.sp" in (fake / "run" / "cascade.sp").read_text()


def test_bench_missing_output_exits_1(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_NO_NOISE", "1")
    assert bench.main(["noise"]) == 1
    assert "output_uvrms missing" in capsys.readouterr().err


def test_probe_never_keeps_an_old_sweep(fake, monkeypatch):
    (fake / "run").mkdir()
    for name in ("sweep.txt", "sweep_3_14.txt"):
        (fake / "run" / name).write_text(" 1.0e4 1.0 1.0e4 1.0\n")
    # an ngspice run that prints its figures and writes nothing
    monkeypatch.setattr(trim.spice, "run", lambda deck, folder, name, expect=(): {
        "tone_hz": F, "gain_db": 0.0, "phase_deg": 0.0})
    with pytest.raises(trim.spice.SpiceError, match="sweep.txt: no such file"):
        trim.run_probe(fake / "header.sp", fake / "netlist.sp", fake / "run", 3, 14)
    with pytest.raises(trim.spice.SpiceError, match="sweep_3_14.txt: no such file"):
        trim.swept(fake / "run", 3, 14)
    (fake / "run" / "sweep.txt").write_text(" 1.0e4 1.0 1.0e4 1.0\n")
    with pytest.raises(trim.spice.SpiceError, match="sweep.txt: no such file"):
        trim.measure_sweep(fake / "header.sp", fake / "netlist.sp", fake / "run", 3, 14)


def test_probe_read_off_52k_raises(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    monkeypatch.setenv("FAKE_TONE_HZ", "52200")
    with pytest.raises(trim.spice.SpiceError, match="read at 52200"):
        trim.run_probe(fake / "header.sp", fake / "netlist.sp", fake / "run", 3, 14)


def test_swept_reads_the_probe_at_the_codes(fake, monkeypatch):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    for s, d in ((3, 14), (4, 14)):
        trim.run_probe(fake / "header.sp", fake / "netlist.sp", fake / "run", s, d)
    f0 = model(F)
    for s, d in ((4, 14), (3, 14)):
        assert trim.swept(fake / "run", s, d)["f0_hz"] == pytest.approx(f0(s, d), rel=2e-3)


def test_reach_table(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_F_MID", str(F))
    assert reach.main([]) == 0
    out = capsys.readouterr().out
    assert len(out.splitlines()) == 1 + 24 + 2
    figures = printed(out)
    f0 = model(F)
    assert figures["reach_low"] == pytest.approx(f0(0, 0) / F, rel=1e-3)
    assert figures["reach_high"] == pytest.approx(f0(7, 31) / F, rel=1e-3)

