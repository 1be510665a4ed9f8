import os
import stat
from pathlib import Path

import numpy as np
import pytest

from meisa import spice
from meisa.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def fake_ngspice(folder, monkeypatch, body):
    """An executable named ngspice first on PATH."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_parse_figures():
    text = ("Circuit: * bench\ngain_db = -0.312\nx = 1.2e-05\n"
            "g                   =  -6.429376e+00\nNo. of Data Rows : 1\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nlabel = word\n")
    assert spice.parse_figures(text) == {"gain_db": -0.312, "x": 1.2e-05, "g": -6.429376}


def test_run_parses_stdout_and_writes_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch,
                 'echo "gain_db = -0.312"\necho "phase_deg = 4.5e+00"\necho "note" >&2\n')
    figures = spice.run("* deck\n.end\n", tmp_path / "run", "probe_3_14",
                        expect=("gain_db", "phase_deg"))
    assert figures == {"gain_db": -0.312, "phase_deg": 4.5}
    assert (tmp_path / "run" / "probe_3_14.sp").read_text() == "* deck\n.end\n"
    log = (tmp_path / "run" / "probe_3_14.log").read_text()
    assert "gain_db = -0.312" in log and "note" in log


def test_run_nonzero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, 'echo "gain_db = 1"\nexit 3\n')
    with pytest.raises(SpiceError, match="exit 3"):
        spice.run("* deck\n.end\n", tmp_path, "bad", expect=("gain_db",))


def test_run_missing_figure_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, 'echo "gain_db = 1"\n')
    with pytest.raises(SpiceError, match="phase_deg missing"):
        spice.run("* deck\n.end\n", tmp_path, "short", expect=("gain_db", "phase_deg"))


def test_run_nan_figure_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, 'echo "gain_db = nan"\n')
    with pytest.raises(SpiceError, match="not finite"):
        spice.run("* deck\n.end\n", tmp_path, "nan", expect=("gain_db",))


def test_run_error_line_raises_despite_exit_0(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch,
                 'echo "gain_db = 1"\necho "Error: measure  fpk  when(WHEN) : out of interval"\n')
    with pytest.raises(SpiceError, match="out of interval"):
        spice.run("* deck\n.end\n", tmp_path, "failed_meas", expect=("gain_db",))


def test_run_sets_root_and_spiceinit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch,
                 'echo "root_is_project = $(test "$ROOT" = "%s" && echo 1 || echo 0)"\n'
                 'grep -q "ngbehavior=hsa" .spiceinit && echo "hsa = 1"\n' % ROOT)
    figures = spice.run("* deck\n.end\n", tmp_path / "run", "env", expect=("hsa",))
    assert figures == {"root_is_project": 1.0, "hsa": 1.0}


def test_read_columns_pairs():
    scale, (a, b) = spice.read_columns(CASES / "wrdata_good.txt")
    assert np.array_equal(scale, [1e3, 2e3, 3e3])
    assert np.array_equal(a, [0.25, 0.26, 0.27])
    assert np.array_equal(b, [0.5, 0.4, 0.3])


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_ragged.txt", "columns"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_scales.txt", "scale column 3"),
    ("wrdata_odd.txt", "pairs"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_absent.txt", "no such file"),
])
def test_read_columns_bad_input_raises(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_columns(CASES / name)


def test_compose():
    deck = spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                         CASES / "divider_netlist.sp", ROOT, {"rtop": 3000, "va": 0.5})
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f'.include "{CASES.resolve() / "divider_header.sp"}"'
    assert lines[2] == f'.include "{CASES.resolve() / "divider_netlist.sp"}"'
    assert lines[3] == ".param rtop=3000 va=0.5"
    assert lines[4] == f"* divider test bench: echoes the divided voltage; root {ROOT}"
    assert "$ROOT" not in deck
    assert deck.endswith((CASES / "divider_bench.sp").read_text().splitlines()[-1] + "\n")


def test_compose_missing_or_bad_input_raises():
    with pytest.raises(SpiceError, match="no such file"):
        spice.compose(CASES / "divider_bench.sp", CASES / "absent.sp",
                      CASES / "divider_netlist.sp", ROOT, {})
    with pytest.raises(SpiceError, match="not finite"):
        spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                      CASES / "divider_netlist.sp", ROOT, {"rtop": float("nan")})


def test_compose_replaces_the_fixture():
    deck = spice.compose(CASES / "fixture_bench.sp", CASES / "divider_header.sp",
                         CASES / "divider_netlist.sp", ROOT, {}, "cascade")
    assert f".include {ROOT}/benches/cascade.sp" in deck.splitlines()
    assert "section.sp" not in deck
    plain = spice.compose(CASES / "fixture_bench.sp", CASES / "divider_header.sp",
                          CASES / "divider_netlist.sp", ROOT, {})
    assert f".include {ROOT}/benches/section.sp" in plain.splitlines()


def test_compose_fixture_without_marker_raises():
    with pytest.raises(SpiceError, match="no .*section.sp to replace"):
        spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                      CASES / "divider_netlist.sp", ROOT, {}, "cascade")


def test_real_ngspice_divider(tmp_path):
    deck = spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                         CASES / "divider_netlist.sp", ROOT, {"rtop": 3000})
    figures = spice.run(deck, tmp_path, "divider", expect=("vmid",))
    assert figures["vmid"] == pytest.approx(0.5)


def test_subcircuits_joins_continuations_and_skips_comments():
    defined, used = spice.subcircuits((CASES / "cells" / "top.spice").read_text())
    assert defined == {"top"}
    assert used == {"leaf_a", "leaf_b", "sky130_fd_pr__nfet_01v8"}


def test_missing_cells_leaves_out_what_the_netlist_defines():
    cells = CASES / "cells"
    found = spice.missing_cells(CASES / "cells_netlist.sp", "top", cells)
    assert found == [cells / "leaf_a.spice", cells / "leaf_c.spice"]
    everything = spice.missing_cells(CASES / "divider_netlist.sp", "top", cells)
    assert everything == [cells / "leaf_a.spice", cells / "leaf_b.spice", cells / "leaf_c.spice"]


def test_missing_cells_without_schematic_raises():
    with pytest.raises(SpiceError, match="nowhere: neither in"):
        spice.missing_cells(CASES / "divider_netlist.sp", "cells_orphan", CASES)
    with pytest.raises(SpiceError, match="absent: neither in"):
        spice.missing_cells(CASES / "divider_netlist.sp", "absent", CASES / "cells")


def test_compose_includes_missing_cells_once():
    cells = CASES / "cells"
    deck = spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                         CASES / "cells_netlist.sp", ROOT, {}, top="top", cells=cells)
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert includes[2:] == [f'.include "{(cells / name).resolve()}"'
                            for name in ("leaf_a.spice", "leaf_c.spice")]



# ngspice driven over stdin

# echoes each command after a prompt as ngspice -p does, and runs the echo commands
PIPE = """n=0
while IFS= read -r line; do
  printf '%s\\n' "$line"
  case "$line" in
    echo*) eval "$line" ;;
    quit) exit ${QUIT_EXIT:-0} ;;
  esac
  n=$((n + 1))
  printf 'ngspice %d -> ' "$n"
done
"""


def test_split_control():
    deck, commands = spice.split_control((CASES / "divider_bench.sp").read_text())
    assert commands == ["op", "let vmid = v(mid)", 'echo "vmid = $&vmid"']
    lines = deck.splitlines()
    assert lines[-4:] == [".control", "set num_threads=1", ".endc", ".end"]
    assert "op" not in lines


@pytest.mark.parametrize("text", ["* no control\n.end\n", "* two\n.control\n.endc\n.control\n.endc\n",
                                  "* unended\n.control\nop\n.end\n"])
def test_split_control_without_one_block_raises(text):
    with pytest.raises(SpiceError, match="exactly one .control block"):
        spice.split_control(text)


def test_interactive_figures_of_each_step(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, PIPE)
    started = spice.started
    with spice.Interactive("* deck\n.end\n", tmp_path / "run", "pipe") as ngspice:
        first = ngspice.step(['echo "gain_db = -0.312"', 'echo "phase_deg = 4.5e+00"'],
                             expect=("gain_db", "phase_deg"))
        second = ngspice.step(['echo "phase_deg = -7"'], expect=("phase_deg",))
    assert first == {"gain_db": -0.312, "phase_deg": 4.5}
    assert second == {"phase_deg": -7.0}, "a step reads only its own output"
    assert spice.started == started + 1
    log = (tmp_path / "run" / "pipe.log").read_text()
    assert "end of step 2" in log and log.rstrip().endswith("quit")
    assert (tmp_path / "run" / "pipe.sp").read_text() == "* deck\n.end\n"


@pytest.mark.parametrize("body, commands, message", [
    ("read line\nexit 3\n", ["op"], "ended with exit 3 before 'end of step 1'"),
    (PIPE.replace('echo*) eval "$line" ;;', 'echo*) ;;'), ['echo "x = 1"'],
     "never printed 'end of step 1'"),
    (PIPE, ['echo "Error: no such vector"'], "Error: no such vector"),
    (PIPE, ['echo "gain_db = 1.0e"'], "gain_db missing"),
    (PIPE, ['echo "gain_db = -inf"'], "not finite"),
    ("yes\n", ["op"], "no 'end of step 1' in 50 reads"),
])
def test_interactive_bad_output_raises(tmp_path, monkeypatch, body, commands, message):
    fake_ngspice(tmp_path / "bin", monkeypatch, body)
    monkeypatch.setattr(spice, "READS", 50)
    with pytest.raises(SpiceError, match=message):
        with spice.Interactive("* deck\n.end\n", tmp_path, "bad") as ngspice:
            ngspice.step(commands, expect=("gain_db",))


def test_interactive_quit_with_an_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, PIPE)
    monkeypatch.setenv("QUIT_EXIT", "2")
    ngspice = spice.Interactive("* deck\n.end\n", tmp_path, "quit")
    ngspice.step(['echo "x = 1"'])
    with pytest.raises(SpiceError, match="quit with exit 2"):
        ngspice.close()


def test_real_ngspice_interactive_divider(tmp_path):
    deck = spice.compose(CASES / "divider_bench.sp", CASES / "divider_header.sp",
                         CASES / "divider_netlist.sp", ROOT, {"rtop": 3000})
    deck, commands = spice.split_control(deck)
    with spice.Interactive(deck, tmp_path, "divider") as ngspice:
        first = ngspice.step(commands, expect=("vmid",))
        ngspice.step(["alter v1 dc = 4"])
        second = ngspice.step(commands, expect=("vmid",))
    assert (first["vmid"], second["vmid"]) == (pytest.approx(0.5), pytest.approx(1.0))


def test_tracking_mode_decks_settle_60_us_and_iref_decks_40_us():
    """Every deck that takes its operating point from a transient from rest runs it 60 us
    with the tracking reference (Design failures, Probe operating point in the tracking
    mode): either it branches on the iref_sel source, or it holds iref_sel=0 and runs 40 us."""
    checked = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = [line.strip() for line in deck.read_text().splitlines()]
        at = [i for i, line in enumerate(lines) if line.startswith("optran")]
        if not at:
            continue
        checked += 1
        if "iref_sel=0" in " ".join(line for line in lines if line.startswith(("+", ".param"))):
            assert [lines[i] for i in at] == ["optran 0 0 0 200n 40u 0"], deck.name
            continue
        assert len(at) == 2, deck.name
        i = at[0]
        assert lines[i - 1:i + 4] == ["if @viref_sel[dc] > 0", "optran 0 0 0 200n 60u 0", "else",
                                      "optran 0 0 0 200n 40u 0", "end"], deck.name
    assert checked >= 8
