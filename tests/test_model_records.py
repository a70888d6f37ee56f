"""Long records on the model"""

import csv
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
import model_records  # noqa: E402


def test_slopes_run_from_the_threshold_to_1e5():
    print("slopes of a 1 V/s and a 10 V/s range")
    for threshold in (1.0, 10.0):
        slopes = model_records.record_slopes(threshold)
        assert slopes[0] == pytest.approx(1.02 * threshold)
        assert slopes[-1] == pytest.approx(1e5)
        assert all(later > earlier for earlier, later in zip(slopes, slopes[1:]))


def test_supply_steps_stay_inside_the_range_and_repeat():
    print("an hour of VDD steps from 3.3 V")
    levels, points = model_records.supply_steps(3.3, 3.0, 3.6)
    again, _ = model_records.supply_steps(3.3, 3.0, 3.6)
    assert len(levels) == 59
    assert np.array_equal(levels, again)
    assert np.all((levels >= 3.0) & (levels <= 3.6))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[:3] == [(0.0, 3.3), (60, 3.3), (60.001, levels[0])]
    assert points[-1] == (3540.001, levels[-1])


def test_wake_delay_and_width():
    print("reading tests/cases/model_wake.txt")
    delay, width = model_records.wake_figures(CASES / "model_wake.txt", 0.4, 1.2)
    assert delay == pytest.approx(0.10005, abs=1e-6)
    assert width == pytest.approx(0.02, abs=1e-6)
    assert model_records.wake_figures(CASES / "model_wake_none.txt", 0.4, 1.2) is None


def test_wake_file_missing_or_garbled_fails():
    for case in ["no_such_wake.txt", "model_blocks_garbled.txt"]:
        print(f"reading tests/cases/{case}")
        with pytest.raises(model_fit.FitError):
            model_records.wake_figures(CASES / case, 0.4, 1.2)


def test_unrolled_runs_set_range_and_slope():
    print("runs of two slopes on each range")
    text = model_records.wake_runs([[1.0, 2.0], [10.0, 20.0]], 1.2)
    assert text.count("reset") == 4
    assert "alterparam rangeb = 1.2\nalterparam slope = 2\n" in text
    assert "alterparam rangeb = 0\nalterparam slope = 10\n" in text
    assert "tran 10m 2.11\n" in text
    assert "wrdata wake_1_1.txt v(wake)" in text


def test_collect_writes_every_table(tmp_path):
    logs = [CASES / "model_temperature_tt.log", CASES / "model_records_tt.log"]
    assert model_records.main(["collect", *map(str, logs), "--out", str(tmp_path)]) == 0
    with open(tmp_path / "threshold_temperature.csv") as table:
        rows = list(csv.reader(table))
    assert rows[0] == ["corner", "temp_c", "low_vps", "high_vps"]
    assert ["tt", "0", "0.97", "9.6"] in rows
    assert ["tt", "70", "1.01", "10.1"] in rows
    assert ["tt", "27", "0.995", "9.94"] in rows
    with open(tmp_path / "wake_slope.csv") as table:
        assert list(csv.reader(table))[1] == ["tt", "low", "1.015", "1100.5", "25.1"]
    with open(tmp_path / "rest_supply_steps.csv") as table:
        assert list(csv.reader(table))[1] == ["tt", "59", "3.017", "3.588", "0", "5.3"]


@pytest.mark.parametrize("case", ["model_records_failed.log", "garbled.log", "no_such.log",
                                  "crossings_threshold_cold.log"])
def test_collect_of_a_failed_garbled_missing_or_other_log_fails(tmp_path, case):
    print(f"collecting tests/cases/{case}")
    assert model_records.main(["collect", str(CASES / case), "--out", str(tmp_path)]) == 1
