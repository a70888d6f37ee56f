"""Mismatch statistics of signoff runs"""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

import limits
import simlog

SAMPLE = re.compile(r"^(?P<corner>.+?) sample (?P<index>\d+)$")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    """A values.csv that is missing or cannot be read"""


def read_values(path):
    """Rows of one spec/values.csv as (row, where, value)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValuesError(f"{path}: header {header}, not {COLUMNS}")
        values = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise ValuesError(f"{path}:{number}: {len(line)} columns")
            try:
                value = float(line[2])
            except ValueError as error:
                raise ValuesError(f"{path}:{number}: value {line[2]!r}") from error
            if not np.isfinite(value):
                raise ValuesError(f"{path}:{number}: value {line[2]!r}")
            values.append((line[0], line[1], value))
    if not values:
        raise ValuesError(f"{path}: no values")
    return values


def group(values):
    """Values by row and corner, each a list of (where, value)."""
    groups = {}
    for row, where, value in values:
        sample = SAMPLE.match(where)
        corner = sample.group("corner") if sample else where
        kind = "samples" if sample else "plain"
        groups.setdefault((row, corner, kind), []).append((where, value))
    return groups


def statistics(entries, row):
    """Mean, sigma, the value nearest a limit or furthest beyond it, and the values outside."""
    values = np.array([value for _, value in entries])
    margins = np.array([limits.margin(value, row) for value in values])
    worst = int(np.argmin(margins))
    return {
        "count": len(values),
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)) if len(values) > 1 else None,
        "worst": float(values[worst]),
        "worst_where": entries[worst][0],
        "outside": [(where, value) for (where, value), spread in zip(entries, margins) if spread < 0],
    }


def describe(row):
    bounds = []
    if row["min"] is not None:
        bounds.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        bounds.append(f"at most {row['max']:g}")
    text = ", ".join(bounds) or "no limit"
    return text + (" (stretch)" if row["stretch"] else "")


def verdicts(log, stretch):
    """Rows that signoff could not measure or found missed, and runs that failed, from a run's log."""
    problems = [f"{failure['bench']} {failure['where']}: {failure['text']}" for failure in log["failures"]]
    for row in log["rows"]:
        if row["status"].startswith("met") or (row["row"] in stretch and row["status"].startswith("missed")):
            continue
        problems.append(f"row {row['row']}, {row['status']}: {row['text']}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration whose rows give the limits")
    parser.add_argument("runs", nargs="+", help="folders of signoff sim runs, each with its output in FOLDER.log")
    args = parser.parse_args(argv)

    # values of every run, and what signoff said of its rows
    problems = []
    try:
        rows = limits.read_rows(args.config)
        stretch = {name for name, row in rows.items() if row["stretch"]}
        values = []
        for run in args.runs:
            run = pathlib.Path(run)
            print(f"reading {run}")
            problems += verdicts(simlog.read(run.parent / f"{run.name}.log"), stretch)
            values += read_values(run / "spec" / "values.csv")
    except (limits.ConfigError, ValuesError, simlog.LogError) as error:
        print(error)
        return 1

    unknown = sorted({row for row, _, _ in values if row not in rows})
    if unknown:
        print(f"rows not in {args.config}: {', '.join(unknown)}")
        return 1

    # one block a row and corner, samples apart from plain runs
    outside = 0
    for (name, corner, kind), entries in group(values).items():
        row = rows[name]
        result = statistics(entries, row)
        sigma = "-" if result["sigma"] is None else f"{result['sigma']:.4g}"
        print(f"{name} at {corner}, {result['count']} {kind}: mean {result['mean']:.4g}, sigma {sigma}, "
              f"worst {result['worst']:.4g} at {result['worst_where']}, limit {describe(row)} {row['unit']}".rstrip())
        for where, value in result["outside"]:
            print(f"  outside the limit: {value:.6g} at {where}")
        outside += len(result["outside"])
    print(f"{len(values)} values, {outside} outside their row's limit")
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
