"""Figures under changed simulator options against a plain run"""

import argparse
import math
import pathlib
import sys

import simlog


def difference(plain, changed):
    """Change from plain in percent, None where either is not a number."""
    first = simlog.number(plain)
    second = simlog.number(changed)
    if first is None or second is None:
        return None
    if first == 0:
        return 0.0 if second == 0 else math.copysign(math.inf, second)
    return 100 * (second - first) / abs(first)


def by_corner(figures):
    """Figures keyed by bench and corner, without the parameters of --at, such as chargeform=1.0."""
    keyed = {}
    for (bench, where), values in figures.items():
        key = (bench, simlog.split_where(where)[0])
        if key in keyed:
            raise simlog.LogError(f"{bench} at {key[1]} is in the log twice")
        keyed[key] = values
    return keyed


def compare(plain, changed):
    """Lines of (figure, plain text, changed text, percent), and the figures that one run lacks."""
    lines = []
    missing = []
    others = by_corner(changed["figures"])
    for key, figures in by_corner(plain["figures"]).items():
        other = others.get(key)
        if other is None:
            missing.append(f"{key[0]} at {key[1]}, every figure")
            continue
        for name, text in figures.items():
            if name not in other:
                missing.append(f"{key[0]}.{name} at {key[1]}")
                continue
            lines.append((f"{key[0]}.{name}", text, other[name], difference(text, other[name])))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plain", help="log of the plain run")
    parser.add_argument("changed", nargs="+", help="logs of the same bench and corner under changed options")
    args = parser.parse_args(argv)

    problems = []
    try:
        print(f"reading {args.plain}")
        plain = simlog.read(args.plain)
    except simlog.LogError as error:
        print(error)
        return 1
    if not plain["figures"] or plain["failures"]:
        print(f"{args.plain}: the plain run gave no figures")
        return 1

    for path in args.changed:
        print(f"reading {path}")
        try:
            changed = simlog.read(path)
        except simlog.LogError as error:
            problems.append(str(error))
            continue
        for failure in changed["failures"]:
            problems.append(f"{path}: {failure['bench']} at {failure['where']} gave no figures")
        try:
            lines, missing = compare(plain, changed)
        except simlog.LogError as error:
            problems.append(f"{path}: {error}")
            continue
        problems += [f"{path}: {item} missing" for item in missing]

        # one table a changed run
        print()
        print(f"| Figure | {pathlib.Path(args.plain).stem} | {pathlib.Path(path).stem} | Change (%) |")
        print("|---|---|---|---|")
        for name, before, after, percent in lines:
            change = "" if percent is None else f"{percent:+.3g}"
            print(f"| {name} | {before} | {after} | {change} |")
    print()
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
