"""Netlist reduction script"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import reduce_netlist  # noqa: E402
from reduce_netlist import NetlistError  # noqa: E402

FINGER_A = "X1 a g b VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0"
# the same device with drain and source drawn the other way round
FINGER_B = "X2 b g a VSS sg13_hv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u pre_layout=0"


def netlist(*body):
    return "\n".join(["* test", ".subckt top a b g VSS"] + list(body) + [".ends top", ""])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


@pytest.mark.parametrize("order", [(FINGER_A, FINGER_B), (FINGER_B, FINGER_A)])
def test_two_fingers_become_one_device_of_two(order):
    print("merging two fingers with drain and source swapped")
    text, counts = reduce_netlist.reduce_netlist(netlist(*order), "top", "case")
    assert counts == (2, 0, 1)
    [line] = devices(text)
    values = parameters(line)
    assert values["m"] == "2"
    assert values["w"] == "2u" and values["l"] == "1u"
    # each side's area summed over both fingers, then shared out: 1p on a and 7p on a
    side_a = "ad" if line.split()[1] == "a" else "as"
    side_b = reduce_netlist.SIDE_TERMS[side_a]
    assert float(values[side_a]) == pytest.approx(4e-12)
    assert float(values[side_b]) == pytest.approx(4e-12)
    perimeter_a = "pd" if side_a == "ad" else "ps"
    assert float(values[perimeter_a]) == pytest.approx((4e-6 + 16e-6) / 2)


def test_unequal_sides_keep_their_nets():
    print("merging fingers whose drain sides differ")
    first = "X1 a g b VSS sg13_hv_nmos ad=2p pd=4u as=6p ps=8u w=2u l=1u"
    second = "X2 a g b VSS sg13_hv_nmos ad=4p pd=4u as=10p ps=8u w=2u l=1u"
    text, _ = reduce_netlist.reduce_netlist(netlist(first, second), "top", "case")
    [line] = devices(text)
    assert line.split()[1:5] == ["a", "g", "b", "VSS"]
    assert float(parameters(line)["ad"]) == pytest.approx(3e-12)
    assert float(parameters(line)["as"]) == pytest.approx(8e-12)


def test_shorted_dummy_is_dropped_and_other_lines_kept():
    print("dropping a dummy with every terminal on VSS")
    dummy = "X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"
    resistor = "X4 a b VSS rhigh l=0.22m w=0.5u"
    capacitor = "C0 a VSS 1.5e-15"
    text, counts = reduce_netlist.reduce_netlist(netlist(FINGER_A, dummy, resistor, capacitor), "top", "case")
    assert counts == (2, 1, 1)
    assert resistor in text and capacitor in text
    assert "X3 " not in text


@pytest.mark.parametrize("other", [
    "X5 a h b VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0",
    "X5 a g b VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u pre_layout=0",
    "X5 a g b VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0",
    "X5 a g c VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0",
])
def test_devices_that_differ_stay_apart(other):
    print(f"keeping apart: {other}")
    text, counts = reduce_netlist.reduce_netlist(netlist(FINGER_A, other), "top", "case")
    assert counts == (2, 0, 2)
    assert all("m=" not in line for line in devices(text))


def test_zero_area_stays_apart():
    print("keeping a device whose source area the kit works out")
    zero = "X6 a g b VSS sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0"
    text, counts = reduce_netlist.reduce_netlist(netlist(FINGER_A, zero), "top", "case")
    assert counts == (2, 0, 2)
    assert zero in text


@pytest.mark.parametrize("body, message", [
    (["X1 a g sg13_hv_nmos w=1u l=1u"], "expected d g s b"),
    (["X1 a g b VSS sg13_hv_nmos w=1u l=1u VDD"], "net after the parameters"),
    (["X1 a g b VSS sg13_hv_nmos ad=1q as=1p pd=1u ps=1u w=1u l=1u",
      "X2 a g b VSS sg13_hv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=1u"], "not a number"),
    (["X1 a g b VSS sg13_hv_nmos l=1u"], "without w"),
    (["X1 a g b VSS sg13_hv_nmos w= l=1u"], "without a value"),
    (["X4 a b VSS rhigh l=0.22m w=0.5u"], "holds no kit MOS device"),
])
def test_garbled_cell_fails(body, message):
    print(f"reading a garbled cell: {message}")
    with pytest.raises(NetlistError, match=message):
        reduce_netlist.reduce_netlist(netlist(*body), "top", "case")


def test_missing_cell_or_end_fails():
    print("reading a netlist without the cell, and one without .ends")
    with pytest.raises(NetlistError, match="no subcircuit other"):
        reduce_netlist.reduce_netlist(netlist(FINGER_A), "other", "case")
    with pytest.raises(NetlistError, match="has no .ends"):
        reduce_netlist.reduce_netlist(".subckt top a\n" + FINGER_A + "\n", "top", "case")


def test_command_writes_the_netlist_and_fails_on_a_missing_one(tmp_path, capsys):
    print("running the command on a file and on a missing file")
    source = tmp_path / "top.spice"
    source.write_text(netlist(FINGER_A, FINGER_B))
    output = tmp_path / "reduced.spice"
    assert reduce_netlist.main([str(source), "top", str(output)]) == 0
    assert "m=2" in output.read_text()
    assert "2 MOS devices read, 0 shorted dummies dropped, 1 written" in capsys.readouterr().out
    assert reduce_netlist.main([str(tmp_path / "absent.spice"), "top", str(output)]) == 1
    assert "no such netlist" in capsys.readouterr().err
