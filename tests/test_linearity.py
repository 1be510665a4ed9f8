import math

import numpy as np
import pytest

from meisa import linearity
from meisa.linearity import compression_point

AMPLITUDES = (20, 50, 100, 150, 200, 250, 300, 400, 500, 700, 1000)


def limiter(amplitude, clip):
    """Gain in dB of a hard limiter at `clip` driven by a sine of peak `amplitude`:
    the describing function (2/pi)(asin r + r sqrt(1 - r^2)), r = clip/amplitude."""
    if amplitude <= clip:
        return 0.0
    r = clip / amplitude
    return 20 * math.log10(2 / math.pi * (math.asin(r) + r * math.sqrt(1 - r * r)))


def test_straight_line_crossing():
    # -1 dB reached exactly halfway from 200 to 250 mV
    gains = [-0.3, -0.3, -0.3, -0.5, -1.0, -1.6, -2.5]
    assert compression_point(AMPLITUDES[:7], gains) == pytest.approx(225)


def test_limiter_compresses_where_its_describing_function_says():
    # a limiter loses 1 dB at 1.26 times its clip level
    for clip in (100, 200, 400):
        grid = np.geomspace(20, 2000, 400)
        point = compression_point(grid, [limiter(a, clip) for a in grid])
        assert point == pytest.approx(1.26 * clip, rel=0.01)


def test_against_the_small_signal_gain_not_zero():
    gains = [-5.0, -5.2, -5.9, -6.1, -7.0]
    assert compression_point((20, 50, 100, 150, 200), gains) == pytest.approx(125)


def test_first_crossing_wins():
    assert compression_point((20, 100, 200, 300), [0, -2, 0, -2]) == pytest.approx(60)


def test_never_compressing_curve_gives_none():
    assert compression_point(AMPLITUDES, [0.0] * len(AMPLITUDES)) is None
    assert compression_point(AMPLITUDES, np.linspace(0, -0.99, len(AMPLITUDES))) is None
    assert compression_point(AMPLITUDES, np.linspace(0, 3, len(AMPLITUDES))) is None


@pytest.mark.parametrize("amplitudes, gains, message", [
    ((), (), "at least 2"),
    ((20,), (0.0,), "at least 2"),
    ((20, 50, 100), (0.0, -2.0), "equal lengths"),
    ((20, 50), (0.0, float("nan")), "not finite"),
    ((20, 50), (0.0, None), "not finite"),
    ((20, float("inf")), (0.0, -2.0), "not finite"),
    ((20, "fifty"), (0.0, -2.0), "numbers"),
    ((50, 20), (0.0, -2.0), "increasing"),
    ((20, 20), (0.0, -2.0), "increasing"),
    ((0, 20), (0.0, -2.0), "positive"),
    (((20, 50),), ((0.0, -2.0),), "one dimension"),
])
def test_missing_or_garbled_input_raises(amplitudes, gains, message):
    with pytest.raises(ValueError, match=message):
        compression_point(amplitudes, gains)


def test_drop_must_be_positive():
    with pytest.raises(ValueError, match="positive"):
        compression_point((20, 50), (0.0, -2.0), drop_db=0)


# bench, with the trim and the tone runs stood in for

def figures(text):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(linearity.trim, "trim", lambda *args: {"string": 4, "dac": 27, "gain": 16})
    return monkeypatch


def gains_of(gain):
    return lambda header, netlist, folder, codes, amplitude: {"gain_db": gain(amplitude),
                                                              "thd_dbc": -60.0}


def test_bench_reports_the_compression_point(stand_in, capsys):
    stand_in.setattr(linearity, "tone", gains_of(lambda a: -0.3 + limiter(a, 150)))
    assert linearity.main([]) == 0
    out = figures(capsys.readouterr().out)
    assert (out["string_code"], out["dac_code"]) == (4, 27)
    assert out["gain_db_1000mv"] == pytest.approx(-0.3 + limiter(1000, 150))
    assert out["compression_in_mv"] == pytest.approx(1.26 * 150, rel=0.05)
    assert out["compression_out_mv"] == pytest.approx(out["compression_in_mv"] * 10 ** (-1.3 / 20))


def test_bench_says_plainly_when_nothing_compresses(stand_in, capsys):
    stand_in.setattr(linearity, "tone", gains_of(lambda a: -0.3))
    assert linearity.main([]) == 0
    out = capsys.readouterr().out
    assert "compression: none up to 1000 mV" in out
    assert "compression_in_mv" not in out


def test_bench_fails_when_a_tone_run_fails(stand_in, capsys):
    def tone(header, netlist, folder, codes, amplitude):
        if amplitude == 700:
            raise linearity.spice.SpiceError("ngspice exit 1")
        return {"gain_db": -0.3, "thd_dbc": -60.0}

    stand_in.setattr(linearity, "tone", tone)
    assert linearity.main([]) == 1
    captured = capsys.readouterr()
    assert "tone at 700 mV: ngspice exit 1" in captured.err
    assert "gain_db_1000mv" in captured.out and "gain_db_700mv" not in captured.out


def test_bench_fails_without_the_smallest_tone(stand_in, capsys):
    def tone(header, netlist, folder, codes, amplitude):
        if amplitude == 20:
            raise ValueError("gain undefined")
        return {"gain_db": -0.3, "thd_dbc": -60.0}

    stand_in.setattr(linearity, "tone", tone)
    assert linearity.main([]) == 1
    assert "no compression point without the 20 mV tone" in capsys.readouterr().err


# one tone run, with ngspice stood in for

def write_tone(folder, gain, phase_deg, hd3):
    t = np.arange(30 * 100 + 1) / (100 * 52e3)
    vin = 0.1 * np.cos(2 * np.pi * 52e3 * t)
    vout = (0.1 * gain * np.cos(2 * np.pi * 52e3 * t + math.radians(phase_deg))
            + 0.1 * gain * hd3 * np.cos(6 * np.pi * 52e3 * t))
    np.savetxt(folder / "tone.txt", np.column_stack([t, vin, t, vout]))


@pytest.fixture
def tone_root(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tone.sp").write_text("* tone bench\n.end\n")
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n")
    monkeypatch.setattr(linearity.trim, "ROOT", tmp_path)
    return tmp_path


def test_tone_reads_gain_phase_and_thd(tone_root, monkeypatch):
    decks = []

    def run(deck, folder, name, expect=()):
        decks.append(deck)
        write_tone(folder, 0.5, -30, 0.01)
        return {}

    monkeypatch.setattr(linearity.spice, "run", run)
    folder = tone_root / "run"
    folder.mkdir()
    found = linearity.tone(tone_root / "header.sp", tone_root / "netlist.sp", folder,
                           {"string": 5, "dac": 12, "gain": 16}, 150)
    assert found["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["phase_deg"] == pytest.approx(-30, abs=0.01)
    assert found["thd_dbc"] == pytest.approx(-40, abs=0.01)
    assert "tone_peak=0.15" in decks[0] and "str2=1" in decks[0]
    assert (folder / "tone_150mv.txt").is_file() and not (folder / "tone.txt").exists()


def test_tone_never_reads_an_old_record(tone_root, monkeypatch):
    folder = tone_root / "run"
    folder.mkdir()
    write_tone(folder, 0.5, -30, 0.01)
    (folder / "tone_150mv.txt").write_text((folder / "tone.txt").read_text())
    monkeypatch.setattr(linearity.spice, "run", lambda deck, folder, name, expect=(): {})
    with pytest.raises(linearity.spice.SpiceError, match="tone.txt: no such file"):
        linearity.tone(tone_root / "header.sp", tone_root / "netlist.sp", folder,
                       {"string": 5, "dac": 12, "gain": 16}, 150)
