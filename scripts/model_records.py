"""Long records on the Verilog-A model of the channel"""

import argparse
import csv
import os
import pathlib
import sys

import numpy as np

import model_bench
import model_fit
import simlog

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "model"

# slopes of the WAKE record, as multiples of each range's threshold, then absolute up to 1e5 V/s
NEAR_THRESHOLD = [1.02, 1.05, 1.1, 1.2, 1.5, 2, 3, 5]
FAST_SLOPES = [10, 30, 100, 300, 1e3, 3e3, 1e4, 3e4, 1e5]

# supply steps of the rest record
STEP_SECONDS = 60
STEP_EDGE = 1e-3
REST_SECONDS = 3600
STEP_SEED = 1

PARAMETER_FIGURES = {
    "unit_current": ("unit_current_pa", 1e-12), "slope_factor": ("slope_factor", 1),
    "rest_drop": ("rest_drop_mv", 1e-3), "ratio": ("ratio", 1), "hysteresis": ("hysteresis", 1),
    "stretch_time": ("stretch_ms", 1e-3), "coupling": ("coupling_pf", 1e-12),
    "filter_ground": ("filter_ground_pf", 1e-12), "filter_supply": ("filter_supply_pf", 1e-12),
    "replica_ground": ("replica_ground_pf", 1e-12), "replica_supply": ("replica_supply_pf", 1e-12),
}


def record_slopes(threshold):
    """Slopes of the WAKE record for one range, from just above its threshold to 1e5 V/s."""
    near = [factor * threshold for factor in NEAR_THRESHOLD]
    return near + [slope for slope in FAST_SLOPES if slope > near[-1]]


def supply_steps(start, low, high, seed=STEP_SEED):
    """Levels of VDD inside low to high, one a minute from a fixed seed, and their PWL points."""
    count = REST_SECONDS // STEP_SECONDS - 1
    levels = np.round(np.random.default_rng(seed).uniform(low, high, count), 3)
    points = [(0.0, start)]
    level = start
    for index, next_level in enumerate(levels):
        edge = (index + 1) * STEP_SECONDS
        points += [(edge, level), (edge + STEP_EDGE, next_level)]
        level = next_level
    return levels, points


def wake_runs(slopes, vddl):
    """Unrolled control lines of model/wake.sp, one run for each range and slope."""
    lines = []
    for range_index, range_slopes in enumerate(slopes):
        level = vddl if range_index == 0 else 0
        for index, slope in enumerate(range_slopes):
            stop = 0.4 + 1.5 / slope + 0.21
            lines += [f"alterparam rangeb = {level}", f"alterparam slope = {slope:.6g}", "reset",
                      f"tran 10m {stop:.6g}", f'echo "range {range_index} slope {slope:.6g} V/s"',
                      f"wrdata wake_{range_index}_{index}.txt v(wake)", "destroy all"]
    return "\n".join(lines)


def wake_figures(path, start, vddl):
    """Delay from the ramp's start to WAKE and WAKE's width, in seconds, or None where none woke."""
    waves = model_fit.read_waves(path, {"wake": "v(wake)"})
    half = vddl / 2
    if np.max(waves["wake"][waves["time"] > start]) < half:
        return None
    rise = model_fit.crossing(waves["time"], waves["wake"], half, rising=True, after=start)
    fall = model_fit.crossing(waves["time"], waves["wake"], half, rising=False, after=rise)
    return rise - start, fall - rise


def measure(mode):
    """The command bench of model/records.toml: parameters, thresholds and, in full, WAKE and rest."""
    env = model_bench.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    if "SIGNOFF_VDDL" not in os.environ:
        raise model_bench.BenchError("not set: SIGNOFF_VDDL")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    print(f"records: corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C", flush=True)
    osdi = model_bench.compile_model(folder)
    parameters = model_bench.block_parameters(env, folder)
    parameters.update(model_bench.capacitances(env, folder, parameters["rest_drop"]))
    low, high = model_bench.thresholds(env, folder, "threshold_model.sp", osdi, parameters, ranges=2)
    for name, (figure, scale) in PARAMETER_FIGURES.items():
        print(f"{figure} = {parameters[name] / scale:.5g}")
    print(f"temp_c = {float(env['SIGNOFF_TEMP']):g}")
    print(f"low_vps = {low:.5g}")
    print(f"high_vps = {high:.5g}")
    if mode == "thresholds":
        return

    replacements = [("SIGNOFF_HEADER", env["SIGNOFF_HEADER"]), ("SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
                    ("MODEL_CARD", model_bench.model_card(parameters)), ("MODEL_OSDI", str(osdi))]
    slopes = [record_slopes(low), record_slopes(high)]
    text = model_bench.fill((ROOT / "model" / "wake.sp").read_text(),
                            replacements + [("RUNS", wake_runs(slopes, vddl))], "model/wake.sp")
    model_bench.simulate("wake.sp", text, folder)
    with open(folder / "wake.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["range", "slope_vps", "delay_ms", "width_ms"])
        for range_index, range_slopes in enumerate(slopes):
            for index, slope in enumerate(range_slopes):
                result = wake_figures(folder / f"wake_{range_index}_{index}.txt", 0.4, vddl)
                delay, width = ("", "") if result is None else (f"{1e3 * result[0]:.5g}", f"{1e3 * result[1]:.5g}")
                writer.writerow(["low" if range_index == 0 else "high", f"{slope:.5g}", delay, width])
    print(f"records: wrote {folder / 'wake.csv'}", flush=True)

    supply = float(env["SIGNOFF_VDD"])
    levels, points = supply_steps(supply, 3.0, 3.6)
    pwl = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
    text = model_bench.fill((ROOT / "model" / "rest.sp").read_text(),
                            replacements + [("VDD_STEPS", pwl)], "model/rest.sp")
    model_bench.simulate("rest.sp", text, folder)
    waves = model_fit.read_waves(folder / "rest.txt", {"vdd": "v(vdd)", "wake": "v(wake)",
                                                       "vf": "v(nchan#vf)", "vr": "v(nchan#vr)"})
    armed = waves["time"] > 0.4
    wakes = int(np.count_nonzero(np.diff((waves["wake"][armed] > vddl / 2).astype(int)) == 1))
    wakes += int(waves["wake"][armed][0] > vddl / 2)
    print(f"rest_steps = {len(levels)}")
    print(f"rest_wakes = {wakes}")
    print(f"rest_peak_mv = {1e3 * np.max(waves['vf'][armed] - waves['vr'][armed]):.4g}")
    print(f"rest_lowest_v = {np.min(waves['vdd']):.4g}")
    print(f"rest_highest_v = {np.max(waves['vdd']):.4g}")


def collect(logs, out):
    """CSV tables of the records from the logs of signoff sim and the WAKE tables of its runs."""
    out.mkdir(parents=True, exist_ok=True)
    temperature_rows = []
    parameter_rows = []
    rest_rows = []
    wake_rows = []
    for log in logs:
        print(f"records: reading {log}")
        result = simlog.read(log)
        if result["failures"]:
            raise model_fit.FitError(f"{log}: a run gave no figures: {result['failures'][0]['text']}")
        for (bench, where), figures in sorted(result["figures"].items()):
            corner = simlog.split_where(where)[0]
            names = ["temp_c", "low_vps", "high_vps"] + [figure for figure, _ in PARAMETER_FIGURES.values()]
            missing = [name for name in names if name not in figures]
            if missing:
                raise model_fit.FitError(f"{log}: {bench} at {where} has no {', '.join(missing)}")
            temperature_rows.append([corner, figures["temp_c"], figures["low_vps"], figures["high_vps"]])
            parameter_rows.append([corner, figures["temp_c"]] + [figures[figure] for figure, _ in
                                                                 PARAMETER_FIGURES.values()])
            if bench != "model_records":
                continue
            if "rest_wakes" not in figures:
                raise model_fit.FitError(f"{log}: {bench} at {where} has no rest record")
            rest_rows.append([corner, figures["rest_steps"], figures["rest_lowest_v"], figures["rest_highest_v"],
                              figures["rest_wakes"], figures["rest_peak_mv"]])
            table = pathlib.Path(str(log)[:-len(".log")]) / "spec" / bench / corner / "wake.csv"
            if not table.is_file():
                raise model_fit.FitError(f"{log}: no WAKE table {table}")
            with open(table) as handle:
                rows = list(csv.reader(handle))
            if not rows or rows[0] != ["range", "slope_vps", "delay_ms", "width_ms"] or len(rows) < 2:
                raise model_fit.FitError(f"{table}: not a WAKE table")
            wake_rows += [[corner] + row for row in rows[1:]]
    write(out / "threshold_temperature.csv", ["corner", "temp_c", "low_vps", "high_vps"], temperature_rows)
    write(out / "parameters.csv", ["corner", "temp_c"] + [figure for figure, _ in PARAMETER_FIGURES.values()],
          parameter_rows)
    write(out / "wake_slope.csv", ["corner", "range", "slope_vps", "delay_ms", "width_ms"], wake_rows)
    write(out / "rest_supply_steps.csv", ["corner", "steps", "lowest_vdd_v", "highest_vdd_v", "wakes",
                                          "peak_vf_over_vr_mv"], rest_rows)


def write(path, header, rows):
    if not rows:
        raise model_fit.FitError(f"no rows for {path.name}")
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path} with {len(rows)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("measure", help="the command bench, run by signoff")
    run.add_argument("mode", choices=["thresholds", "full"])
    gather = commands.add_parser("collect", help="CSV tables under doc/model from signoff sim logs")
    gather.add_argument("logs", nargs="+")
    gather.add_argument("--out", default=str(RECORDS))
    args = parser.parse_args(argv)
    try:
        if args.command == "measure":
            measure(args.mode)
        else:
            collect([pathlib.Path(log) for log in args.logs], pathlib.Path(args.out))
    except (model_bench.BenchError, model_fit.FitError, simlog.LogError, OSError) as problem:
        print(f"records: failed: {problem}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
