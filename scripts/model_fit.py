"""Model parameters from block runs"""

import math
import pathlib
import re

import numpy as np
from scipy import constants

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+?)(,\s*\S+)?\s*$")


class FitError(Exception):
    """A block run that is missing, garbled or gives no usable parameter"""


def thermal_voltage(temp_celsius):
    """kT/q in volts at a temperature in degrees Celsius."""
    return constants.k * (temp_celsius + constants.zero_Celsius) / constants.e


def read_waves(path, vectors):
    """Vectors of an ngspice wrdata file with one time column and a name line, by short name.

    vectors maps a short name to the vector's name in the file, such as {"a": "v(xthreshold.a)"}.
    Rows that repeat the time of the row before are dropped.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise FitError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in ["time", *vectors.values()] if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    time = data[:, header.index("time")]
    step = np.diff(time)
    if np.any(step < 0):
        raise FitError(f"{path}: time falls")
    keep = np.concatenate(([True], step > 0))
    waves = {"time": time[keep]}
    for name, vector in vectors.items():
        waves[name] = data[keep, header.index(vector)]
    return waves


def read_figures(text):
    """Figures printed as 'name = number' by ngspice, the real part where it prints a complex one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group("name")] = float(match.group("value"))
        except ValueError:
            continue
    return figures


def window_mean(time, values, start, end):
    """Time average of a waveform over a window."""
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"window {start} to {end} s lies outside the run, {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (end - start)


def crossing(time, values, level, rising, after=None):
    """Time where a waveform first passes a level, upward or downward, interpolated."""
    start = 0 if after is None else np.searchsorted(time, after, side="right")
    above = values[start:] > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise FitError(f"no {edge} through {level:.4g} after {time[start] if start < len(time) else after} s")
    index = start + found[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fit_diode(offsets, currents, sink, thermal):
    """Slope factor and rest shift of a diode law fitted to the VF current at offsets above VR.

    The diode current is the sink current less the current that holds VF, and its log falls by
    1 / (n UT) a volt. The rest shift is the offset at which the fitted diode carries the sink
    current.
    """
    offsets = np.asarray(offsets, dtype=float)
    diode = sink - np.asarray(currents, dtype=float)
    if offsets.size < 3 or offsets.size != diode.size:
        raise FitError(f"{offsets.size} offsets and {diode.size} currents, at least 3 of each needed")
    if sink <= 0 or np.any(diode <= 0):
        raise FitError(f"sink current {sink:.3g} A and diode currents {diode} A must be positive")
    slope, intercept = np.polyfit(offsets, np.log(diode), 1)
    if slope >= 0:
        raise FitError(f"the diode current rises with the offset (slope {slope:.3g} per volt)")
    residual = np.log(diode) - (intercept + slope * offsets)
    if np.max(np.abs(residual)) > 0.1:
        raise FitError(f"the diode current is not exponential, log residuals up to {np.max(np.abs(residual)):.3f}")
    slope_factor = -1 / (slope * thermal)
    rest_shift = (math.log(sink) - intercept) / slope
    return slope_factor, rest_shift


def stage(waves, supply, start, held):
    """Trip and release offsets of VF over VR and the stretch of the stage.

    The stage trips where A falls 0.2 V below VDD after start, and releases where A climbs back
    after held, a time at which the stage is held tripped. The stretch runs from the release until
    WAKE_HV falls through half of VDD.
    """
    level = supply - 0.2
    trip = crossing(waves["time"], waves["a"], level, rising=False, after=start)
    if not trip < held:
        raise FitError(f"the stage tripped at {trip:.4f} s, after it should have been held at {held} s")
    release = crossing(waves["time"], waves["a"], level, rising=True, after=held)
    fall = crossing(waves["time"], waves["wake_hv"], supply / 2, rising=False, after=release)
    offset = waves["vf"] - waves["vr"]
    trip_offset = float(np.interp(trip, waves["time"], offset))
    release_offset = float(np.interp(release, waves["time"], offset))
    if not trip_offset > release_offset > 0:
        raise FitError(f"trip at {trip_offset:.4f} V and release at {release_offset:.4f} V over VR")
    return trip_offset, release_offset, fall - release


def error_pct(model, transistors):
    """Signed error of the model against the transistors, in percent."""
    if not transistors > 0 or not math.isfinite(model):
        raise FitError(f"thresholds {model} and {transistors} V/s")
    return 100 * (model - transistors) / transistors
