"""Model parameters from block runs"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402

WAVES = model_bench.BLOCK_WAVES


def test_thermal_voltage_at_room_temperature():
    print("kT/q at 27 C and 70 C")
    assert model_fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert model_fit.thermal_voltage(70) == pytest.approx(0.029570, rel=1e-4)


@pytest.mark.parametrize("slope_factor, shift", [(1.5, 0.002), (1.2, -0.003)])
def test_diode_law_gives_its_slope_factor_and_rest(slope_factor, shift):
    print(f"exponential diode with n = {slope_factor}, rest {shift} V over VR")
    thermal = model_fit.thermal_voltage(27)
    sink = 5e-12
    offsets = np.array([0.0, 0.02, 0.04, 0.06, 0.08])
    currents = sink - sink * np.exp(-(offsets - shift) / (slope_factor * thermal))
    fitted, rest = model_fit.fit_diode(offsets, currents, sink, thermal)
    assert fitted == pytest.approx(slope_factor, rel=1e-6)
    assert rest == pytest.approx(shift, abs=1e-9)


def test_diode_current_that_rises_with_the_offset_fails():
    print("diode current rising with VF")
    thermal = model_fit.thermal_voltage(27)
    offsets = np.array([0.0, 0.02, 0.04])
    currents = 5e-12 - 1e-12 * np.exp(offsets / (1.5 * thermal))
    with pytest.raises(model_fit.FitError, match="rises"):
        model_fit.fit_diode(offsets, currents, 5e-12, thermal)


@pytest.mark.parametrize("offsets, currents, sink", [
    ([0.0, 0.02], [1e-12, 2e-12], 5e-12),
    ([0.0, 0.02, 0.04], [1e-12, 6e-12, 4e-12], 5e-12),
    ([0.0, 0.02, 0.04], [1e-12, 2e-12, 3e-12], 0.0),
    ([0.0, 0.02, 0.04, 0.06], [0.0, 4.9e-12, 1e-12, 4.0e-12], 5e-12),
])
def test_too_few_negative_or_ragged_points_fail(offsets, currents, sink):
    print(f"diode points {offsets} with currents {currents}")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_diode(offsets, currents, sink, 0.0259)


def test_crossing_tells_rising_from_falling():
    print("triangle through 1.5, up then down")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert model_fit.crossing(time, values, 1.5, rising=True) == pytest.approx(1.5)
    assert model_fit.crossing(time, values, 1.5, rising=False) == pytest.approx(2.5)
    assert model_fit.crossing(time, values, 0.5, rising=False, after=2.0) == pytest.approx(3.5)
    with pytest.raises(model_fit.FitError, match="no rise"):
        model_fit.crossing(time, values, 1.5, rising=True, after=2.0)


def test_window_mean_of_a_line():
    print("mean of 2 t + 1 over 1 to 3 s")
    time = np.linspace(0, 4, 9)
    assert model_fit.window_mean(time, 2 * time + 1, 1.0, 3.0) == pytest.approx(5.0)
    assert model_fit.window_mean(time, 2 * time + 1, 1.1, 1.3) == pytest.approx(3.4)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.window_mean(time, time, 3.0, 5.0)


def test_stage_trip_release_and_stretch():
    print("reading tests/cases/model_blocks.txt")
    waves = model_fit.read_waves(CASES / "model_blocks.txt", WAVES)
    trip, release, stretch = model_fit.stage(waves, 3.3, 0.0, 2e-3)
    assert trip == pytest.approx(0.10769, abs=1e-5)
    assert release == pytest.approx(0.05769, abs=1e-5)
    assert stretch == pytest.approx(0.3269e-3, rel=1e-3)


def test_stage_skips_a_bump_of_a_after_the_trip():
    print("A lifted back over the trip level for a moment after the trip")
    waves = model_fit.read_waves(CASES / "model_blocks.txt", WAVES)
    fallen = {"time": 1.1e-3, "vf": 3.11, "vr": 3.0, "a": 3.0, "wake_hv": 3.3, "current": 5e-12, "supply": -4e-8}
    bump = dict(fallen, time=1.2e-3, vf=3.12, a=3.2)
    for point in (fallen, bump):
        index = np.searchsorted(waves["time"], point["time"])
        for name, value in point.items():
            waves[name] = np.insert(waves[name], index, value)
    trip, release, _ = model_fit.stage(waves, 3.3, 0.0, 2e-3)
    assert trip == pytest.approx(0.106667, abs=1e-5)
    assert release == pytest.approx(0.05769, abs=1e-5)
    with pytest.raises(model_fit.FitError, match="release at"):
        model_fit.stage(waves, 3.3, 0.0, 1.08e-3)


def test_stage_without_a_release_or_tripped_late_fails():
    print("stage that never releases, then one that trips after it is held")
    waves = model_fit.read_waves(CASES / "model_blocks.txt", WAVES)
    with pytest.raises(model_fit.FitError, match="after it should"):
        model_fit.stage(waves, 3.3, 0.0, 1e-3)
    waves["a"] = np.minimum(waves["a"], np.where(waves["time"] > 1.2e-3, 0.1, 3.3))
    with pytest.raises(model_fit.FitError, match="no rise"):
        model_fit.stage(waves, 3.3, 0.0, 2e-3)


@pytest.mark.parametrize("case, message", [
    ("model_blocks_garbled.txt", "not a table"),
    ("no_such_blocks.txt", "no such file"),
    ("model_blocks.txt", "no column"),
])
def test_garbled_missing_or_other_waves_fail(case, message):
    print(f"reading tests/cases/{case}")
    vectors = dict(WAVES)
    if case == "model_blocks.txt":
        vectors["kick"] = "v(xthreshold.kick)"
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_waves(CASES / case, vectors)


def test_figures_of_a_log():
    print("figures printed by ngspice")
    text = "\n".join(["Doing analysis at TEMP = 27.000000",
                      "filter_total = 5.7180016085e-12,0.0000000000e+00",
                      "low_vps = 0.981512",
                      "range 0 trial 0 slope 0.98 V/s wake 0"])
    figures = model_fit.read_figures(text)
    assert figures == {"filter_total": pytest.approx(5.7180016085e-12), "low_vps": pytest.approx(0.981512)}


@pytest.mark.parametrize("model, transistors, error", [(1.1, 1.0, 10.0), (1.0, 1.1, -9.0909), (0.9, 1.0, -10.0)])
def test_error_has_size_and_sign(model, transistors, error):
    print(f"model {model} V/s against transistors {transistors} V/s")
    assert model_fit.error_pct(model, transistors) == pytest.approx(error, rel=1e-4)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_error_of_a_missing_threshold_fails(model, transistors):
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(model, transistors)


def test_fill_replaces_each_line_once():
    print("filling a deck")
    assert model_bench.fill("a\nb\n", [("a", "c")], "deck") == "c\nb\n"
    with pytest.raises(model_bench.BenchError, match="found 0 times"):
        model_bench.fill("a\nb\n", [("x", "c")], "deck")
    with pytest.raises(model_bench.BenchError, match="found 2 times"):
        model_bench.fill("a\na\n", [("a", "c")], "deck")


def test_threshold_bench_holds_every_line_that_the_model_run_changes():
    print("reading benches/threshold.sp")
    text = model_bench.THRESHOLD_BENCH.read_text()
    for line in [model_bench.CHANNEL_INCLUDE, model_bench.CHANNEL_INSTANCE, model_bench.TRIP_STOP,
                 model_bench.TRIP_DECISION, model_bench.RANGES, ".control\n"]:
        assert text.count(line) == 1, line


def test_model_card_names_every_parameter_of_the_model():
    print("reading model/bobra_channel.va")
    source = (ROOT / "model" / "bobra_channel.va").read_text()
    declared = set(re.findall(r"^\s*parameter real (\w+)", source, re.MULTILINE))
    card = model_bench.model_card({name: 1.0 for name in model_bench.MODEL_PARAMETERS})
    assert set(model_bench.MODEL_PARAMETERS) <= declared
    for name in model_bench.MODEL_PARAMETERS:
        assert f" {name}=1 " in card + " "
