"""Flow figures script"""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

DRC_ENTRY = """violation type: Short
    srcs: net12 net30
    bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
"""


def timing_report(corner, setup, hold, unit="ns"):
    return f"""corner {corner}
 time 1{unit}
 capacitance 1pF
Warning: There are 2 unconstrained endpoints.
  wake_stages[0]$_DFF_PN0_/D
setup
worst slack max {setup}
hold
worst slack min {hold}
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def route_files(folder, count, listed):
    metrics = write(folder, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": count}))
    drc = write(folder, "5_route_drc.rpt", DRC_ENTRY * listed)
    return metrics, drc


def figures(output):
    lines = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_known_reports(tmp_path, capsys):
    print("slow worse in setup, fast worse in hold")
    metrics, drc = route_files(tmp_path, 0, 0)
    slow = write(tmp_path, "slow.rpt", timing_report("slow", "12.5000", "0.3000"))
    fast = write(tmp_path, "fast.rpt", timing_report("fast", "25.0000", "0.1500"))
    assert flow_figures.main([metrics, drc, slow, fast]) == 0
    first = figures(capsys.readouterr().out)
    assert first == {"route_violations": 0, "setup_slack_ns": 12.5, "hold_slack_ns": 0.15}

    print("same reports in the other order")
    assert flow_figures.main([metrics, drc, fast, slow]) == 0
    assert figures(capsys.readouterr().out) == first


def test_worst_of_each_corner_both_ways(tmp_path, capsys):
    metrics, drc = route_files(tmp_path, 0, 0)
    slow = write(tmp_path, "slow.rpt", timing_report("slow", "30.0000", "0.0500"))
    fast = write(tmp_path, "fast.rpt", timing_report("fast", "20.0000", "0.4000"))
    for order in ([slow, fast], [fast, slow]):
        assert flow_figures.main([metrics, drc, *order]) == 0
        result = figures(capsys.readouterr().out)
        assert result["setup_slack_ns"] == 20.0
        assert result["hold_slack_ns"] == 0.05


def test_negative_slack_and_picoseconds(tmp_path, capsys):
    print("a negative hold slack in ps stays negative and is scaled to ns")
    metrics, drc = route_files(tmp_path, 0, 0)
    slow = write(tmp_path, "slow.rpt", timing_report("slow", "4000.0", "-25.0", unit="ps"))
    fast = write(tmp_path, "fast.rpt", timing_report("fast", "9.0000", "0.2000"))
    assert flow_figures.main([metrics, drc, slow, fast]) == 0
    result = figures(capsys.readouterr().out)
    assert result["setup_slack_ns"] == pytest.approx(4.0)
    assert result["hold_slack_ns"] == pytest.approx(-0.025)


def test_violations_counted(tmp_path, capsys):
    metrics, drc = route_files(tmp_path, 2, 2)
    slow = write(tmp_path, "slow.rpt", timing_report("slow", "1.0", "0.1"))
    assert flow_figures.main([metrics, drc, slow]) == 0
    assert figures(capsys.readouterr().out)["route_violations"] == 2


@pytest.mark.parametrize("count, listed", [(0, 1), (3, 0), ("none", 0)])
def test_route_reports_that_disagree_or_lack_the_count_fail(tmp_path, count, listed):
    metrics, drc = route_files(tmp_path, count, listed)
    slow = write(tmp_path, "slow.rpt", timing_report("slow", "1.0", "0.1"))
    assert flow_figures.main([metrics, drc, slow]) == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        timing_report("slow", "1.0", "0.1").replace("worst slack min 0.1\n", ""),
        timing_report("slow", "1.0", "0.1").replace(" time 1ns\n", ""),
        timing_report("slow", "1.0", "INF"),
        timing_report("slow", "1.0", "0.1x"),
        timing_report("slow", "1.0", "0.1") + "Warning: There are 4 unclocked register/latch pins.\n",
    ],
)
def test_garbled_timing_report_fails(tmp_path, text):
    metrics, drc = route_files(tmp_path, 0, 0)
    good = write(tmp_path, "good.rpt", timing_report("fast", "1.0", "0.1"))
    bad = write(tmp_path, "bad.rpt", text)
    assert flow_figures.main([metrics, drc, good, bad]) == 1
    assert flow_figures.main([metrics, drc, bad, good]) == 1


def test_missing_reports_fail(tmp_path):
    metrics, drc = route_files(tmp_path, 0, 0)
    good = write(tmp_path, "good.rpt", timing_report("fast", "1.0", "0.1"))
    missing = str(tmp_path / "no_such.rpt")
    assert flow_figures.main([metrics, drc, good, missing]) == 1
    assert flow_figures.main([missing, drc, good]) == 1
    assert flow_figures.main([metrics, missing, good]) == 1
    assert flow_figures.main([write(tmp_path, "garbled.json", "{not json"), drc, good]) == 1
