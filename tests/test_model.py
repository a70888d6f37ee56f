"""Verilog-A model of the channel"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "bobra_channel.va"

# a channel with round parameters, whose low-range threshold is (1 - 1/K) Iu / Cc = 0.9 V/s
CARD = ".model bobra_model bobra_channel coupling=5p unit_current=5p ratio=10 hysteresis=2 slope_factor=1.5"
THRESHOLD = 0.9

DECK = """* model check
vdd vdd 0 3.3
vddl vddl 0 1.2
ven en 0 pwl(0 0 1m 0 1.01m {enable})
vrange range 0 {range}
vpie pie 0 pwl(0 0 0.4 0 {top} {height})
nchan vdd vddl 0 pie en range wake bobra_model
{card}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear trtol=1
.control
pre_osdi {osdi}
set num_threads=1
tran 1m {stop}
let peak = maximum(v(wake))
echo "peak = $&peak"
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    print("openvaf model/bobra_channel.va")
    path = tmp_path_factory.mktemp("model") / "bobra_channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def peak_wake(osdi, folder, slope, high_range=False, enable=True, falling=False):
    """Highest WAKE during one 1.5 V ramp at a slope, up or down."""
    height = -1.5 if falling else 1.5
    deck = DECK.format(enable=1.2 if enable else 0, range=1.2 if high_range else 0, top=0.4 + 1.5 / slope,
                       height=height, stop=0.4 + 1.5 / slope + 0.01, card=CARD, osdi=osdi)
    path = folder / "check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "rror" not in result.stdout and "too small" not in result.stdout, result.stdout[-2000:]
    match = re.search(r"^peak = (\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("factor, wakes", [(0.8, False), (1.25, True)])
def test_low_range_threshold(osdi, tmp_path, factor, wakes):
    print(f"low range at {factor} times {THRESHOLD} V/s")
    assert (peak_wake(osdi, tmp_path, factor * THRESHOLD) > 0.6) == wakes


@pytest.mark.parametrize("factor, wakes", [(0.8, False), (1.25, True)])
def test_high_range_has_ten_cells(osdi, tmp_path, factor, wakes):
    print(f"high range at {factor} times {10 * THRESHOLD} V/s")
    assert (peak_wake(osdi, tmp_path, factor * 10 * THRESHOLD, high_range=True) > 0.6) == wakes


def test_falling_ramp_and_power_down_never_wake(osdi, tmp_path):
    print("falling ramp, then a rising one in power-down")
    assert peak_wake(osdi, tmp_path, 5 * THRESHOLD, falling=True) < 0.1
    assert peak_wake(osdi, tmp_path, 5 * THRESHOLD, enable=False) < 0.1


def test_model_has_the_macro_ports_and_no_events():
    print("reading model/bobra_channel.va")
    source = SOURCE.read_text()
    assert "module bobra_channel(VDD, VDDL, VSS, PIE, EN, RANGE, WAKE);" in source
    code = re.sub(r"//.*", "", source)
    for event in ["cross", "above", "timer", "transition", "slew", "idtmod", "absdelay", "last_crossing",
                  "$bound_step", "@"]:
        assert not re.search(rf"(?<!\w){re.escape(event)}(?!\w)", code), event
