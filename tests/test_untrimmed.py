import pytest

from meisa import untrimmed
from meisa.trim import TrimError


def runs(folder, figures):
    for name, (ratio, gain) in figures.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(
            f"string_code = 4\ndac_code = 14\nf0_ratio = {ratio}\npeak_gain_db = {gain}\n")
    return folder


def test_figures_by_run(tmp_path):
    found = untrimmed.figures_of(runs(tmp_path, {"tt": (0.89, -0.2), "ss_hot": (0.67, -0.3)}))
    assert found == {"ss_hot": {"f0_ratio": 0.67, "peak_gain_db": -0.3},
                     "tt": {"f0_ratio": 0.89, "peak_gain_db": -0.2}}


def test_spread():
    found = untrimmed.spread([1.0, 2.0, 3.0, 6.0])
    assert found["min"] == 1 and found["max"] == 6
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx((14 / 3) ** 0.5)
    with pytest.raises(TrimError):
        untrimmed.spread([1.0])


def test_a_run_without_its_figure_fails(tmp_path):
    runs(tmp_path, {"tt": (0.89, -0.2)})
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "command.log").write_text("untrimmed: ngspice exit 1\n")
    with pytest.raises(TrimError, match="no f0_ratio"):
        untrimmed.figures_of(tmp_path)


def test_a_figure_that_is_not_finite_fails(tmp_path):
    runs(tmp_path, {"tt": ("nan", -0.2)})
    with pytest.raises(TrimError, match="f0_ratio = nan"):
        untrimmed.figures_of(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(TrimError, match="no run folder"):
        untrimmed.figures_of(tmp_path)


def test_summary_needs_every_sample(tmp_path, capsys):
    corners = runs(tmp_path / "corners", {"tt": (0.89, -0.2)})
    samples = runs(tmp_path / "samples", {f"ss_cold_sample_{n}": (0.9 + n / 100, -0.3)
                                          for n in (1, 2, 3)})
    assert untrimmed.main(["--summary", str(corners), str(samples), "--count", "3"]) == 0
    assert "0.9200" in capsys.readouterr().out
    assert untrimmed.main(["--summary", str(corners), str(samples), "--count", "4"]) == 1
    assert "3 sample runs, 4 expected" in capsys.readouterr().err
