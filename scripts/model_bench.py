"""Verilog-A model of the channel against its transistors"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import model_fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
THRESHOLD_BENCH = ROOT / "benches" / "threshold.sp"

# windows of model/blocks.sp, in seconds
REST = (0.020, 0.040)
STEPS = [(0.00, 0.030, 0.040), (0.02, 0.050, 0.060), (0.04, 0.070, 0.080),
         (0.06, 0.090, 0.100), (0.08, 0.110, 0.120)]
RAMP_START = 0.120
SINK = (0.530, 0.560)
# The first inverter switches before A has fallen far, and its edge can lift A back over the
# trip level for a moment, so the release is only looked for once VF has been held at VDD.
HELD = SINK[1]
BLOCK_WAVES = {"vf": "v(vf)", "vr": "v(vr)", "a": "v(xthreshold.a)", "wake_hv": "v(wake_hv)",
               "current": "i(vvf)", "supply": "i(vdd)"}

# lines of the bisection that a model run changes
CHANNEL_INCLUDE = ".include spice/bobra_channel.spice"
CHANNEL_INSTANCE = "xchan vdd vddl 0 pie en range wake bobra_channel"
TRIP_STOP = "stop when v(xchan.xthreshold.a) lt $&tripdvdd"
TRIP_DECISION = "let woke = v(xchan.xthreshold.a)[length(time) - 1] lt tripdvdd"
RANGES = "while rsel lt 2"
# signoff gives $ROOT to the decks it runs, and this script runs its own
WINDOWS_INCLUDE = ".include $ROOT/benches/wake_windows.inc"

# progress lines of the bisection and the WAKE record
PROGRESS = re.compile(r"^range \d+ (trial|slope) ")

# patterns of a failed ngspice run
FAILURES = ["Error", "error:", "Timestep too small", "aborted", "singular"]


class BenchError(Exception):
    """A simulation or a step of the bench that failed"""


def environment():
    """Corner and files that signoff gives the command."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def fill(text, replacements, source):
    """Text with each replacement made exactly once."""
    for old, new in replacements:
        count = text.count(old)
        if count != 1:
            raise BenchError(f"{source}: '{old}' found {count} times, expected once")
        text = text.replace(old, new)
    return text


def simulate(deck, text, folder):
    """Runs one ngspice deck in batch, echoes its progress lines, and returns its log."""
    deck_path = folder / deck
    log_path = deck_path.with_suffix(".log")
    deck_path.write_text(text)
    before = child_seconds()
    print(f"model: ngspice {deck}", flush=True)
    lines = []
    with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        for line in process.stdout:
            lines.append(line)
            if PROGRESS.match(line):
                print(f"model: {deck} {line.strip()}", flush=True)
    log = "".join(lines)
    log_path.write_text(log)
    if process.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit {process.returncode}, see {log_path}")
    for pattern in FAILURES:
        if pattern in log:
            raise BenchError(f"{deck}: '{pattern}' in {log_path}")
    print(f"model: {deck} took {child_seconds() - before:.0f} s of CPU", flush=True)
    return log


def child_seconds():
    """CPU time of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_model(folder):
    """The model compiled from its source into the run's own folder."""
    osdi = folder / "bobra_channel.osdi"
    print("model: openvaf model/bobra_channel.va", flush=True)
    result = subprocess.run(["openvaf", str(MODEL / "bobra_channel.va"), "-o", str(osdi)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "openvaf.log").write_text(result.stdout)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def block_parameters(env, folder):
    """Sink, diode law, trip stage and supply current from the block run."""
    includes = [("SIGNOFF_HEADER", env["SIGNOFF_HEADER"]), ("SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])]
    text = fill((MODEL / "blocks.sp").read_text(), includes, "model/blocks.sp")
    simulate("blocks.sp", text, folder)
    waves = model_fit.read_waves(folder / "blocks.txt", BLOCK_WAVES)
    supply = float(env["SIGNOFF_VDD"])
    thermal = model_fit.thermal_voltage(float(env["SIGNOFF_TEMP"]))
    time_axis = waves["time"]

    sink = model_fit.window_mean(time_axis, waves["current"], *SINK)
    offsets = [offset for offset, _, _ in STEPS]
    currents = [model_fit.window_mean(time_axis, waves["current"], start, end) for _, start, end in STEPS]
    slope_factor, rest_shift = model_fit.fit_diode(offsets, currents, sink, thermal)
    replica_rest = model_fit.window_mean(time_axis, waves["vr"], *REST)
    rest_drop = supply - replica_rest - rest_shift

    trip, release, stretch = model_fit.stage(waves, supply, RAMP_START, HELD)
    ratio = math.exp(trip / (slope_factor * thermal))
    hysteresis = math.exp((trip - release) / (slope_factor * thermal))

    supply_current = -model_fit.window_mean(time_axis, waves["supply"], *REST)
    return {
        "unit_current": sink,
        "slope_factor": slope_factor,
        "rest_drop": rest_drop,
        "ratio": ratio,
        "hysteresis": hysteresis,
        "stretch_time": stretch,
        "bias_current": supply_current - 2 * sink,
        "trip_offset": trip,
        "release_offset": release,
        "supply_current": supply_current,
    }


def capacitances(env, folder, rest_drop):
    """Cc and the other capacitance on VF and VR, from the extracted detector, arrays and stage."""
    replacements = [("SIGNOFF_HEADER", env["SIGNOFF_HEADER"]), ("SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
                    (".param drop=0.29", f".param drop={rest_drop:.6g}")]
    text = fill((MODEL / "capacitance.sp").read_text(), replacements, "model/capacitance.sp")
    figures = model_fit.read_figures(simulate("capacitance.sp", text, folder))
    names = ["filter_total", "filter_coupling", "filter_supply", "replica_total", "replica_supply"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"capacitance.sp printed no {', '.join(missing)}")
    coupling = figures["filter_coupling"]
    values = {
        "coupling": coupling,
        "filter_supply": figures["filter_supply"],
        "filter_ground": figures["filter_total"] - coupling - figures["filter_supply"],
        "replica_supply": figures["replica_supply"],
        "replica_ground": figures["replica_total"] - coupling - figures["replica_supply"],
    }
    negative = [name for name, value in values.items() if not value > 0]
    if negative:
        raise BenchError(f"capacitances not positive: {', '.join(negative)}")
    return values


MODEL_PARAMETERS = ["coupling", "filter_ground", "filter_supply", "replica_ground", "replica_supply",
                    "unit_current", "slope_factor", "rest_drop", "ratio", "hysteresis", "stretch_time",
                    "bias_current"]


def model_card(parameters):
    """The .model line of the channel model with the fitted parameters."""
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model bobra_model bobra_channel {values}"


def thresholds(env, folder, deck, osdi=None, parameters=None, ranges=1):
    """Thresholds by the bisection of benches/threshold.sp, on transistors or on the model.

    With ranges=1 only the low range is bisected, and with ranges=2 the high range follows.
    """
    includes = "\n".join([f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"])
    replacements = [(RANGES, f"while rsel lt {ranges}"),
                    (WINDOWS_INCLUDE, f".include {ROOT / 'benches' / 'wake_windows.inc'}")]
    if osdi is None:
        replacements.append((CHANNEL_INCLUDE, f"{includes}\n.include {ROOT / 'spice' / 'bobra_channel.spice'}"))
    else:
        # The model's WAKE follows its trip within microseconds, so it stands for A of the stage.
        replacements += [
            (CHANNEL_INCLUDE, includes),
            (CHANNEL_INSTANCE, f"nchan vdd vddl 0 pie en range wake bobra_model\n{model_card(parameters)}"),
            (TRIP_STOP, "stop when v(wake) gt $&halfvddl"),
            (TRIP_DECISION, "let woke = v(wake)[length(time) - 1] gt halfvddl"),
            (".control\n", f".control\npre_osdi {osdi}\n"),
        ]
    text = fill(THRESHOLD_BENCH.read_text(), replacements, "benches/threshold.sp")
    figures = model_fit.read_figures(simulate(deck, text, folder))
    names = ["low_vps", "high_vps"][:ranges]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        print(f"model: corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C", flush=True)
        osdi = compile_model(folder)
        parameters = block_parameters(env, folder)
        parameters.update(capacitances(env, folder, parameters["rest_drop"]))
        model, = thresholds(env, folder, "threshold_model.sp", osdi, parameters)
        transistors, = thresholds(env, folder, "threshold_transistors.sp")
        error = model_fit.error_pct(model, transistors)
    except (BenchError, model_fit.FitError, OSError) as problem:
        print(f"model: failed: {problem}", flush=True)
        return 1

    (folder / "model_card.spice").write_text(model_card(parameters) + "\n")
    print(f"threshold_error_pct = {error:.3f}")
    print(f"model_low_vps = {model:.5g}")
    print(f"transistor_low_vps = {transistors:.5g}")
    print(f"unit_current_pa = {1e12 * parameters['unit_current']:.4g}")
    print(f"slope_factor = {parameters['slope_factor']:.4g}")
    print(f"rest_drop_mv = {1e3 * parameters['rest_drop']:.4g}")
    print(f"trip_offset_mv = {1e3 * parameters['trip_offset']:.4g}")
    print(f"release_offset_mv = {1e3 * parameters['release_offset']:.4g}")
    print(f"ratio = {parameters['ratio']:.4g}")
    print(f"hysteresis = {parameters['hysteresis']:.4g}")
    print(f"stretch_ms = {1e3 * parameters['stretch_time']:.4g}")
    print(f"coupling_pf = {1e12 * parameters['coupling']:.4g}")
    print(f"filter_ground_pf = {1e12 * parameters['filter_ground']:.4g}")
    print(f"filter_supply_pf = {1e12 * parameters['filter_supply']:.4g}")
    print(f"replica_ground_pf = {1e12 * parameters['replica_ground']:.4g}")
    print(f"replica_supply_pf = {1e12 * parameters['replica_supply']:.4g}")
    print(f"supply_na = {1e9 * parameters['supply_current']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
