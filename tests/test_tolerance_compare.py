"""Tolerance comparison script"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import tolerance_compare  # noqa: E402

PLAIN = str(CASES / "tolerance_ramps_plain.log")


def test_difference_has_size_and_sign():
    print("10 to 10.5 and back")
    assert tolerance_compare.difference("10", "10.5") == pytest.approx(5.0)
    assert tolerance_compare.difference("10.5", "10") == pytest.approx(-4.7619, rel=1e-4)
    assert tolerance_compare.difference("-10", "-11") == pytest.approx(-10.0)
    assert tolerance_compare.difference("0", "0") == 0.0
    assert tolerance_compare.difference("0", "1e-9") == math.inf
    assert tolerance_compare.difference("0.5..1.7", "0.5") is None


def table(capsys, plain, changed):
    """Exit code and output of one comparison."""
    code = tolerance_compare.main([plain, changed])
    return code, capsys.readouterr().out


def test_table_of_a_changed_run(capsys):
    code, output = table(capsys, PLAIN, str(CASES / "tolerance_ramps_gmin.log"))
    assert code == 0
    assert "| ramps.low_vps | 0.8 | 0.84 | +5 |" in output
    assert "| ramps.enablepeak | 1.0e-07 | 2.0e-07 | +100 |" in output
    assert "| ramps.peaka | 1.0e-07 | 0.5e-07 | -50 |" in output
    assert "| ramps.fast_wakes | 3 | 3 | +0 |" in output


def test_figure_missing_from_a_changed_run_fails(capsys):
    code = tolerance_compare.main([PLAIN, str(CASES / "tolerance_ramps_short.log")])
    output = capsys.readouterr().out
    assert "ramps.fast_wakes at tt missing" in output
    assert code == 1


@pytest.mark.parametrize("log", ["garbled.log", "no_such.log", "crossings_leakage_error.log"])
def test_garbled_or_missing_logs_fail(capsys, log):
    assert tolerance_compare.main([PLAIN, str(CASES / log)]) == 1
    assert tolerance_compare.main([str(CASES / log), PLAIN]) == 1


def test_run_with_a_parameter_is_matched_by_corner(capsys):
    charge = str(CASES / "tolerance_ramps_charge.log")
    code, output = table(capsys, PLAIN, charge)
    assert code == 0
    assert "| ramps.peaka | 1.0e-07 | 1.1e-07 | +10 |" in output
    assert "| ramps.fast_wakes | 3 | 2 | -33.3 |" in output
    code, output = table(capsys, charge, PLAIN)
    assert code == 0
    assert "| ramps.fast_wakes | 2 | 3 | +50 |" in output


def test_corner_twice_in_a_log_fails(capsys):
    assert tolerance_compare.main([PLAIN, str(CASES / "tolerance_ramps_twice.log")]) == 1
    assert "is in the log twice" in capsys.readouterr().out
    assert tolerance_compare.main([str(CASES / "tolerance_ramps_twice.log"), PLAIN]) == 1
