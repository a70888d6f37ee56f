"""Netlist rules of the BOBRA blocks"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
LEAVES = ["bobra_level_shift", "bobra_reference", "bobra_detector", "bobra_diode_array", "bobra_threshold"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "cparasitic"}


def instances(path):
    """Instance lines of a netlist, joined over continuations, with the subcircuit they call."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    result = []
    for line in lines:
        if line[0].lower() != "x":
            continue
        words = [word for word in line.split() if "=" not in word]
        result.append((words[0], words[-1], line))
    return result


def own_cells():
    return {path.stem for path in SPICE.glob("*.spice")}


@pytest.mark.parametrize("cell", LEAVES + ["bobra_channel"])
def test_file_holds_its_own_subcircuit(cell):
    print(f"reading {cell}")
    text = (SPICE / f"{cell}.spice").read_text()
    assert text.startswith("* "), "a block file begins with its title"
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)
    assert names == [cell]


@pytest.mark.parametrize("cell", LEAVES + ["bobra_channel"])
def test_every_instance_calls_a_known_cell(cell):
    known = own_cells() | KIT_DEVICES
    for name, called, _ in instances(SPICE / f"{cell}.spice"):
        assert called in known, f"{cell}: {name} calls {called}"


@pytest.mark.parametrize("cell", LEAVES + ["bobra_channel"])
def test_no_multiplier_on_own_cells(cell):
    for name, called, line in instances(SPICE / f"{cell}.spice"):
        if called in own_cells():
            assert not re.search(r"\bm\s*=", line), f"{cell}: {name} has m= on {called}"


@pytest.mark.parametrize("cell", LEAVES)
def test_transistors_have_explicit_sizes(cell):
    for name, called, line in instances(SPICE / f"{cell}.spice"):
        if called.startswith("sg13_"):
            assert re.search(r"\bw=", line) and re.search(r"\bl=", line), f"{cell}: {name} has no w or l"
            assert not re.search(r"\bm\s*=", line), f"{cell}: {name} shares one mismatch draw through m="


def test_diode_array_repeats_every_unit():
    print("counting diode and sink units")
    found = instances(SPICE / "bobra_diode_array.spice")
    diodes = [line for name, _, line in found if name.startswith("xdiode")]
    sinks = [line for name, _, line in found if name.startswith("xsink")]
    assert len(diodes) == 15 and len(sinks) == 15
    for segment, size in (("1", 1), ("2", 2), ("4", 4), ("8", 8)):
        assert len([line for line in diodes if line.startswith(f"xdiode{segment}")]) == size
        assert len([line for line in sinks if line.startswith(f"xsink{segment}")]) == size
    assert len({re.sub(r"^\S+", "", line) for line in sinks if "SEG8" in line}) == 1


def test_channel_uses_every_leaf():
    called = [called for _, called, _ in instances(SPICE / "bobra_channel.spice")]
    for cell in LEAVES:
        assert cell in called, f"bobra_channel does not use {cell}"
    assert called.count("bobra_detector") == 2 and called.count("bobra_diode_array") == 2


def test_instance_parser_rejects_nothing_silently(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken\n.subckt broken a b\nx1 a b\n+ bobra_detector m=2\n.ends broken\n")
    found = instances(deck)
    assert found == [("x1", "bobra_detector", "x1 a b  bobra_detector m=2")]
    assert re.search(r"\bm\s*=", found[0][2])
