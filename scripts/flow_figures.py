"""Routing and timing figures of the counter's flow run"""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

ROUTE_METRIC = "detailedroute__route__drc_errors"
TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class ReportError(Exception):
    pass


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router, from its metrics and its DRC report."""
    try:
        metrics = json.loads(pathlib.Path(metrics_path).read_text())
        report = pathlib.Path(drc_path).read_text()
    except (OSError, ValueError) as error:
        raise ReportError(f"route reports: {error}") from error
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{metrics_path}: no count under {ROUTE_METRIC}")

    # Cross-check the report
    # The router writes one entry a violation, and an empty file when none is left.
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise ReportError(f"{drc_path}: {listed} violations listed against {count} in the metrics")
    return count


def slacks(report_path):
    """Corner name and worst setup and hold slack in ns from one timing report."""
    try:
        text = pathlib.Path(report_path).read_text()
    except OSError as error:
        raise ReportError(f"timing report: {error}") from error

    corner = re.search(r"^corner (\S+)$", text, re.M)
    unit = re.search(r"^\s*time 1(s|ms|us|ns|ps|fs)$", text, re.M)
    setup = re.search(r"^worst slack max (\S+)$", text, re.M)
    hold = re.search(r"^worst slack min (\S+)$", text, re.M)
    if not (corner and unit and setup and hold):
        raise ReportError(f"{report_path}: corner, time unit or worst slack missing")

    # Refuse registers without a clock
    # Their paths would be left out of the worst slack.
    if re.search(r"unclocked", text):
        raise ReportError(f"{report_path}: registers without a clock")

    scale = TIME_UNITS[unit.group(1)]
    values = []
    for match in (setup, hold):
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise ReportError(f"{report_path}: slack {match.group(1)} is not a number") from error
        if not np.isfinite(value):
            raise ReportError(f"{report_path}: slack {match.group(1)} is not finite")
        values.append(value * scale)
    return corner.group(1), values[0], values[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("metrics", help="metrics JSON of the detailed routing step")
    parser.add_argument("drc", help="DRC report of the detailed router")
    parser.add_argument("timing", nargs="+", help="timing report of each corner")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.metrics}")
        violations = route_violations(args.metrics, args.drc)
        setups = []
        holds = []
        for path in args.timing:
            print(f"reading {path}")
            corner, setup, hold = slacks(path)
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
            setups.append(setup)
            holds.append(hold)
    except ReportError as error:
        print(error)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {np.min(setups):.4f}")
    print(f"hold_slack_ns = {np.min(holds):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
