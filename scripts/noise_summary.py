"""Noise of VF against VR from the noise bench"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy.integrate import trapezoid

RANGES = ("low", "high")
SPOT_HZ = (1e-3, 1.0, 100.0, 1e4)
SUB_BAND_HZ = 1e-3
CONTRIBUTORS = 3

# trip offset VF - VR of the threshold stage's own row
TRIP_MIN_MV = 70.0
TRIP_MAX_MV = 150.0

# ngspice integrates each step as a power law too, so its total and this one agree closely
TOTAL_AGREEMENT = 0.01

LOG_FAULTS = ("transient op", "stepping failed", "not the armed operating point", "error")
LOG_DONE = "wrote the spectra and totals of both ranges"
LOG_TOTAL = re.compile(r"^(?P<range>\w+): ngspice onoise_total = (?P<value>\S+) uV rms$", re.M)


class NoiseError(Exception):
    """A noise output that is missing, garbled or from a failed run"""


def read_spectrum(path):
    """Frequency in Hz and output noise density in V/sqrt(Hz) from a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectrum")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: no header 'frequency onoise_spectrum'")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 2:
            raise NoiseError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{path}: a negative noise density")
    return frequency, density


def segment_power(f1, f2, p1, p2):
    """Integral of a power density from f1 to f2, taken as a power law between its ends."""
    if p1 <= 0 or p2 <= 0:
        return trapezoid([p1, p2], [f1, f2])
    ratio = math.log(f2 / f1)
    slope = math.log(p2 / p1) / ratio
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * ratio
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def spot(frequency, density, at):
    """Density at one frequency, interpolated on log scales."""
    if at < frequency[0] or at > frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the band {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = int(np.searchsorted(frequency, at))
    if frequency[index] == at:
        return float(density[index])
    f1, f2 = frequency[index - 1], frequency[index]
    s1, s2 = density[index - 1], density[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (at - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1)))


def band_rms(frequency, density, low=None, high=None):
    """RMS noise in V of the density over the band from low to high, the whole sweep by default."""
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not low < high:
        raise NoiseError(f"empty band {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.array([spot(frequency, density, at) for at in points]) ** 2
    power = sum(segment_power(points[i], points[i + 1], values[i], values[i + 1])
                for i in range(len(points) - 1))
    return math.sqrt(power)


def read_totals(path):
    """Integrated noise of each generator, in V rms, from an ngspice ASCII rawfile."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such totals file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        stop = lines.index("Values:")
    except ValueError:
        raise NoiseError(f"{path}: not an ngspice ASCII rawfile") from None
    names = []
    for line in lines[start + 1:stop]:
        # Names can hold spaces, such as 'nr1_body 1/f noise', so the fields are split at tabs.
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or not fields[0].isdigit():
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]))
    values = []
    for line in lines[stop + 1:]:
        if not line.strip():
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number: '{line}'") from None
    if not names or len(values) != len(names):
        raise NoiseError(f"{path}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def contributors(totals, count=CONTRIBUTORS):
    """Largest noise generators on the output, as (name, V rms).

    A device whose generators are listed one by one also has a sum of its own, and that sum is
    left out, since ngspice's sum for the kit's OSDI devices does not match its generators.
    """
    prefix = "onoise_total_"
    names = [name for name in totals if name.startswith(prefix)]
    generators = [name for name in names if not any(other.startswith(name + "_") for other in names)]
    ranked = sorted(generators, key=lambda name: totals[name], reverse=True)
    return [(name[len(prefix):], totals[name]) for name in ranked[:count]]


def check_log(path):
    """ngspice's own totals in V rms by range, from a log that shows a finished armed run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    lowered = text.lower()
    for fault in LOG_FAULTS:
        if fault in lowered:
            raise NoiseError(f"{path}: the log reports '{fault}'")
    if LOG_DONE not in text:
        raise NoiseError(f"{path}: the run did not finish")
    totals = {}
    for match in LOG_TOTAL.finditer(text):
        try:
            totals[match.group("range")] = 1e-6 * float(match.group("value"))
        except ValueError:
            raise NoiseError(f"{path}: garbled total '{match.group(0)}'") from None
    for name in RANGES:
        if name not in totals:
            raise NoiseError(f"{path}: no ngspice total for the {name} range")
    return totals


def summarise(folder):
    """One row a range of one corner's run folder."""
    folder = pathlib.Path(folder)
    corner = folder.name
    print(f"reading {folder}")
    ngspice_totals = check_log(folder / "noise.log")
    rows = []
    for name in RANGES:
        frequency, density = read_spectrum(folder / f"noise_{name}.txt")
        rms = band_rms(frequency, density)
        if abs(rms - ngspice_totals[name]) > TOTAL_AGREEMENT * ngspice_totals[name]:
            raise NoiseError(f"{folder}: {name} range integrates to {1e6 * rms:.2f} uV rms, "
                             f"ngspice gives {1e6 * ngspice_totals[name]:.2f} uV rms")
        rows.append({
            "corner": corner,
            "range": name,
            "low_hz": float(frequency[0]),
            "high_hz": float(frequency[-1]),
            "rms_mv": 1e3 * rms,
            "sub_band_mv": 1e3 * band_rms(frequency, density, low=max(SUB_BAND_HZ, frequency[0])),
            "spots_uv": [1e6 * spot(frequency, density, at) for at in SPOT_HZ],
            "contributors": contributors(read_totals(folder / f"noise_{name}_totals.raw")),
        })
    return rows


def worst(rows):
    """The row with the largest rms noise."""
    if not rows:
        raise NoiseError("no rows")
    return max(rows, key=lambda row: row["rms_mv"])


def table(rows):
    """Markdown tables of the rms noise, spot densities and largest generators."""
    spots = " | ".join(f"{at:g} Hz" for at in SPOT_HZ)
    rule = "|---" * len(SPOT_HZ)
    lines = [
        f"| Corner | Range | Band (Hz) | RMS (mV) | RMS above {SUB_BAND_HZ:g} Hz (mV) "
        f"| {TRIP_MIN_MV:g} mV trip offset over RMS |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        band = f"{row['low_hz']:g} to {row['high_hz']:g}"
        ratio = TRIP_MIN_MV / row["rms_mv"]
        lines.append(f"| {row['corner']} | {row['range']} | {band} | {row['rms_mv']:.3g} "
                     f"| {row['sub_band_mv']:.3g} | {ratio:.0f} |")
    lines += ["", "Density of VF - VR in uV/sqrt(Hz)", ""]
    lines += [f"| Corner | Range | {spots} |", f"|---|---{rule}|"]
    for row in rows:
        values = " | ".join(f"{value:.3g}" for value in row["spots_uv"])
        lines.append(f"| {row['corner']} | {row['range']} | {values} |")
    lines += ["", "| Corner | Range | Largest generators (uV rms over the band) |", "|---|---|---|"]
    for row in rows:
        names = ", ".join(f"{name} {1e6 * value:.1f}" for name, value in row["contributors"])
        lines.append(f"| {row['corner']} | {row['range']} | {names} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders of benches/noise.sp, one a corner")
    args = parser.parse_args(argv)

    rows = []
    try:
        for folder in args.folders:
            rows += summarise(folder)
        largest = worst(rows)
    except NoiseError as error:
        print(error)
        return 1

    print()
    print(table(rows))
    print()
    print(f"largest: {largest['rms_mv']:.3g} mV rms at {largest['corner']} on the {largest['range']} "
          f"range, against a trip offset of {TRIP_MIN_MV:g} to {TRIP_MAX_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
