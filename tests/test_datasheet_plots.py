"""Datasheet plot script"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def threshold_lines(points):
    lines = []
    for temperature, low, _ in points:
        lines.append(f"threshold_low,tt temp={temperature:.1f},{low},V/s,schematic")
        lines.append(f"threshold_spread,tt temp={temperature:.1f},{low},V/s,schematic")
    return lines


def write_log(path, points):
    lines = ["signoff sim signoff/bobra.toml threshold --corner tt --at temp=0,27,70 --samples 0"]
    for temperature, low, high in points:
        lines.append(f"threshold tt temp={temperature:.1f}: early=6.3e-07, low_vps={low}, high_vps={high}, "
                     f"ratio={high / low:.5g}")
    lines += ["row threshold_low, met on the schematic: 1 V/s (at least 0.7, at most 1.3) at tt temp=27.0",
              "signoff sim exit 0"]
    path.write_text("\n".join(lines) + "\n")
    return path


def impact_table(start=0.4, slope=1e3, rise=0.4005, fall=0.4235, high=1.2):
    time = np.arange(0.39, 0.46, 2e-5)
    edge = 1.5 / slope
    pie = np.interp(time, [start, start + edge, start + 2 * edge], [0, 1.5, 0])
    wake = np.where((time >= rise) & (time < fall), high, 0.0)
    return {"time_s": time, "pie_v": pie, "vf_v": 3.0 + 0 * time, "vr_v": 3.0 + 0 * time, "wake_v": wake}


def write_impact(path, table):
    lines = [",".join(datasheet_plots.IMPACT_COLUMNS)]
    for index in range(len(table["time_s"])):
        lines.append(",".join(f"{table[column][index]:.9g}" for column in datasheet_plots.IMPACT_COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


# thresholds over temperature

POINTS = [(70, 0.96, 9.54), (0, 0.98, 9.71), (27, 1.0, 9.70)]


def test_thresholds_sorted_by_temperature_high_from_log(tmp_path):
    values = write_values(tmp_path / "values.csv", threshold_lines(POINTS))
    log = write_log(tmp_path / "threshold.log", POINTS[::-1])
    temperatures, low, high = datasheet_plots.threshold_temperature(values, log, [0, 27, 70])
    assert temperatures.tolist() == [0, 27, 70]
    assert low.tolist() == [0.98, 1.0, 0.96]
    assert high.tolist() == [9.71, 9.70, 9.54]


def test_thresholds_missing_temperature_fail(tmp_path):
    values = write_values(tmp_path / "values.csv", threshold_lines(POINTS[1:]))
    log = write_log(tmp_path / "threshold.log", POINTS)
    with pytest.raises(DataError, match="no figure at 70 C"):
        datasheet_plots.threshold_temperature(values, log, [0, 27, 70])


def test_thresholds_missing_in_log_fail(tmp_path):
    values = write_values(tmp_path / "values.csv", threshold_lines(POINTS))
    log = write_log(tmp_path / "threshold.log", POINTS[1:])
    with pytest.raises(DataError, match="0 threshold runs at tt and 70 C"):
        datasheet_plots.threshold_temperature(values, log)


def test_thresholds_of_another_run_fail(tmp_path):
    values = write_values(tmp_path / "values.csv", threshold_lines(POINTS))
    log = write_log(tmp_path / "threshold.log", [(70, 0.97, 9.54), (0, 0.98, 9.71), (27, 1.0, 9.70)])
    with pytest.raises(DataError, match="is not 0.96"):
        datasheet_plots.threshold_temperature(values, log)


def test_thresholds_missing_log_fail(tmp_path):
    values = write_values(tmp_path / "values.csv", threshold_lines(POINTS))
    with pytest.raises(DataError, match="no such log"):
        datasheet_plots.threshold_temperature(values, tmp_path / "threshold.log")


def test_other_corner_ignored(tmp_path):
    lines = threshold_lines([(27, 1.0, 9.7)]) + ["threshold_low,slow temp=27.0,0.75,V/s,schematic"]
    log = write_log(tmp_path / "threshold.log", [(27, 1.0, 9.7)])
    log.write_text("threshold slow temp=27.0: low_vps=0.75, high_vps=7.4\n" + log.read_text())
    values = write_values(tmp_path / "values.csv", lines)
    temperatures, low, high = datasheet_plots.threshold_temperature(values, log)
    assert low.tolist() == [1.0]
    assert high.tolist() == [9.7]


# armed current

def test_armed_current_in_both_orders(tmp_path):
    lines = ["armed_current,tt temp=70.0,42.5,nA,schematic", "armed_current,tt temp=0.0,40.6,nA,schematic",
             "powerdown_current,tt temp=0.0,0.002,nA,schematic"]
    temperatures, current = datasheet_plots.armed_current(write_values(tmp_path / "a.csv", lines))
    assert temperatures.tolist() == [0, 70]
    assert current.tolist() == [40.6, 42.5]
    temperatures, current = datasheet_plots.armed_current(write_values(tmp_path / "b.csv", lines[::-1]))
    assert current.tolist() == [40.6, 42.5]


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing file"):
        datasheet_plots.armed_current(tmp_path / "none.csv")


def test_values_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\narmed_current;tt temp=27.0;41.6\n")
    with pytest.raises(DataError, match="header"):
        datasheet_plots.armed_current(path)


def test_values_garbled_number_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["armed_current,tt temp=27.0,forty,nA,schematic"])
    with pytest.raises(DataError, match="not a number"):
        datasheet_plots.armed_current(path)


def test_values_short_line_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["armed_current,tt temp=27.0,41.6"])
    with pytest.raises(DataError, match="3 fields, not 5"):
        datasheet_plots.armed_current(path)


def test_values_repeated_temperature_fails(tmp_path):
    lines = ["armed_current,tt temp=27.0,41.6,nA,schematic"] * 2
    with pytest.raises(DataError, match="twice"):
        datasheet_plots.armed_current(write_values(tmp_path / "values.csv", lines))


# impact record

def test_impact_edges_known_answer(tmp_path):
    table = datasheet_plots.read_impact(write_impact(tmp_path / "impact.csv", impact_table()))
    start, rise, fall = datasheet_plots.impact_edges(table, 1.2)
    assert start == pytest.approx(0.4, abs=1e-7)
    assert rise - start == pytest.approx(0.5e-3, abs=2e-5)
    assert fall - rise == pytest.approx(23e-3, abs=2e-5)


def test_impact_edges_follow_the_record(tmp_path):
    table = impact_table(start=0.41, slope=2e3, rise=0.412, fall=0.44)
    start, rise, fall = datasheet_plots.impact_edges(table, 1.2)
    assert start == pytest.approx(0.41, abs=1e-7)
    assert rise - start == pytest.approx(2e-3, abs=2e-5)
    assert fall - rise == pytest.approx(28e-3, abs=2e-5)


def test_impact_repeated_times_keep_the_last(tmp_path):
    path = tmp_path / "impact.csv"
    rows = [f"{0.001 * index:.9g},0,3,3,0" for index in range(12)]
    rows.insert(5, "0.004,0.5,3.1,3,1.2")
    path.write_text("time_s,pie_v,vf_v,vr_v,wake_v\n" + "\n".join(rows) + "\n")
    table = datasheet_plots.read_impact(path)
    assert len(table["time_s"]) == 12
    assert table["pie_v"][4] == 0.5
    assert table["wake_v"][4] == 1.2


def test_impact_falling_time_fails(tmp_path):
    path = tmp_path / "impact.csv"
    rows = [f"{0.001 * index:.9g},0,3,3,0" for index in range(12)]
    rows[3], rows[4] = rows[4], rows[3]
    path.write_text("time_s,pie_v,vf_v,vr_v,wake_v\n" + "\n".join(rows) + "\n")
    with pytest.raises(DataError, match="time falls"):
        datasheet_plots.read_impact(path)


def test_impact_without_wake_fails():
    table = impact_table()
    table["wake_v"] = 0 * table["wake_v"]
    with pytest.raises(DataError, match="does not rise"):
        datasheet_plots.impact_edges(table, 1.2)


def test_impact_wake_before_impact_fails():
    table = impact_table(rise=0.395)
    with pytest.raises(DataError, match="before the impact"):
        datasheet_plots.impact_edges(table, 1.2)


def test_impact_missing_column_fails(tmp_path):
    path = tmp_path / "impact.csv"
    path.write_text("time_s,pie_v,vf_v,wake_v\n" + "0,0,3,0\n" * 20)
    with pytest.raises(DataError, match="lacks vr_v"):
        datasheet_plots.read_impact(path)


def test_impact_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing file"):
        datasheet_plots.read_impact(tmp_path / "impact.csv")


# WAKE delay against slope

def test_delays_sorted_and_quiet_slopes_kept_apart(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("range,slope_vps,delay_ms\nlow,100,0.5\nlow,2,300\nlow,1.05,\nhigh,1e3,0.02\nhigh,20,30\n")
    curves, quiet = datasheet_plots.read_delays(path)
    assert curves["low"][0].tolist() == [2, 100]
    assert curves["low"][1].tolist() == [300, 0.5]
    assert curves["high"][0].tolist() == [20, 1000]
    assert curves["high"][1].tolist() == [30, 0.02]
    assert quiet == {"low": [1.05], "high": []}


def test_delays_unknown_range_fails(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("range,slope_vps,delay_ms\nmiddle,2,300\n")
    with pytest.raises(DataError, match="neither low nor high"):
        datasheet_plots.read_delays(path)


def test_delays_negative_fails(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("range,slope_vps,delay_ms\nlow,2,-3\n")
    with pytest.raises(DataError, match="not positive"):
        datasheet_plots.read_delays(path)


def test_delays_empty_fails(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("range,slope_vps,delay_ms\n")
    with pytest.raises(DataError, match="no data rows"):
        datasheet_plots.read_delays(path)


# model records

def test_model_records_absent_give_none(tmp_path):
    assert datasheet_plots.read_model_temperature(tmp_path / "threshold_temperature.csv") is None
    assert datasheet_plots.read_model_delays(tmp_path / "wake_slope.csv") is None


def test_model_temperature_tt_only(tmp_path):
    path = tmp_path / "threshold_temperature.csv"
    path.write_text("corner,temp_c,low_vps,high_vps\ntt,70,0.99,9.9\nslow,0,0.75,7.5\ntt,0,1.01,10.1\n")
    temperatures, low, high = datasheet_plots.read_model_temperature(path)
    assert temperatures.tolist() == [0, 70]
    assert low.tolist() == [1.01, 0.99]
    assert high.tolist() == [10.1, 9.9]


def test_model_delays_garbled_fail(tmp_path):
    path = tmp_path / "wake_slope.csv"
    path.write_text("corner,range,slope_vps\ntt,low,2\n")
    with pytest.raises(DataError, match="lacks delay_ms, width_ms"):
        datasheet_plots.read_model_delays(path)


# whole run

def test_main_writes_small_plots(tmp_path):
    write_impact(tmp_path / "impact.csv", impact_table())
    (tmp_path / "delay.csv").write_text("range,slope_vps,delay_ms\nlow,2,300\nlow,100,0.5\nhigh,20,30\nhigh,1e3,0.02\n")
    write_values(tmp_path / "threshold.csv", threshold_lines(POINTS))
    write_log(tmp_path / "threshold.log", POINTS)
    write_values(tmp_path / "supply.csv", [f"armed_current,tt temp={t:.1f},{c},nA,schematic"
                                           for t, c in [(0, 40.6), (27, 41.6), (70, 42.5)]])
    out = tmp_path / "plots"
    code = datasheet_plots.main(["--impact", str(tmp_path / "impact.csv"), "--delay", str(tmp_path / "delay.csv"),
                                 "--threshold", str(tmp_path / "threshold.csv"),
                                 "--threshold-log", str(tmp_path / "threshold.log"),
                                 "--supply", str(tmp_path / "supply.csv"), "--model", str(tmp_path / "model"),
                                 "--out", str(out)])
    assert code == 0
    for name in ["impact", "threshold_temperature", "wake_delay", "armed_current"]:
        size = (out / f"{name}.png").stat().st_size
        assert 1000 < size <= datasheet_plots.MAX_BYTES


def test_main_fails_on_missing_input(tmp_path, capsys):
    code = datasheet_plots.main(["--impact", str(tmp_path / "none.csv"), "--out", str(tmp_path / "plots")])
    assert code == 1
    assert "plots: failed: missing file" in capsys.readouterr().out
