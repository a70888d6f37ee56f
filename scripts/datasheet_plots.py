"""Datasheet plots of BOBRA"""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import simlog  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
IMPACT_COLUMNS = ["time_s", "pie_v", "vf_v", "vr_v", "wake_v"]
DELAY_COLUMNS = ["range", "slope_vps", "delay_ms"]
MODEL_TEMPERATURE_COLUMNS = ["corner", "temp_c", "low_vps", "high_vps"]
MODEL_WAKE_COLUMNS = ["corner", "range", "slope_vps", "delay_ms", "width_ms"]
RANGES = ["low", "high"]
DPI = 100
MAX_BYTES = 60_000


class DataError(Exception):
    pass


def read_csv(path, columns):
    """Rows of a CSV file as dicts, after checking that its header holds the columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"missing file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise DataError(f"{path}: empty file")
    header = rows[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DataError(f"{path}: header {','.join(header)} lacks {', '.join(missing)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
        records.append(dict(zip(header, row)))
    if not records:
        raise DataError(f"{path}: no data rows")
    return records


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{path}: {what} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise DataError(f"{path}: {what} is not finite: {text!r}")
    return value


def read_values(path):
    """Rows of a signoff spec/values.csv as (row, corner, temperature, value, unit, netlist)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"missing file {path}")
    with open(path, newline="") as handle:
        header = next(csv.reader(handle), None)
    if header != VALUES_HEADER:
        raise DataError(f"{path}: header is {header}, not {','.join(VALUES_HEADER)}")
    values = []
    for record in read_csv(path, VALUES_HEADER):
        corner, temperature = split_where(record["where"])
        if not corner:
            raise DataError(f"{path}: row {record['row']} has no corner")
        value = number(record["value"], path, f"{record['row']} at {record['where']}")
        values.append((record["row"], corner, temperature, value, record["unit"], record["netlist"]))
    return values


def split_where(where):
    """Corner and temperature of a where text such as 'tt temp=27.0', the temperature None if absent."""
    words = where.split()
    temperature = None
    for word in words[1:]:
        match = re.fullmatch(r"temp=(-?[0-9.]+)", word)
        if match:
            temperature = float(match.group(1))
    return (words[0] if words else ""), temperature


def by_temperature(values, row, corner, path):
    """Temperatures and values of one row at one corner, in rising temperature."""
    points = {}
    for name, where, temperature, value, _, _ in values:
        if name != row or where != corner:
            continue
        if temperature is None:
            raise DataError(f"{path}: {row} at {corner} has no temperature")
        if temperature in points:
            raise DataError(f"{path}: {row} at {corner} and {temperature:g} C twice")
        points[temperature] = value
    if not points:
        raise DataError(f"{path}: no {row} at {corner}")
    temperatures = sorted(points)
    return np.array(temperatures), np.array([points[temperature] for temperature in temperatures])


def threshold_temperature(path, log, temperatures=None):
    """Low- and high-range thresholds at tt over temperature from one threshold run.

    values.csv holds the rows alone, and no row takes the high-range threshold without mismatch
    samples, so it comes from the figures in the log of the same run. The low-range threshold
    must agree between the two.
    """
    values = read_values(path)
    found, low = by_temperature(values, "threshold_low", "tt", path)
    check_temperatures(found, temperatures, path)
    try:
        figures = simlog.read(log)["figures"]
    except simlog.LogError as problem:
        raise DataError(str(problem)) from None
    high = []
    for temperature, low_value in zip(found, low):
        runs = [run for (bench, where), run in figures.items()
                if bench == "threshold" and split_where(where) == ("tt", temperature)]
        if len(runs) != 1:
            raise DataError(f"{log}: {len(runs)} threshold runs at tt and {temperature:g} C, not one")
        run = runs[0]
        if "low_vps" not in run or "high_vps" not in run:
            raise DataError(f"{log}: no low_vps and high_vps at {temperature:g} C")
        logged = number(run["low_vps"], log, f"low_vps at {temperature:g} C")
        if abs(logged - low_value) > 1e-4 * low_value:
            raise DataError(f"{log}: low_vps {logged:g} at {temperature:g} C is not {low_value:g} of {path}")
        high.append(number(run["high_vps"], log, f"high_vps at {temperature:g} C"))
    return found, low, np.array(high)


def armed_current(path, temperatures=None):
    """Armed current at tt over temperature from the supply bench's values."""
    values = read_values(path)
    found, current = by_temperature(values, "armed_current", "tt", path)
    check_temperatures(found, temperatures, path)
    return found, current


def check_temperatures(found, wanted, path):
    if wanted is None:
        return
    missing = [temperature for temperature in wanted if temperature not in set(found.tolist())]
    if missing:
        raise DataError(f"{path}: no figure at {', '.join(f'{value:g}' for value in missing)} C")


def read_impact(path):
    """Time and node voltages of the impact record."""
    records = read_csv(path, IMPACT_COLUMNS)
    table = {column: np.array([number(record[column], path, column) for record in records])
             for column in IMPACT_COLUMNS}
    if len(table["time_s"]) < 10:
        raise DataError(f"{path}: only {len(table['time_s'])} points")
    if np.any(np.diff(table["time_s"]) < 0):
        raise DataError(f"{path}: time falls")

    # keep the last of repeated time points
    # ngspice writes the time with 9 digits, so the steps of a fast edge can print alike.
    last = np.append(np.diff(table["time_s"]) > 0, True)
    return {column: values[last] for column, values in table.items()}


def crossing(time, signal, level, rising, after=None):
    """First time that signal passes level in the given direction, after a time, interpolated."""
    above = signal > level
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def impact_edges(table, logic_high):
    """Start of the impact, WAKE's rise and WAKE's fall, in seconds.

    The start is extrapolated from the 25 and 75 percent crossings of PIE, so it is exact for a
    linear edge. WAKE's edges are taken at half the logic level.
    """
    time, pie, wake = table["time_s"], table["pie_v"], table["wake_v"]
    base = pie[0]
    height = np.max(pie) - base
    if height <= 0:
        raise DataError("PIE does not rise")
    quarter = crossing(time, pie, base + 0.25 * height, rising=True)
    three_quarters = None if quarter is None else crossing(time, pie, base + 0.75 * height, rising=True,
                                                            after=quarter)
    if three_quarters is None:
        raise DataError("PIE has no rising edge through 25 and 75 percent of its height")
    start = quarter - (three_quarters - quarter) / 2
    half = logic_high / 2
    if np.any(wake[time < start] > half):
        raise DataError("WAKE is high before the impact")
    rise = crossing(time, wake, half, rising=True, after=start)
    if rise is None:
        raise DataError("WAKE does not rise after the impact")
    fall = crossing(time, wake, half, rising=False, after=rise)
    if fall is None:
        raise DataError("WAKE does not fall within the record")
    return start, rise, fall


def read_delays(path):
    """WAKE delay against slope for each range, in rising slope, and the slopes that did not wake."""
    records = read_csv(path, DELAY_COLUMNS)
    return split_delays(records, path, corner=None)


def split_delays(records, path, corner):
    curves = {}
    quiet = {name: [] for name in RANGES}
    for record in records:
        if corner is not None and record["corner"] != corner:
            continue
        name = record["range"]
        if name not in RANGES:
            raise DataError(f"{path}: range {name!r} is neither low nor high")
        slope = number(record["slope_vps"], path, "slope_vps")
        if record["delay_ms"].strip() == "":
            quiet[name].append(slope)
            continue
        delay = number(record["delay_ms"], path, f"delay_ms at {slope:g} V/s")
        if delay <= 0:
            raise DataError(f"{path}: delay at {slope:g} V/s is not positive: {delay:g} ms")
        curves.setdefault(name, []).append((slope, delay))
    result = {}
    for name, points in curves.items():
        points.sort()
        result[name] = (np.array([slope for slope, _ in points]), np.array([delay for _, delay in points]))
    return result, quiet


def read_model_temperature(path):
    """Model thresholds over temperature at tt, or None where the records do not exist yet."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    records = [record for record in read_csv(path, MODEL_TEMPERATURE_COLUMNS) if record["corner"] == "tt"]
    if not records:
        raise DataError(f"{path}: no rows at tt")
    points = sorted((number(record["temp_c"], path, "temp_c"), number(record["low_vps"], path, "low_vps"),
                     number(record["high_vps"], path, "high_vps")) for record in records)
    return tuple(np.array(column) for column in zip(*points))


def read_model_delays(path):
    """Model WAKE delay against slope at tt, or None where the records do not exist yet."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    records = read_csv(path, MODEL_WAKE_COLUMNS)
    curves, _ = split_delays(records, path, corner="tt")
    if not curves:
        raise DataError(f"{path}: no delays at tt")
    return curves


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DataError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)", flush=True)


def plot_impact(table, out, logic_high):
    start, rise, fall = impact_edges(table, logic_high)
    print(f"plots: impact from {start:.6f} s, WAKE after {1e6 * (rise - start):.1f} us, "
          f"high for {1e3 * (fall - rise):.2f} ms", flush=True)
    time_ms = 1e3 * (table["time_s"] - start)
    windows = [(-1.0, 5.0), (-5.0, 1e3 * (fall - start) + 10.0)]
    figure, axes = plt.subplots(3, 2, figsize=(8, 5.5), sharex="col")
    for column, (left, right) in enumerate(windows):
        shown = (time_ms >= left) & (time_ms <= right)
        axes[0, column].plot(time_ms[shown], table["pie_v"][shown], color="tab:blue", label="PIE")
        axes[1, column].plot(time_ms[shown], table["vf_v"][shown], color="tab:red", label="VF")
        axes[1, column].plot(time_ms[shown], table["vr_v"][shown], color="tab:gray", label="VR")
        axes[2, column].plot(time_ms[shown], table["wake_v"][shown], color="tab:green", label="WAKE")
        axes[2, column].set_xlabel("time from the impact (ms)")
        axes[2, column].set_xlim(left, right)
        for row in range(3):
            axes[row, column].grid(True, alpha=0.3)
    for row, label in enumerate(["PIE (V)", "VF, VR (V)", "WAKE (V)"]):
        axes[row, 0].set_ylabel(label)
    axes[1, 0].legend(loc="upper right", fontsize=8)
    axes[0, 0].set_title("impact edge", fontsize=10)
    axes[0, 1].set_title("whole WAKE pulse", fontsize=10)
    figure.tight_layout()
    save(figure, out / "impact.png")


def plot_threshold(transistors, model, out):
    temperatures, low, high = transistors
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, name, values, model_index in [(axes[0], "low", low, 1), (axes[1], "high", high, 2)]:
        axis.plot(temperatures, values, "o-", color="tab:red", label="transistors")
        if model is not None:
            axis.plot(model[0], model[model_index], "s--", color="tab:blue", markersize=4, label="model")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(f"{name}-range threshold (V/s)")
        middle = float(np.mean(values))
        axis.set_ylim(0.9 * middle, 1.1 * middle)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out / "threshold_temperature.png")
    for temperature, low_value, high_value in zip(temperatures, low, high):
        print(f"plots: threshold at {temperature:g} C, low {low_value:.4g} V/s, high {high_value:.4g} V/s")


def plot_delays(transistors, model, out):
    curves, quiet = transistors
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = {"low": "tab:red", "high": "tab:blue"}
    for name in RANGES:
        if name not in curves:
            raise DataError(f"no WAKE delay on the {name} range")
        slopes, delays = curves[name]
        axis.loglog(slopes, delays, "o-", color=colours[name], markersize=4, label=f"{name} range, transistors")
        if model is not None and name in model:
            axis.loglog(model[name][0], model[name][1], "--", color=colours[name], alpha=0.6,
                        label=f"{name} range, model")
        print(f"plots: WAKE delay on the {name} range, {len(slopes)} slopes from {slopes[0]:g} to "
              f"{slopes[-1]:g} V/s, {len(quiet[name])} without a wake", flush=True)
    axis.set_xlabel("slope of the 1.5 V ramp (V/s)")
    axis.set_ylabel("ramp start to WAKE (ms)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out / "wake_delay.png")


def plot_current(transistors, out):
    temperatures, current = transistors
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(temperatures, current, "o-", color="tab:red")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("armed current (nA)")
    axis.set_ylim(0, 1.2 * float(np.max(current)))
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, out / "armed_current.png")
    for temperature, value in zip(temperatures, current):
        print(f"plots: armed current at {temperature:g} C, {value:.4g} nA")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--impact", default=str(ROOT / "build/datasheet/impact.csv"))
    parser.add_argument("--delay", default=str(ROOT / "build/datasheet/delay.csv"))
    parser.add_argument("--supply", default=str(ROOT / "build/datasheet_supply/spec/values.csv"))
    parser.add_argument("--threshold", default=str(ROOT / "build/datasheet_threshold/spec/values.csv"))
    parser.add_argument("--threshold-log", default=str(ROOT / "build/datasheet_threshold.log"))
    parser.add_argument("--model", default=str(ROOT / "doc/model"), help="folder of the model records")
    parser.add_argument("--temperatures", default="0,27,70", help="temperatures that the runs must hold")
    parser.add_argument("--logic-high", type=float, default=1.2, help="VDDL of the impact record")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    model = pathlib.Path(args.model)
    try:
        temperatures = [float(text) for text in args.temperatures.split(",")]
        print(f"plots: reading {args.impact}", flush=True)
        plot_impact(read_impact(args.impact), out, args.logic_high)

        print(f"plots: reading {args.threshold} and {args.threshold_log}", flush=True)
        thresholds = threshold_temperature(args.threshold, args.threshold_log, temperatures)
        model_thresholds = read_model_temperature(model / "threshold_temperature.csv")
        print(f"plots: model thresholds {'from' if model_thresholds else 'absent from'} {model}", flush=True)
        plot_threshold(thresholds, model_thresholds, out)

        print(f"plots: reading {args.delay}", flush=True)
        model_delays = read_model_delays(model / "wake_slope.csv")
        print(f"plots: model delays {'from' if model_delays else 'absent from'} {model}", flush=True)
        plot_delays(read_delays(args.delay), model_delays, out)

        print(f"plots: reading {args.supply}", flush=True)
        plot_current(armed_current(args.supply, temperatures), out)
    except (DataError, ValueError, OSError) as problem:
        print(f"plots: failed: {problem}", flush=True)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
