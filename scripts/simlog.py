"""Figures and rows in the log of a signoff sim run"""

import pathlib
import re

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<items>.+)$")
ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>.+)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
ROW_WHERE = re.compile(r"\) at (?P<where>[^;]+)")


class LogError(Exception):
    """A log that is missing, empty or holds no result"""


def number(text):
    """The value as a float, or None where it is a range or a word."""
    try:
        return float(text)
    except ValueError:
        return None


def read(path):
    """Figures and rows of one log.

    figures maps (bench, where) to {name: text}, rows is a list of dicts with row, status, value
    and where, and failures lists the runs that printed no figures.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    figures = {}
    rows = []
    failures = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rest = row.group("rest")
            where = ROW_WHERE.search(rest)
            measured = row.group("status").startswith(("met", "missed"))
            rows.append({
                "row": row.group("row"),
                "status": row.group("status"),
                "value": number(rest.split()[0]) if rest and measured else None,
                "where": where.group("where").strip() if where else "",
                "text": rest,
            })
            continue
        summary = SUMMARY.match(line)
        if not summary or line.startswith("Not a sign-off"):
            continue
        items = [ITEM.match(item) for item in summary.group("items").split(", ")]
        key = (summary.group("bench"), summary.group("where").strip())
        if all(items):
            figures[key] = {item.group("name"): item.group("value") for item in items}
        else:
            failures.append({"bench": key[0], "where": key[1], "text": summary.group("items")})
    if not figures and not rows and not failures:
        raise LogError(f"{path}: no figures and no rows")
    return {"figures": figures, "rows": rows, "failures": failures}


def split_where(where):
    """Corner and the rest of a where text, such as ('fast_cold', 'temp=0')."""
    words = where.split(" ", 1)
    return words[0], words[1] if len(words) > 1 else ""
