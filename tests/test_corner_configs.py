"""Configurations of the long runs against signoff/bobra.toml"""

import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAIN = tomllib.loads((ROOT / "signoff" / "bobra.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "bobra.limits.toml").read_text())
VDDL = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}
# crossings of the logic rail against the supply, each with its own VDDL
RAIL_CROSSINGS = {"slow_high_supply": 1.08}


def load(name):
    return tomllib.loads((ROOT / "corners" / name).read_text())


def options(config):
    return dict(word.split("=") for word in config["spice"]["options"].split())


@pytest.mark.parametrize("name", ["tolerance_gmin.toml", "tolerance_cshunt.toml"])
def test_tolerance_configs_repeat_the_main_one(name):
    print(f"comparing {name} with signoff/bobra.toml")
    config = load(name)
    assert config["include"] == "signoff/bobra.limits.toml"
    assert config["library"] == MAIN["library"]
    assert config.get("cell", []) == MAIN.get("cell", [])
    benches = {bench["name"]: bench for bench in MAIN["bench"]}
    for bench in config["bench"]:
        # a long run may have a longer time limit than CI's
        deck = {key: value for key, value in bench.items() if key != "minutes"}
        original = {key: value for key, value in benches[bench["name"]].items() if key != "minutes"}
        assert deck == original


def test_tolerance_options_change_only_what_they_test():
    main = options(MAIN)
    low = options(load("tolerance_gmin.toml"))
    assert float(low.pop("gmin")) == pytest.approx(float(main["gmin"]) / 100)
    assert float(low.pop("abstol")) == pytest.approx(float(main["abstol"]) / 100)
    assert low == {key: value for key, value in main.items() if key not in ("gmin", "abstol")}
    bare = options(load("tolerance_cshunt.toml"))
    assert "cshunt" in main
    assert bare == {key: value for key, value in main.items() if key != "cshunt"}


def test_crossing_corners_keep_the_logic_rail_of_their_supply():
    print("reading corners/crossings.toml")
    config = load("crossings.toml")
    assert config["include"] == "signoff/bobra.toml"
    locked = {corner["name"] for corner in LIMITS["corner"]}
    for corner in config["corner"]:
        assert corner["name"] not in locked
        assert 3.0 <= corner["vdd"] <= 3.6 and 0 <= corner["temp"] <= 70
        assert corner["params"]["vddl"] == RAIL_CROSSINGS.get(corner["name"], VDDL[corner["vdd"]])


def test_mismatch_rows_repeat_a_row_with_its_limits():
    rows = {row["figure"]: row for row in MAIN["spec"] + LIMITS["spec"]}
    for row in load("mismatch.toml")["spec"]:
        original = rows[row["figure"]]
        assert (row.get("min"), row.get("max")) == (original.get("min"), original.get("max"))
        assert row["samples"] == 30 and row["corners"] == ["slow", "fast"]
