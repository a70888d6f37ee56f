"""Crossing runs as one table"""

import argparse
import sys

import limits
import simlog


def collect(paths, stretch=()):
    """Figures and rows of every log by corner, and the problems met on the way."""
    corners = []
    figures = {}
    rows = {}
    problems = []
    for path in paths:
        print(f"reading {path}")
        try:
            log = simlog.read(path)
        except simlog.LogError as error:
            problems.append(str(error))
            continue
        logcorners = [simlog.split_where(where)[0] for _, where in log["figures"]]
        logcorners += [simlog.split_where(failure["where"])[0] for failure in log["failures"]]
        for failure in log["failures"]:
            problems.append(f"{path}: {failure['bench']} at {failure['where']} gave no figures: {failure['text']}")
        if not log["figures"]:
            problems.append(f"{path}: no figures")
        for corner in logcorners:
            if corner not in corners:
                corners.append(corner)

        # figures, one line each, with the run's sweep point beside the name
        for (bench, where), values in log["figures"].items():
            corner, sweep = simlog.split_where(where)
            for name, text in values.items():
                label = f"{bench}.{name}" + (f" ({sweep})" if sweep else "")
                figures.setdefault(label, {})[corner] = text

        # rows, by the corner of their worst value or else of the log
        for row in log["rows"]:
            corner = simlog.split_where(row["where"])[0] if row["where"] else (logcorners or ["?"])[0]
            if row["status"].startswith("met"):
                state = "met"
            elif row["status"].startswith("missed"):
                state = "missed"
            else:
                state = row["status"]
            value = "" if row["value"] is None else f"{row['value']:g} "
            if row["row"] in stretch:
                rows.setdefault(row["row"], {})[corner] = (value + state + " (stretch)", "stretch")
            else:
                rows.setdefault(row["row"], {})[corner] = (value + state, state)
    return corners, figures, rows, problems


def table(title, corners, entries):
    """A markdown table with one line an entry and one column a corner."""
    lines = [f"| {title} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label in entries:
        cells = []
        for corner in corners:
            cell = entries[label].get(corner, "")
            cells.append(cell[0] if isinstance(cell, tuple) else cell)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration of the runs, for its stretch rows")
    parser.add_argument("logs", nargs="+", help="logs of signoff sim, one bench at one corner each")
    args = parser.parse_args(argv)

    try:
        stretch = {name for name, row in limits.read_rows(args.config).items() if row["stretch"]}
    except limits.ConfigError as error:
        print(error)
        return 1
    corners, figures, rows, problems = collect(args.logs, stretch)
    print()
    print(table("Figure", corners, figures))
    print()
    print(table("Row", corners, rows))
    print()

    # rows that were missed or not measured, and logs that could not be read
    # A stretch row is printed with its value and gates nothing.
    counts = {"met": 0, "missed": 0, "stretch": 0}
    for name, by_corner in rows.items():
        for corner, (text, state) in by_corner.items():
            counts[state] = counts.get(state, 0) + 1
            if state not in ("met", "stretch"):
                problems.append(f"row {name} at {corner}: {text}")
    for problem in problems:
        print(problem)
    others = sum(count for state, count in counts.items() if state not in ("met", "missed", "stretch"))
    print(f"{len(args.logs)} logs, {counts['met']} rows met, {counts['missed']} missed, "
          f"{others} not measured, {counts['stretch']} stretch")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
