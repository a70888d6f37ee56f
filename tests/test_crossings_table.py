"""Crossing table script"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402
import simlog  # noqa: E402

CONFIG = "tests/cases/rows_top.toml"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def cells(output, label):
    """Cells of the table line that begins with label."""
    for line in output.splitlines():
        if line.startswith(f"| {label} |"):
            return [cell.strip() for cell in line.strip("|").split("|")][1:]
    raise AssertionError(f"no line for {label}")


def test_values_land_under_their_own_corner(capsys):
    print("two startup logs, in both orders")
    for logs in (["crossings_startup_cold.log", "crossings_startup_hot.log"],
                 ["crossings_startup_hot.log", "crossings_startup_cold.log"]):
        code = crossings_table.main([CONFIG] + [str(CASES / log) for log in logs])
        output = capsys.readouterr().out
        assert code == 0
        corners = cells(output, "Figure")
        armed = dict(zip(corners, cells(output, "startup.armed_ms")))
        assert armed == {"fast_cold": "0.25", "typical_hot": "1.75"}
        rows = dict(zip(cells(output, "Row"), cells(output, "startup_time")))
        assert rows == {"fast_cold": "0.25 met", "typical_hot": "1.75 met"}


def test_sweep_points_get_their_own_lines(capsys):
    code = crossings_table.main([CONFIG, str(CASES / "crossings_rail_cold.log")])
    output = capsys.readouterr().out
    assert cells(output, "rail.fall_wakes (temp=0)") == ["1"]
    assert cells(output, "rail.fall_wakes (temp=70)") == ["0"]
    assert cells(output, "rail_fall_quiet") == ["1 missed"]
    assert "row rail_fall_quiet at fast_cold: 1 missed" in output
    assert code == 1


def test_stretch_miss_is_printed_and_passes(capsys):
    code = crossings_table.main([CONFIG, str(CASES / "crossings_threshold_cold.log")])
    output = capsys.readouterr().out
    assert cells(output, "spread") == ["1.52 missed (stretch)"]
    assert code == 0


def test_run_without_figures_fails(capsys):
    code = crossings_table.main([CONFIG, str(CASES / "crossings_leakage_error.log")])
    output = capsys.readouterr().out
    assert "gave no figures" in output
    assert cells(output, "leakage_vf") == ["not measured"]
    assert code == 1


@pytest.mark.parametrize("log", ["garbled.log", "no_such.log"])
def test_garbled_or_missing_log_fails(capsys, log):
    code = crossings_table.main([CONFIG, str(CASES / "crossings_startup_cold.log"), str(CASES / log)])
    output = capsys.readouterr().out
    assert log in output
    assert code == 1


def test_missing_config_fails(capsys):
    code = crossings_table.main(["tests/cases/no_such.toml", str(CASES / "crossings_startup_cold.log")])
    assert code == 1


def test_log_reader_keeps_text_of_ranges():
    log = simlog.read(CASES / "crossings_startup_cold.log")
    assert log["figures"][("startup", "fast_cold")]["armed_ms"] == "0.25"
    assert simlog.number("0.50101..1.701") is None
    assert simlog.split_where("fast_cold temp=0") == ("fast_cold", "temp=0")
