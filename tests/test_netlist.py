# Netlist reader tests

from pathlib import Path

import pytest

from dhovel.netlist import NetlistError, number, primitive_sizes, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "test_current_mirror.spice"

MIRROR = {"W": 2.0, "L": 2.0, "fingers": 2.0, "ratio": 2.0, "dummies": 1.0}

PRIMITIVE = """\
.subckt current_mirror_n IN OUT S B W=2 L=2 fingers=2 ratio=2 dummies=1
XREF IN IN S B sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W} nf=1 m={fingers}
.ends
.subckt guard_ring_p TIE
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def top(lines, ports="VDD VSS NIN NOUT"):
    return f".subckt test_cell {ports}\n" + "\n".join(lines) + "\n.ends\n" + PRIMITIVE


def fails(path, *words):
    with pytest.raises(NetlistError) as caught:
        primitive_sizes(path, "test_cell")
    message = str(caught.value)
    print("  raised:", message)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# Netlist written by xschem

def test_xschem_netlist():
    print("reading", CASE.name)
    netlist = read_netlist(CASE)
    assert set(netlist.subckts) == {
        "test_current_mirror", "current_mirror_n", "current_mirror_p", "guard_ring_p", "guard_ring_n"}
    cell = netlist.subckts["test_current_mirror"]
    assert cell.ports == ["VDD", "VSS", "NIN", "NOUT", "PIN", "POUT"]
    assert [inst.name for inst in cell.instances] == ["x1", "x2", "x3", "x4"]

    mirror = netlist.subckts["current_mirror_n"]
    assert mirror.ports == ["IN", "OUT", "S", "B"]
    assert mirror.params == {"W": "2", "L": "2", "fingers": "2", "ratio": "2", "dummies": "1"}
    devices = {inst.name: inst for inst in mirror.instances}
    assert devices["XREF"].nets == ["IN", "IN", "S", "B"]
    assert devices["XOUT"].cell == "sky130_fd_pr__nfet_g5v0d10v5"
    assert devices["XOUT"].params["m"] == "{fingers*ratio}"
    assert devices["XDUM"].nets == ["B"] * 4

    found = netlist.instances_of("test_current_mirror", "current_mirror_p")
    assert [(inst.name, inst.nets) for inst in found] == [("x2", ["PIN", "POUT", "VDD", "VDD"])]

    print("taking the sizes")
    assert primitive_sizes(CASE, "test_current_mirror") == {
        "x1": ("current_mirror_n", MIRROR),
        "x2": ("current_mirror_p", {**MIRROR, "L": 6.0}),
        "x3": ("guard_ring_p", {}),
        "x4": ("guard_ring_n", {}),
    }


@pytest.mark.parametrize("cell", ["test_guard_ring", "test_current_mirror", "test_differential_pair", "test_mim_array"])
def test_copy_matches_fresh_netlist(cell):
    fresh = ROOT / "build" / "netlist" / f"{cell}.spice"
    copy = ROOT / "tests" / "cases" / f"{cell}.spice"
    print("comparing", copy, "with", fresh)
    assert fresh.is_file(), f"{fresh} is missing: run make netlists first"
    assert read_netlist(fresh).subckts == read_netlist(copy).subckts


# Syntax

@pytest.mark.parametrize("text, value", [
    ("2", 2.0), ("0.5", 0.5), ("-3", -3.0), (".25", 0.25), ("1.5e3", 1500.0), ("2E-6", 2e-6),
    ("2u", 2e-6), ("7n", 7e-9), ("10p", 10e-12), ("5f", 5e-15), ("3k", 3e3),
    ("4m", 4e-3), ("4M", 4e-3), ("1meg", 1e6), ("1MEG", 1e6), ("2g", 2e9), ("1t", 1e12), ("1mil", 25.4e-6),
    ("{4}", 4.0), ("{ 2.5u }", 2.5e-6), ("'8'", 8.0),
])
def test_suffixes(text, value):
    print("number", text)
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2x", "2um", "1e", "{W}", "{2*2}", "'W*0.29'", "2 u", "0x10"])
def test_not_a_number(text):
    print("refusing", repr(text))
    with pytest.raises(ValueError):
        number(text)


def test_continuation_comments_and_case(tmp_path):
    text = """\
* deck title
.SUBCKT test_cell VDD VSS
+ NIN NOUT
* a comment between the parts of a card
X1 NIN NOUT
+ VSS VSS current_mirror_n W = 4 $ inline comment
+ L= 0.5 fingers =3 ; another one

.Ends test_cell
.subckt current_mirror_n IN OUT S B PARAMS: W=2 L=2
+ fingers=2 ratio=2 dummies=1
.ENDS
"""
    path = write(tmp_path, text)
    print("reading continued cards")
    cell = read_netlist(path).subckts["test_cell"]
    assert cell.ports == ["VDD", "VSS", "NIN", "NOUT"]
    assert cell.instances[0].nets == ["NIN", "NOUT", "VSS", "VSS"]
    assert cell.instances[0].line == 5
    assert primitive_sizes(path, "TEST_CELL") == {
        "X1": ("current_mirror_n", {"W": 4.0, "L": 0.5, "fingers": 3.0, "ratio": 2.0, "dummies": 1.0})}


def test_defaults_fill_omitted_parameters(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS current_mirror_n fingers=4"]))
    print("omitting W, L, ratio and dummies")
    sizes = primitive_sizes(path, "test_cell")
    assert sizes["x1"][1] == {"W": 2.0, "L": 2.0, "fingers": 4.0, "ratio": 2.0, "dummies": 1.0}


def test_both_orders(tmp_path):
    lines = ["x1 NIN NOUT VSS VSS current_mirror_n W=3 fingers=2",
             "x2 NOUT NIN VSS VSS current_mirror_n ratio=3",
             "x3 VSS guard_ring_p",
             "XK1 NIN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=2"]
    forward = write(tmp_path, top(lines), "forward.spice")
    backward = write(tmp_path, PRIMITIVE + top(lines[::-1]).replace(PRIMITIVE, ""), "backward.spice")
    print("reading both orders")
    first = primitive_sizes(forward, "test_cell")
    assert first == primitive_sizes(backward, "test_cell")
    assert set(first) == {"x1", "x2", "x3"}
    assert first["x2"] == ("current_mirror_n", dict(MIRROR, ratio=3.0))


# Limits

@pytest.mark.parametrize("setting, good", [
    ("fingers=1", True), ("fingers=0", False), ("fingers=2.5", False),
    ("dummies=0", False), ("dummies=-1", False),
    ("ratio=1", True), ("ratio=0.999", False),
    ("W=0.001", True), ("W=0", False), ("L=-0.5", False),
])
def test_limits(tmp_path, setting, good):
    path = write(tmp_path, top([f"x1 NIN NOUT VSS VSS current_mirror_n {setting}"]))
    print("setting", setting)
    if good:
        key, value = setting.split("=")
        assert primitive_sizes(path, "test_cell")["x1"][1][key] == float(value)
    else:
        fails(path, ":2:", setting)


# Errors

def test_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    print("reading a missing file")
    with pytest.raises(NetlistError, match="absent.spice"):
        read_netlist(path)


def test_no_top(tmp_path):
    path = write(tmp_path, PRIMITIVE)
    fails(path, "no .subckt test_cell")


def test_ends_missing(tmp_path):
    path = write(tmp_path, ".subckt test_cell A\nx3 A guard_ring_p\n")
    fails(path, ":1:", "no .ends")
    path = write(tmp_path, ".subckt test_cell A\nx3 A guard_ring_p\n" + PRIMITIVE)
    fails(path, ":1:", "no .ends before line 3")


def test_ends_alone(tmp_path):
    path = write(tmp_path, PRIMITIVE + ".ends\n")
    fails(path, ":6:", ".ends without .subckt")


def test_too_few_nets(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS current_mirror_n"]))
    fails(path, ":2:", "x1 has 3 nets", "IN OUT S B")


def test_unparsable_number(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS current_mirror_n W=2x"]))
    fails(path, ":2:", "'2x'")
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS current_mirror_n W={L*2}"]))
    fails(path, ":2:", "{L*2}")


def test_bad_default(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS current_mirror_n"]).replace("W=2 L=2", "W=2 L=two"))
    fails(path, ":4:", "'two'")


@pytest.mark.parametrize("line, words", [
    ("x1 NIN NOUT VSS VSS current_mirror_n W={2", ["unclosed"]),
    ("x1 NIN NOUT VSS VSS current_mirror_n W=2}", ["'}'"]),
    ("x1 NIN NOUT VSS VSS current_mirror_n W=", ["bad parameter"]),
    ("x1 NIN NOUT VSS current_mirror_n W=2 VSS", ["follows the parameters"]),
    ("x1 NIN NOUT VSS VSS current_mirror_n W=2 w=3", ["given twice"]),
    ("x1 W=2", ["no subcircuit name"]),
])
def test_garbled_line(tmp_path, line, words):
    path = write(tmp_path, top([line]))
    fails(path, ":2:", *words)


def test_garbled_structure(tmp_path):
    path = write(tmp_path, "+ W=2\n" + top(["x3 VSS guard_ring_p"]))
    fails(path, ":1:", "continues nothing")
    path = write(tmp_path, top(["x3 VSS guard_ring_p", "x3 VDD guard_ring_p"]))
    fails(path, ":3:", "x3 appears twice")
    path = write(tmp_path, top(["x3 VSS guard_ring_p"]) + ".subckt guard_ring_p TIE\n.ends\n")
    fails(path, ":9:", "defined twice")
    path = write(tmp_path, top(["x3 VSS guard_ring_p"]).replace(".ends\n", ".ends other\n", 1))
    fails(path, ":3:", "closes .subckt test_cell")


def test_undeclared_parameter(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS current_mirror_n W=2 nf=2"]))
    fails(path, ":2:", "x1 sets nf", "current_mirror_n does not declare")
    path = write(tmp_path, top(["x3 VSS guard_ring_p W=1"]))
    fails(path, ":2:", "has: none")


def test_primitive_not_defined(tmp_path):
    path = write(tmp_path, top(["x1 NIN NOUT VSS VSS mos_n W=2 L=0.5 fingers=1"]))
    fails(path, ":2:", "no .subckt mos_n")
