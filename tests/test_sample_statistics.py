"""Mismatch statistics script"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import limits  # noqa: E402
import sample_statistics  # noqa: E402

CONFIG = "tests/cases/rows_top.toml"
RATIO = {"min": 8.0, "max": 12.0, "unit": "", "stretch": False, "figure": ""}
AT_MOST = {"min": None, "max": 0, "unit": "", "stretch": False, "figure": ""}
AT_LEAST = {"min": 3, "max": None, "unit": "", "stretch": False, "figure": ""}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_mean_and_sigma_of_a_known_set():
    print("9, 10, 11 against 8 to 12")
    result = sample_statistics.statistics([("a", 9.0), ("b", 10.0), ("c", 11.0)], RATIO)
    assert result["mean"] == pytest.approx(10.0)
    assert result["sigma"] == pytest.approx(1.0)
    assert result["outside"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_either_limit_in_both_orders(order):
    entries = [("high", 11.5), ("middle", 10.0), ("low", 8.2)][::order]
    result = sample_statistics.statistics(entries, RATIO)
    assert (result["worst_where"], result["worst"]) == ("low", 8.2)
    entries = [("high", 11.9), ("middle", 10.0), ("low", 8.2)][::order]
    assert sample_statistics.statistics(entries, RATIO)["worst_where"] == "high"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_side_of_a_lone_limit(order):
    entries = [("none", 0.0), ("one", 1.0), ("two", 2.0)][::order]
    assert sample_statistics.statistics(entries, AT_MOST)["worst_where"] == "two"
    assert sample_statistics.statistics(entries, AT_LEAST)["worst_where"] == "none"


def test_values_outside_are_listed_on_both_sides():
    entries = [("under", 7.5), ("inside", 10.0), ("over", 12.5), ("edge", 12.0)]
    result = sample_statistics.statistics(entries, RATIO)
    assert result["outside"] == [("under", 7.5), ("over", 12.5)]


def test_run_over_folders(capsys):
    code = sample_statistics.main([CONFIG, str(CASES / "mismatch_ratio"), str(CASES / "mismatch_ramps")])
    output = capsys.readouterr().out
    assert "range_ratio at tt, 6 samples: mean 10, sigma 1.703" in output
    assert "outside the limit: 12.5 at tt sample 5" in output
    assert "outside the limit: 7.5 at tt sample 6" in output
    assert "ramps_slow_samples at slow, 3 samples: mean 0.3333" in output
    assert "outside the limit: 2 at slow sample 2" in output
    assert "threshold_low at tt, 1 plain: mean 0.8653, sigma -" in output
    assert "4 outside their row's limit" in output
    assert "row range_ratio, missed on the schematic" in output
    assert code == 1


def test_rows_that_signoff_could_not_measure_fail(capsys):
    code = sample_statistics.main([CONFIG, str(CASES / "mismatch_failed")])
    output = capsys.readouterr().out
    assert "row ramps_slow_samples, not measured" in output
    assert "ramps fast mismatch: 1 of 2 runs failed" in output
    assert code == 1


def test_includes_are_followed():
    rows = limits.read_rows(CONFIG)
    assert rows["startup_time"]["max"] == 2.0
    assert rows["spread"]["stretch"] is True
    assert limits.margin(1.5, rows["startup_time"]) == pytest.approx(0.5)
    assert limits.margin(2.5, rows["startup_time"]) == pytest.approx(-0.5)


@pytest.mark.parametrize("run", ["mismatch_garbled", "no_such_run", "crossings_startup_cold.log"])
def test_garbled_or_missing_runs_fail(capsys, run):
    code = sample_statistics.main([CONFIG, str(CASES / "mismatch_ratio"), str(CASES / run)])
    assert run in capsys.readouterr().out
    assert code == 1


def test_values_without_a_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("range_ratio,tt sample 1,10.0,,schematic\n")
    with pytest.raises(sample_statistics.ValuesError):
        sample_statistics.read_values(path)


def test_row_without_limits_fails(capsys):
    code = sample_statistics.main(["tests/cases/rows_base.toml", str(CASES / "mismatch_ratio")])
    assert "rows not in tests/cases/rows_base.toml: range_ratio" in capsys.readouterr().out
    assert code == 1


def test_missing_config_fails(capsys):
    assert sample_statistics.main(["tests/cases/no_such.toml", str(CASES / "mismatch_ratio")]) == 1
