"""Rows of a signoff configuration and its includes"""

import pathlib
import tomllib


class ConfigError(Exception):
    """A configuration that is missing or cannot be read"""


def read_rows(config, root="."):
    """Every [[spec]] row by name, with its includes, whose paths are taken from root."""
    root = pathlib.Path(root)
    rows = {}
    pending = [pathlib.Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError as error:
            raise ConfigError(f"{path}: no such configuration") from error
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}") from error
        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        pending.extend(root / include for include in includes)
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise ConfigError(f"{path}: a row without a name")
            rows[spec["name"]] = {
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch", False)),
                "figure": spec.get("figure", ""),
            }
    return rows


def margin(value, row):
    """Distance of a value inside its row's nearer limit, negative outside it."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else float("inf")
