import os
import stat
import sys
from pathlib import Path

import pytest

from meisa import codes, drift, spice
from meisa.drift import DriftError

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "drift_header.sp"
LOG = """Circuit: * meisa bench drift
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""
TRACKING_5_12 = {"vdd": 1, "vref": 1, "vstr2": 1, "vstr1": 0, "vstr0": 1, "vdac4": 0,
                 "vdac3": 1, "vdac2": 1, "vdac1": 0, "vdac0": 0, "vgain4": 1, "vgain3": 0,
                 "vgain2": 0, "vgain1": 0, "vgain0": 0, "viref_sel": 1, "vpd": 0,
                 "vbuf_off": 0}


# POINTS AND LABELS

def test_conditions_and_labels():
    points = drift.conditions()
    assert points[:5] == [(-40, 1.8), (0, 1.8), (27, 1.8), (60, 1.8), (85, 1.8)]
    assert points[5:7] == [(27, 1.62), (27, 1.98)]
    assert points[7:] == [(-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]
    assert [drift.label(*point) for point in points] == [
        "m40c", "0c", "27c", "60c", "85c", "1v62", "1v98",
        "m40c_1v62", "m40c_1v98", "85c_1v62", "85c_1v98"]


def test_supply_only_runs_the_two_supply_points():
    assert drift.conditions(supply_only=True) == [(27, 1.8), (27, 1.62)]


def test_override_comes_after_the_header_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    path = drift.overridden(header, tmp_path / "m40c", -40, 1.8)
    lines = path.read_text().splitlines()
    assert lines[:3] == ["* tt", ".temp 27", ".param vdd=1.8"]
    assert lines[-2:] == [".temp -40", ".param vdd=1.8"]
    path = drift.overridden(header, tmp_path / "1v62", 27, 1.62)
    assert path.read_text().splitlines()[-1] == ".param vdd=1.62"


# CODES

def test_codes_parsed_in_order():
    assert drift.parse_codes("7:7,2:31") == [{"string": 7, "dac": 7, "gain": 16},
                                             {"string": 2, "dac": 31, "gain": 16}]
    assert drift.parse_codes(" 0:0 ") == [{"string": 0, "dac": 0, "gain": 16}]
    assert drift.code_name({"string": 2, "dac": 31, "gain": 16}) == "2_31"


@pytest.mark.parametrize("text, message", [
    ("7-7", "is not string:dac"), ("7:", "is not string:dac"), ("a:b", "is not string:dac"),
    ("", "is not string:dac"), ("7:7,,2:31", "is not string:dac"), ("7:7:1", "not string:dac"),
    ("-1:3", "is not string:dac"), ("8:0", "out of range"), ("0:32", "out of range"),
    ("7:7,7:7", "given twice")])
def test_garbled_or_out_of_range_codes_fail(text, message):
    with pytest.raises(DriftError, match=message):
        drift.parse_codes(text)


# SOURCES THAT FOLLOW THE SUPPLY

def test_followers_of_a_deck_and_its_includes():
    lines = drift.deck_lines((CASES / "drift_deck.sp").read_text().replace(
        "$ROOT", str(drift.ROOT)), HEADER)
    assert drift.followers(lines, {"str0": 1, "pd": 0}) == {
        "vstr0": 1, "vpd": 0, "vdd": 1, "vref": 1}


def test_followers_of_the_drift_deck():
    values = codes.deck_params(5, 12, codes.mode(True))
    deck = spice.compose(drift.ROOT / "benches" / "drift.sp", HEADER,
                         CASES / "drift_netlist.sp", drift.ROOT, values, "section", drift.SECTION)
    assert drift.followers(drift.deck_lines(deck, HEADER), values) == TRACKING_5_12


def test_a_derived_supply_fails():
    lines = drift.deck_lines((CASES / "drift_derived.sp").read_text().replace(
        "$ROOT", str(drift.ROOT)), HEADER)
    with pytest.raises(DriftError, match="cannot set the supply between points: 'vhalf"):
        drift.followers(lines, {"str0": 1, "pd": 0})


@pytest.mark.parametrize("line, message", [
    ("bsupply x 0 v={vdd}", "cannot set the supply"),
    ("isupply x 0 {vdd*pd}", "cannot set the supply"),
    (".param half={vdd/2}", "cannot set the supply"),
    ("vtwice x 0 {2*vdd}", "cannot set the supply"),
    ("vcode x 0 {vdd*nosuch}", "nosuch, which is no parameter")])
def test_any_other_use_of_vdd_fails(line, message):
    with pytest.raises(DriftError, match=message):
        drift.followers(spice.logical_lines(f"vdd vdd 0 {{vdd}}\n{line}\n"), {"pd": 0})


def test_a_deck_without_a_follower_fails():
    with pytest.raises(DriftError, match="no source follows"):
        drift.followers(spice.logical_lines("vdd vdd 0 1.8\n"), {})


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(OSError):
        drift.deck_lines(f'.include "{tmp_path / "absent.sp"}"\n', HEADER)


def test_settings_set_the_temperature_and_every_follower():
    assert drift.settings(-40, 1.62, {"vdd": 1, "vstr1": 0, "vstr2": 1}) == [
        "option temp=-40", "alter vdd dc = 1.62", "alter vstr1 dc = 0", "alter vstr2 dc = 1.62"]
    assert drift.readback({"vdd": 1, "vpd": 0}) == ["print @vdd[dc]", "print @vpd[dc]"]


# CHECKS OF EACH POINT

def test_temperature_read_from_the_output():
    assert drift.analysed_at(LOG) == [-40, -40]
    drift.check_temperature(LOG, -40, "m40c")
    with pytest.raises(DriftError, match="m40c: analysis at -40 C, 85 C was set"):
        drift.check_temperature(LOG, 85, "m40c")


def test_output_without_a_temperature_fails():
    with pytest.raises(DriftError, match="no analysis temperature"):
        drift.check_temperature("Circuit: * meisa bench drift\n", 27, "27c")


def test_one_stray_analysis_fails():
    with pytest.raises(DriftError, match="analysis at 27 C"):
        drift.check_temperature(LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27\n", -40,
                                "m40c")


def test_supply_read_back():
    sources = {"vdd": 1, "vpd": 0, "vstr2": 1}
    read = {"supply_v": 1.6204, "@vdd[dc]": 1.62, "@vpd[dc]": 0.0, "@vstr2[dc]": 1.62}
    drift.check_supply(read, sources, 1.62, "1v62")
    with pytest.raises(DriftError, match=r"1v62: v\(vdd\) at 1.8 V, 1.62 V was set"):
        drift.check_supply({**read, "supply_v": 1.8}, sources, 1.62, "1v62")
    with pytest.raises(DriftError, match="vstr2 at 1.8 V, 1.62 V was set"):
        drift.check_supply({**read, "@vstr2[dc]": 1.8}, sources, 1.62, "1v62")
    with pytest.raises(DriftError, match="vpd at 1.62 V, 0 V was set"):
        drift.check_supply({**read, "@vpd[dc]": 1.62}, sources, 1.62, "1v62")
    with pytest.raises(DriftError, match="vstr2 was not read back"):
        drift.check_supply({k: v for k, v in read.items() if k != "@vstr2[dc]"}, sources,
                           1.62, "1v62")
    with pytest.raises(DriftError, match=r"v\(vdd\) was not read back"):
        drift.check_supply({k: v for k, v in read.items() if k != "supply_v"}, sources, 1.62,
                           "1v62")


# FIGURES

def test_largest_change_known_answer():
    f0 = {"27c": 52000.0, "m40c": 53560.0, "85c": 51220.0, "1v62": 51948.0}
    assert drift.largest_change(f0, "27c") == pytest.approx(3.0)
    f0 = {"27c": 52000.0, "m40c": 50440.0, "85c": 52780.0}
    assert drift.largest_change(f0, "27c") == pytest.approx(3.0)


def test_largest_change_picks_the_worst_in_either_order():
    low_first = {"27c": 50000.0, "m40c": 49000.0, "85c_1v62": 52000.0}
    high_first = {"27c": 50000.0, "m40c": 52000.0, "85c_1v62": 49000.0}
    assert drift.largest_change(low_first, "27c") == pytest.approx(4.0)
    assert drift.largest_change(high_first, "27c") == pytest.approx(4.0)


def test_largest_change_needs_the_reference_and_another_point():
    with pytest.raises(DriftError, match="no f0 at 27c"):
        drift.largest_change({"m40c": 53000.0, "85c": 51000.0}, "27c")
    with pytest.raises(DriftError, match="no f0 at 27c"):
        drift.largest_change({"27c": 52000.0}, "27c")


def test_supply_change_is_signed():
    assert drift.supply_change({"27c": 50000.0, "1v62": 49850.0}) == pytest.approx(-0.3)
    assert drift.supply_change({"27c": 50000.0, "1v62": 50150.0, "1v98": 40000.0}) == \
        pytest.approx(0.3)


def test_supply_change_needs_both_points():
    with pytest.raises(DriftError, match="no f0 at 27c or at 1v62"):
        drift.supply_change({"27c": 50000.0, "1v98": 50100.0})
    with pytest.raises(DriftError, match="no f0 at 27c or at 1v62"):
        drift.supply_change({"1v62": 50000.0})


def test_worst_keeps_the_sign_in_either_order():
    assert drift.worst([-0.6, 0.4]) == -0.6
    assert drift.worst([0.4, -0.6]) == -0.6
    assert drift.worst([0.5, -0.2]) == 0.5
    assert drift.worst([-0.2, 0.5]) == 0.5
    with pytest.raises(DriftError, match="no value"):
        drift.worst([])


def test_summary_known_answer():
    found = {name: {"f0_hz": f0} for name, f0 in
             (("m40c", 51000.0), ("27c", 50000.0), ("1v62", 49800.0), ("85c_1v62", 48500.0))}
    assert drift.summary(found, supply_only=False) == pytest.approx({
        "f0_change_pct_at_m40c": 2.0, "f0_change_pct_at_1v62": -0.4,
        "f0_change_pct_at_85c_1v62": -3.0, "f0_drift_pct": 3.0, "f0_supply_pct": -0.4})
    supply = {name: found[name] for name in ("27c", "1v62")}
    assert drift.summary(supply, supply_only=True) == pytest.approx({
        "f0_change_pct_at_1v62": -0.4, "f0_supply_pct": -0.4})


def test_table_lines_up_and_prints_no_figure():
    text = drift.table(["code", "largest", "m40c"], [["7_7", 2.634, -2.6], ["2_31", 0.5, 0.25]],
                       "{:+.2f}")
    assert text.splitlines() == ["code  largest   m40c",
                                 "7_7     +2.63  -2.60",
                                 "2_31    +0.50  +0.25"]
    assert spice.parse_figures(text) == {}


# ONE PROCESS, WITH NGSPICE STOOD IN FOR

def f0_at(temp, vdd, s=5, d=12):
    """f0 of the stand-in, tests/cases/fake_drift_ngspice.py."""
    slope, supply = 0.002 * (1 + s / 10), 0.05 * (1 - d / 16)
    return 50e3 * (1 - slope * (temp - 27)) * (1 + supply * (vdd - 1.8))


def change(temp, vdd, s=5, d=12):
    return 100 * (f0_at(temp, vdd, s, d) / f0_at(27, 1.8, s, d) - 1)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" '
                      f'"{CASES / "fake_drift_ngspice.py"}" "$@"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    for name in ("FAKE_STUCK_TEMP", "FAKE_STUCK_SOURCE", "FAKE_NO_DEVICE", "FAKE_DIE_AT",
                 "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def run(folder, points, codes=None):
    return drift.run_points(HEADER, CASES / "drift_netlist.sp", folder,
                            codes or {"string": 5, "dac": 12, "gain": 16}, points,
                            drift.mode(True))


def test_every_point_in_one_process(stand_in):
    found, failed = run(stand_in / "run", drift.conditions())
    assert failed == {}
    assert list(found) == [drift.label(*point) for point in drift.conditions()]
    for temp, vdd in drift.conditions():
        figures = found[drift.label(temp, vdd)]
        assert figures["f0_hz"] == pytest.approx(f0_at(temp, vdd), rel=1e-5)
        assert figures["supply_v"] == pytest.approx(vdd)
        assert figures["reference_ua"] == pytest.approx(1.0 + 0.003 * (temp - 27))
    assert found["m40c_1v62"]["f0_error_pct"] == pytest.approx(
        100 * (f0_at(-40, 1.62) / 52e3 - 1), abs=0.01)
    # the crossing at -40 C and 1.98 V is the worst point
    summary = drift.summary(found, supply_only=False)
    assert summary["f0_drift_pct"] == pytest.approx(20.370, abs=0.01)
    assert summary["f0_supply_pct"] == pytest.approx(-0.225, abs=0.01)
    assert summary["f0_change_pct_at_85c_1v98"] == pytest.approx(-17.214, abs=0.01)
    log = (stand_in / "run" / "drift.log").read_text()
    assert log.count("option temp=") == len(drift.conditions())
    assert "alter viref_sel dc = 1.98" in log and "alter vstr1 dc = 0" in log
    assert (stand_in / "run" / "sweep_85c_1v62.txt").is_file()


def test_a_temperature_that_did_not_change_fails_every_other_point(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_STUCK_TEMP", "1")
    found, failed = run(stand_in / "run", drift.conditions())
    assert set(found) == {"27c", "1v62", "1v98"}
    assert "analysis at 27 C, -40 C was set" in failed["m40c"]
    assert "analysis at 27 C, 85 C was set" in failed["85c_1v98"]


def test_a_source_left_at_the_old_supply_fails(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_STUCK_SOURCE", "vdac3")
    found, failed = run(stand_in / "run", [(27, 1.8), (27, 1.62)])
    assert list(found) == ["27c"]
    assert "vdac3 at 1.8 V, 1.62 V was set" in failed["1v62"]


def test_a_missing_device_fails_the_point(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_NO_DEVICE", "xref.xmirror_out_cas")
    found, failed = run(stand_in / "run", [(27, 1.8)])
    assert found == {}
    assert "no such device" in failed["27c"]


def test_a_process_that_dies_fails_every_point(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_DIE_AT", "2")
    with pytest.raises(spice.SpiceError):
        run(stand_in / "run", [(27, 1.8), (85, 1.8), (-40, 1.8)])
    found, failed = drift.run_codes(HEADER, CASES / "drift_netlist.sp", stand_in / "again",
                                    {"string": 5, "dac": 12, "gain": 16},
                                    [(27, 1.8), (85, 1.8)],
                                    drift.mode(True))
    assert found == {} and "all points" in failed


# T FROM THE OTA BENCH

def ota_stand_in(monkeypatch, temp, supply):
    def figures(header, netlist, folder, s, d, name="ota", params=None, g=16):
        assert (s, d, g) == (5, 12, 16) and params == {"iref_sel": 1}
        assert Path(header).read_text().endswith(".param vdd=1.62\n")
        (Path(folder) / f"{name}.log").write_text(
            f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n")
        return {"degeneration_t_hi": 3.1, "supply_v": supply}
    monkeypatch.setattr(drift.blocks, "ota_figures", figures)


def test_degeneration_at_the_point(tmp_path, monkeypatch):
    ota_stand_in(monkeypatch, -40, 1.62)
    codes = {"string": 5, "dac": 12, "gain": 16}
    assert drift.degeneration(HEADER, CASES / "drift_netlist.sp", tmp_path, codes, -40, 1.62,
                              {"iref_sel": 1}) == 3.1
    assert (tmp_path / "m40c_1v62" / "header.spice").read_text().endswith(
        ".temp -40\n.param vdd=1.62\n")


def test_degeneration_at_the_wrong_temperature_or_supply_fails(tmp_path, monkeypatch):
    ota_stand_in(monkeypatch, 27, 1.62)
    with pytest.raises(DriftError, match="analysis at 27 C, -40 C was set"):
        drift.degeneration(HEADER, CASES / "drift_netlist.sp", tmp_path,
                           {"string": 5, "dac": 12, "gain": 16}, -40, 1.62, {"iref_sel": 1})
    ota_stand_in(monkeypatch, -40, 1.8)
    with pytest.raises(DriftError, match=r"v\(vdd\) at 1.8 V, 1.62 V was set"):
        drift.degeneration(HEADER, CASES / "drift_netlist.sp", tmp_path,
                           {"string": 5, "dac": 12, "gain": 16}, -40, 1.62, {"iref_sel": 1})


# THE COMMAND

def command(folder, *options):
    return ["--header", str(HEADER), "--netlist", str(CASES / "drift_netlist.sp"),
            "--dir", str(folder), *options]


def test_forced_codes_side_by_side(stand_in, capsys):
    assert drift.main(command(stand_in / "run", "--tracking", "--codes", "7:7,2:31")) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    for s, d in ((7, 7), (2, 31)):
        code = f"{s}_{d}"
        for temp, vdd in drift.conditions()[:2] + drift.conditions()[3:]:
            assert printed[f"f0_change_pct_at_{drift.label(temp, vdd)}_{code}"] == \
                pytest.approx(change(temp, vdd, s, d), abs=0.01)
        assert printed[f"f0_hz_at_27c_{code}"] == pytest.approx(50e3, rel=1e-5)
        assert printed[f"reference_ua_at_85c_1v62_{code}"] == pytest.approx(1.174)
        assert (stand_in / "run" / f"codes_{code}" / "drift.log").is_file()
    assert "string_code" not in printed and "f0_hz_at_27c" not in printed
    assert "alter vstr2 dc = 1.8" in (stand_in / "run" / "codes_7_7" / "drift.log").read_text()
    assert "alter vstr2 dc = 0" in (stand_in / "run" / "codes_2_31" / "drift.log").read_text()


@pytest.mark.parametrize("codes", ["7:7,2:31", "2:31,7:7"])
def test_the_worst_code_sets_the_overall_figures(stand_in, capsys, codes):
    # 7:7 drifts the most with temperature, and 2:31 moves the most with the supply, upward
    assert drift.main(command(stand_in / "run", "--codes", codes)) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    assert change(-40, 1.98, 7, 7) == pytest.approx(23.40, abs=0.01)
    assert printed["f0_drift_pct_7_7"] == pytest.approx(change(-40, 1.98, 7, 7), abs=0.01)
    assert printed["f0_drift_pct_2_31"] == pytest.approx(change(-40, 1.62, 2, 31), abs=0.01)
    assert printed["f0_drift_pct"] == pytest.approx(printed["f0_drift_pct_7_7"])
    assert printed["f0_supply_pct_7_7"] == pytest.approx(-0.50625, abs=0.01)
    assert printed["f0_supply_pct_2_31"] == pytest.approx(0.84375, abs=0.01)
    assert printed["f0_supply_pct"] == pytest.approx(printed["f0_supply_pct_2_31"])


def trimmed_at(temp):
    """A stand-in for the trim that lands on string 4, DAC 14 and logs an analysis at temp."""
    def trim(header, netlist, folder, params=None):
        (folder / "probe.log").write_text(f"Doing analysis at TEMP = {temp:f}\n")
        return {"string": 4, "dac": 14, "gain": 16, "phase_deg": 0.2, "probes": 3}
    return trim


def test_supply_only_after_the_trim(stand_in, monkeypatch, capsys):
    monkeypatch.setattr(drift.trim, "trim", trimmed_at(27))
    assert drift.main(command(stand_in / "run", "--supply-only")) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    assert printed["string_code"] == 4 and printed["dac_code"] == 14
    assert printed["f0_supply_pct"] == pytest.approx(-0.1125, abs=0.01)
    assert "f0_drift_pct" not in printed and "f0_hz_at_m40c" not in printed
    assert "alter viref_sel dc = 0" in (stand_in / "run" / "points" / "drift.log").read_text()


def test_a_trim_at_another_temperature_fails(stand_in, monkeypatch, capsys):
    monkeypatch.setattr(drift.trim, "trim", trimmed_at(-40))
    assert drift.main(command(stand_in / "run", "--supply-only")) == 1
    assert "trim: analysis at -40 C, 27 C was set" in capsys.readouterr().err


def test_ota_figures_beside_each_point(stand_in, monkeypatch, capsys):
    calls = []

    def figures(header, netlist, folder, s, d, name="ota", params=None, g=16):
        text = Path(header).read_text()
        temp = float(text.split(".temp ")[-1].split()[0])
        supply = float(text.split(".param vdd=")[-1].split()[0])
        calls.append((temp, supply))
        (Path(folder) / f"{name}.log").write_text(f"Doing analysis at TEMP = {temp:f}\n")
        return {"degeneration_t_hi": 3.0 + temp / 100, "supply_v": supply}
    monkeypatch.setattr(drift.blocks, "ota_figures", figures)
    assert drift.main(command(stand_in / "run", "--codes", "3:16", "--ota")) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    assert calls == drift.conditions()
    assert printed["degeneration_t_hi_at_m40c_3_16"] == pytest.approx(2.6)
    assert printed["degeneration_t_hi_at_85c_1v98_3_16"] == pytest.approx(3.85)


def test_ota_at_a_mismatch_sample_fails(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert drift.main(command(stand_in / "run", "--codes", "3:16", "--ota")) == 1
    assert "mismatch sample" in capsys.readouterr().err


@pytest.mark.parametrize("codes, message", [("7:7,2:32", "out of range"),
                                            ("7:7;2:31", "is not string:dac")])
def test_bad_codes_fail_with_a_message(stand_in, capsys, codes, message):
    assert drift.main(command(stand_in / "run", "--codes", codes)) == 1
    assert message in capsys.readouterr().err
    assert not (stand_in / "run").exists()


def test_no_workers_fails(stand_in, capsys):
    assert drift.main(command(stand_in / "run", "--codes", "7:7", "--jobs", "0")) == 1
    assert "--jobs 0" in capsys.readouterr().err


def test_a_failed_point_fails_the_run_without_overall_figures(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_NO_DEVICE", "xdac.xvs_cas")
    assert drift.main(command(stand_in / "run", "--codes", "7:7", "--supply-only")) == 1
    out, err = capsys.readouterr()
    assert "f0_supply_pct" not in spice.parse_figures(out)
    assert "7_7, 27c" in err and "2 points failed" in err
