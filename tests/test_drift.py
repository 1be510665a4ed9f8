import pytest

from meisa import drift
from meisa.drift import DriftError

LOG = """Circuit: * meisa bench sweep
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


def test_conditions_and_labels():
    points = drift.conditions()
    assert points[:5] == [(-40, 1.8), (0, 1.8), (27, 1.8), (60, 1.8), (85, 1.8)]
    assert points[5:] == [(27, 1.62), (27, 1.98)]
    assert [drift.label(*point) for point in points] == ["m40c", "0c", "27c", "60c", "85c",
                                                         "1v62", "1v98"]


def test_override_comes_after_the_header_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    path = drift.overridden(header, tmp_path / "m40c", -40, 1.8)
    lines = path.read_text().splitlines()
    assert lines[:3] == ["* tt", ".temp 27", ".param vdd=1.8"]
    assert lines[-2:] == [".temp -40", ".param vdd=1.8"]
    path = drift.overridden(header, tmp_path / "1v62", 27, 1.62)
    assert path.read_text().splitlines()[-1] == ".param vdd=1.62"


def test_temperature_read_from_the_log(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text(LOG)
    assert drift.analysed_at(LOG) == [-40, -40]
    drift.check_temperature(log, -40)
    with pytest.raises(DriftError, match="analysis at -40 C, 85 C was set"):
        drift.check_temperature(log, 85)


def test_a_log_without_a_temperature_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("Circuit: * meisa bench sweep\n")
    with pytest.raises(DriftError, match="no analysis temperature"):
        drift.check_temperature(log, 27)
    with pytest.raises(OSError):
        drift.check_temperature(tmp_path / "absent.log", 27)


def test_one_stray_analysis_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text(LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(DriftError, match="analysis at 27 C"):
        drift.check_temperature(log, -40)


# one point, with ngspice stood in for

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "drift_point.sp").write_text("* drift point\n.end\n")
    (tmp_path / "header.sp").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "netlist.sp").write_text("* netlist\n")
    monkeypatch.setattr(drift.trim, "ROOT", tmp_path)
    return tmp_path


def stand_in_runs(monkeypatch, temp, supply):
    """ngspice that analyses at temp and reads the supply back as supply."""
    def run(deck, folder, name, expect=()):
        (folder / f"{name}.log").write_text(
            f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n")
        return {"supply_v": supply, "output_cm_v": 0.3, "string_gate_v": 1.3, "idd_ua": 88.0,
                "other": 1.0}

    def sweep(header, netlist, folder, s, d, params=None, g=16):
        run("", folder, f"sweep_{s}_{d}_{g}")
        return {"f0_hz": 61880.0, "peak_gain_db": -0.05}

    monkeypatch.setattr(drift.spice, "run", run)
    monkeypatch.setattr(drift, "measure_sweep", sweep)


def test_point_reports_untrimmed_figures(stand_in, monkeypatch):
    stand_in_runs(monkeypatch, -40, 1.8)
    found = drift.point(stand_in / "header.sp", stand_in / "netlist.sp", stand_in / "run",
                        {"string": 5, "dac": 12, "gain": 16}, -40, 1.8)
    assert found["f0_error_pct"] == pytest.approx(19.0)
    assert set(found) == {"f0_hz", "f0_error_pct", "peak_gain_db", "supply_v", "output_cm_v",
                          "string_gate_v", "idd_ua"}
    assert (stand_in / "run" / "m40c" / "header.spice").read_text().endswith(
        ".temp -40\n.param vdd=1.8\n")


def test_point_fails_when_the_override_did_nothing(stand_in, monkeypatch):
    stand_in_runs(monkeypatch, 27, 1.8)
    with pytest.raises(DriftError, match="analysis at 27 C, -40 C was set"):
        drift.point(stand_in / "header.sp", stand_in / "netlist.sp", stand_in / "run",
                    {"string": 5, "dac": 12, "gain": 16}, -40, 1.8)
    with pytest.raises(DriftError, match="supply at 1.8 V, 1.62 V was set"):
        drift.point(stand_in / "header.sp", stand_in / "netlist.sp", stand_in / "run",
                    {"string": 5, "dac": 12, "gain": 16}, 27, 1.62)


# largest change from the 27 C point

def test_largest_change_known_answer():
    f0 = {"27c": 52000.0, "m40c": 53560.0, "85c": 51220.0, "1v62": 51948.0}
    assert drift.largest_change(f0, "27c") == pytest.approx(3.0)
    f0 = {"27c": 52000.0, "m40c": 50440.0, "85c": 52780.0}
    assert drift.largest_change(f0, "27c") == pytest.approx(3.0)


def test_largest_change_picks_the_worst_in_either_order():
    low_first = {"27c": 50000.0, "m40c": 49000.0, "85c": 52000.0}
    high_first = {"27c": 50000.0, "m40c": 52000.0, "85c": 49000.0}
    assert drift.largest_change(low_first, "27c") == pytest.approx(4.0)
    assert drift.largest_change(high_first, "27c") == pytest.approx(4.0)


def test_largest_change_needs_the_reference_and_another_point():
    with pytest.raises(DriftError, match="no f0 at 27c"):
        drift.largest_change({"m40c": 53000.0, "85c": 51000.0}, "27c")
    with pytest.raises(DriftError, match="no f0 at 27c"):
        drift.largest_change({"27c": 52000.0}, "27c")
