# Primitive schematic tests

import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dhovel import cells
from dhovel.netlist import NetlistError, number, primitive_of, primitive_sizes, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST_SH = ROOT / "xschem" / "netlist.sh"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_MOS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
TEST_CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("test_*.sch"))
MIRROR = {"W": 2.0, "L": 2.0, "fingers": 2.0, "ratio": 2.0}
SEED = 7


def netlist_sh(folder, *sheets):
    command = ["sh", str(NETLIST_SH), "-o", str(folder), *map(str, sheets)]
    print("running", " ".join(command))
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(run.stdout + run.stderr)
    return run


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    run = netlist_sh(folder, CASES / "test_dummies.sch", CASES / "test_dummies_other.sch")
    assert run.returncode == 0, "netlist.sh failed on the test_dummies sheets"
    paths = {cell: folder / f"{cell}.spice" for cell in ("test_dummies", "test_dummies_other")}
    for path in paths.values():
        assert path.is_file(), f"netlist.sh wrote no {path}"
    return paths


@pytest.fixture
def dummies_netlist(netlists):
    return netlists["test_dummies"]


def device_lines(netlist, cell):
    return {inst.name.upper(): inst for inst in netlist.subckt(cell).instances}


# Netlisting with and without dummies

def test_no_dummies_variant_chosen(dummies_netlist):
    netlist = read_netlist(dummies_netlist)
    top = {inst.name: inst for inst in netlist.subckt("test_dummies").instances}
    print("instances:", {name: inst.cell for name, inst in top.items()})
    assert top["x1"].cell == "current_mirror_n_no_dummies"
    assert top["x2"].cell == "current_mirror_n"
    assert top["x3"].cell == "differential_pair_p_no_dummies"
    assert top["x1"].params["dummies"] == "0"
    assert top["x3"].params["dummies"] == "0"
    assert set(device_lines(netlist, "current_mirror_n_no_dummies")) == {"XREF", "XOUT"}
    assert set(device_lines(netlist, "differential_pair_p_no_dummies")) == {"XA", "XB"}


@pytest.mark.parametrize("cell, sheet, instance", [
    ("current_mirror_n", "test_dummies", "x1"), ("differential_pair_p", "test_dummies", "x3"),
    ("current_mirror_p", "test_dummies_other", "x1"), ("differential_pair_n", "test_dummies_other", "x2"),
])
def test_variant_is_base_without_dummy(netlists, cell, sheet, instance):
    netlist = read_netlist(netlists[sheet])
    base = netlist.subckt(cell)
    variant = netlist.subckt(cell + "_no_dummies")
    print(cell, [inst.name for inst in base.instances], "->", [inst.name for inst in variant.instances])
    assert variant.ports == base.ports
    assert variant.params == base.params
    assert "XDUM" in [inst.name.upper() for inst in base.instances]
    assert variant.instances == [inst for inst in base.instances if inst.name.upper() != "XDUM"]

    # Check the sheet's instance reads as the primitive with no dummies
    name, sizes = primitive_sizes(netlists[sheet], sheet)[instance]
    assert name == cell
    assert sizes["dummies"] == 0


def test_dummy_kept_with_one_dummy(dummies_netlist):
    netlist = read_netlist(dummies_netlist)
    top = {inst.name: inst for inst in netlist.subckt("test_dummies").instances}
    assert top["x2"].params["dummies"] == "1"
    dummy = device_lines(netlist, "current_mirror_n")["XDUM"]
    print("dummy line:", dummy.nets, dummy.cell, dummy.params)
    assert dummy.cell == "sky130_fd_pr__nfet_g5v0d10v5"
    assert dummy.nets == ["B"] * 4
    assert dummy.params["mult"] == "{2*dummies}"
    assert dummy.params["m"] == "{2*dummies}"


def test_sizes_name_the_primitive(dummies_netlist):
    print("taking the sizes")
    assert primitive_sizes(dummies_netlist, "test_dummies") == {
        "x1": ("current_mirror_n", {**MIRROR, "dummies": 0.0}),
        "x2": ("current_mirror_n", {**MIRROR, "dummies": 1.0}),
        "x3": ("differential_pair_p", {"W": 4.0, "L": 4.0, "fingers": 4.0, "dummies": 0.0}),
    }
    netlist = read_netlist(dummies_netlist)
    assert [inst.name for inst in netlist.instances_of("test_dummies", "current_mirror_n")] == ["x1", "x2"]
    assert [inst.name for inst in netlist.instances_of("test_dummies", "differential_pair_p")] == ["x3"]


@pytest.mark.parametrize("case, words", [
    ("test_dummies_unset", ["x1 sets dummies=0 on current_mirror_n", "schematic=current_mirror_n_no_dummies.sch"]),
    ("test_dummies_variant", ["x1 uses current_mirror_n_no_dummies, which has no dummy device, with dummies=1"]),
])
def test_netlisting_refuses_mismatch(tmp_path, case, words):
    run = netlist_sh(tmp_path, CASES / f"{case}.sch")
    assert run.returncode == 1
    for word in words:
        assert word in run.stderr
    assert not (tmp_path / f"{case}.spice").exists()


def test_layout_reads_the_variant(tmp_path):
    run = netlist_sh(tmp_path / "netlist", CASES / "no_dummies" / "test_current_mirror.sch")
    assert run.returncode == 0, "netlist.sh failed on the mirrors without dummies"
    design = cells.Design(tmp_path / "netlist" / "test_current_mirror.spice", "test_current_mirror")
    assert design.one("current_mirror_n")[1]["dummies"] == 0
    assert design.one("current_mirror_p")[1]["dummies"] == 0

    # Build both mirrors with and without dummies and compare the row widths
    (tmp_path / "with").mkdir()
    (tmp_path / "with" / "test_current_mirror.spice").write_text((CASES / "test_current_mirror.spice").read_text())
    widths = {}
    for case, folder in (("without", tmp_path / "netlist"), ("with", tmp_path / "with")):
        layout = db.Layout()
        layout.read(str(cells.build("test_current_mirror", folder, tmp_path / case)))
        widths[case] = {row: layout.cell(f"test_current_mirror_{row}").dbbox().width() for row in "np"}
    print("row widths:", widths)
    for row in "np":
        assert widths["without"][row] < widths["with"][row]


# Operating point with the kit's models

BENCH = """\
Mirrors and pair of test_dummies at {corner}
.lib {library} {corner}
.include {netlist}
.option seed={seed}
Vvdd vdd 0 3.3
Inin vdd nin 1u
Vnout nout 0 1.65
Imin vdd min 1u
Vmout mout 0 1.65
Itail vdd tail 2u
Vga ga 0 1.0
Vgb gb 0 1.0
Vda da 0 0
Vdb db 0 0
xdut vdd 0 nin nout min mout ga gb da db tail test_dummies
.control
op
let x1_out = -i(vnout)
let x2_out = -i(vmout)
let x3_da = i(vda)
let x3_db = i(vdb)
print x1_out x2_out x3_da x3_db
.endc
.end
"""
FIGURES = ("x1_out", "x2_out", "x3_da", "x3_db")


def operating_point(netlist, corner, folder):
    assert KIT_LIBRARY.is_file(), f"no kit library at {KIT_LIBRARY}"
    deck = folder / f"bench_{corner}.sp"
    deck.write_text(BENCH.format(corner=corner, library=KIT_LIBRARY, netlist=netlist, seed=SEED))
    print("simulating", deck)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE))
    figures = {}
    for name in FIGURES:
        text = found.get(name)
        value = float(text) if text is not None and re.fullmatch(r"[-+.\deE]+|-?nan|-?inf", text) else math.nan
        if not math.isfinite(value):
            bad = [line for line in output.splitlines() if "nan" in line.lower() or "error" in line.lower()]
            raise AssertionError(f"ngspice gave no finite {name} at {corner} (exit {run.returncode}): "
                                 + " | ".join(bad[:4]))
        figures[name] = value
    assert run.returncode == 0, f"ngspice exited {run.returncode}"
    print(corner, {name: f"{value * 1e6:.4f} uA" for name, value in figures.items()})
    return figures


@pytest.mark.parametrize("corner, spread", [("tt", 0.05), ("tt_mm", 0.25)])
def test_operating_point(dummies_netlist, tmp_path, corner, spread):
    figures = operating_point(dummies_netlist, corner, tmp_path)
    for name in ("x1_out", "x2_out"):
        assert figures[name] == pytest.approx(2e-6, rel=spread), name
    assert figures["x3_da"] + figures["x3_db"] == pytest.approx(2e-6, rel=1e-3)
    assert figures["x3_da"] == pytest.approx(1e-6, rel=spread)
    assert figures["x3_db"] == pytest.approx(1e-6, rel=spread)
    if corner == "tt":
        assert figures["x1_out"] == pytest.approx(figures["x2_out"], rel=1e-6)


def test_operating_point_catches_zero_mult(dummies_netlist, tmp_path):
    # Point x1 back at the schematic with the dummy device, as a forgotten variant would
    text = dummies_netlist.read_text()
    broken, count = re.subn(r"^(x1 .*) current_mirror_n_no_dummies ", r"\1 current_mirror_n ", text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "test_dummies.spice"
    path.write_text(broken)
    with pytest.raises(AssertionError, match="nan"):
        operating_point(path, "tt", tmp_path)


# Kit devices carry m equal to mult

def same_expression(first, second):
    try:
        return number(first) == number(second)
    except ValueError:
        pass

    def bare(text):
        text = "".join(text.split()).lower()
        if len(text) > 1 and text[0] + text[-1] in ("{}", "''"):
            text = text[1:-1]
        return text

    return bare(first) == bare(second)


def multiplier_faults(path):
    netlist = read_netlist(path)
    faults, seen = [], 0
    for cell in netlist.subckts.values():
        for inst in cell.instances:
            if inst.cell.lower() not in KIT_MOS:
                continue
            seen += 1
            params = {key.lower(): value for key, value in inst.params.items()}
            where = f"{path}:{inst.line}: {inst.name} in {cell.name}"
            missing = [key for key in ("m", "mult") if key not in params]
            if missing:
                faults.append(f"{where} has no {' and no '.join(missing)}")
            elif not same_expression(params["m"], params["mult"]):
                faults.append(f"{where} has m={params['m']} but mult={params['mult']}")

    # Count the kit names on the file's cards, so that a line the reader did not take fails
    named = 0
    for line in Path(path).read_text().splitlines():
        if not line.lstrip().startswith("*"):
            named += sum(line.lower().count(name) for name in KIT_MOS)
    if named != seen:
        faults.append(f"{path}: a kit device is named {named} times but {seen} lines were read as instances")
    return faults, seen


def assert_multipliers(path):
    faults, seen = multiplier_faults(path)
    print(f"{path}: {seen} kit device lines")
    assert not faults, "\n".join(faults)


def test_test_cells_found():
    print("test cells:", TEST_CELLS)
    assert TEST_CELLS


@pytest.mark.parametrize("cell", TEST_CELLS)
def test_xschem_netlist_multipliers(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists (make test does it first)"
    assert_multipliers(path)


@pytest.mark.parametrize("path", sorted(CASES.glob("*.spice")), ids=lambda path: path.name)
def test_committed_netlist_multipliers(path):
    assert_multipliers(path)


@pytest.mark.parametrize("sheet", ["test_dummies", "test_dummies_other"])
def test_dummies_netlist_multipliers(netlists, sheet):
    assert_multipliers(netlists[sheet])


def kit_deck(tmp_path, line):
    path = tmp_path / "kit.spice"
    path.write_text(f".subckt cell D G S B\n{line}\n.ends\n")
    return path


@pytest.mark.parametrize("params", [
    "mult=2 m=2", "m=2 mult=2.0", "MULT=4 M={4}", "mult={fingers*ratio} m={ fingers*ratio }",
    "mult='2*dummies' m={2*dummies}",
])
def test_equal_multipliers_pass(tmp_path, params):
    for device in sorted(KIT_MOS):
        path = kit_deck(tmp_path, f"XM1 D G S B {device} L=1 W=1 nf=1 {params}")
        print(device, params)
        faults, seen = multiplier_faults(path)
        assert seen == 1 and faults == []


@pytest.mark.parametrize("params, fault", [
    ("mult=2", "has no m"),
    ("m=2", "has no mult"),
    ("nf=1", "has no m and no mult"),
    ("mult=2 m=3", "has m=3 but mult=2"),
    ("mult=3 m=2", "has m=2 but mult=3"),
    ("mult={fingers} m={fingers*ratio}", "has m={fingers*ratio} but mult={fingers}"),
    ("mult={fingers*ratio} m={fingers}", "has m={fingers} but mult={fingers*ratio}"),
    ("mult=2 m={2*dummies}", "has m={2*dummies} but mult=2"),
])
def test_unequal_multipliers_fail(tmp_path, params, fault):
    for device in sorted(KIT_MOS):
        path = kit_deck(tmp_path, f"XM1 D G S B {device} L=1 W=1 {params}")
        faults, seen = multiplier_faults(path)
        print(device, params, faults)
        assert seen == 1
        assert faults == [f"{path}:2: XM1 in cell {fault}"]


def test_kit_line_outside_a_subcircuit_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text("XM1 D G 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 mult=2 m=2\n.end\n")
    faults, seen = multiplier_faults(path)
    print(faults)
    assert seen == 0
    assert faults == [f"{path}: a kit device is named 1 times but 0 lines were read as instances"]


def test_missing_or_garbled_netlist_fails(tmp_path):
    print("reading a missing and a garbled netlist")
    with pytest.raises(NetlistError, match="absent.spice"):
        multiplier_faults(tmp_path / "absent.spice")
    path = kit_deck(tmp_path, "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W={1 mult=2 m=2")
    with pytest.raises(NetlistError, match="unclosed"):
        multiplier_faults(path)


# Variant names in the reader

VARIANTS = """\
.subckt test_cell NIN NOUT VSS
{lines}
.ends
.subckt current_mirror_n IN OUT S B W=2 L=2 fingers=2 ratio=2 dummies=1
.ends
.subckt current_mirror_n_no_dummies IN OUT S B W=2 L=2 fingers=2 ratio=2 dummies=1
.ends
.subckt differential_pair_n_no_dummies DA DB GA GB S B W=4 L=4 fingers=4
.ends
"""


def variant_deck(tmp_path, *lines):
    path = tmp_path / "cell.spice"
    path.write_text(VARIANTS.format(lines="\n".join(lines)))
    return path


@pytest.mark.parametrize("name, primitive", [
    ("current_mirror_n", "current_mirror_n"), ("Current_Mirror_P_No_Dummies", "current_mirror_p"),
    ("differential_pair_n_no_dummies", "differential_pair_n"), ("guard_ring_p", "guard_ring_p"),
    ("mos_n_no_dummies", None), ("mim_array_no_dummies", None), ("no_dummies", None),
    ("current_mirror_n_no_dummies_no_dummies", None), ("sky130_fd_pr__nfet_g5v0d10v5", None),
])
def test_primitive_of(name, primitive):
    print(name, "->", primitive)
    assert primitive_of(name) == primitive


def test_variant_sizes(tmp_path):
    path = variant_deck(tmp_path,
                        "x1 NIN NOUT VSS VSS current_mirror_n_no_dummies W=3 dummies=0",
                        "x2 NIN NOUT NIN NOUT VSS VSS differential_pair_n_no_dummies fingers=2")
    print("reading variants")
    assert primitive_sizes(path, "test_cell") == {
        "x1": ("current_mirror_n", {**MIRROR, "W": 3.0, "dummies": 0.0}),
        "x2": ("differential_pair_n", {"W": 4.0, "L": 4.0, "fingers": 2.0, "dummies": 0.0}),
    }


@pytest.mark.parametrize("line, words", [
    ("x1 NIN NOUT VSS VSS current_mirror_n dummies=0",
     ["x1 sets dummies=0 on current_mirror_n", "schematic=current_mirror_n_no_dummies.sch"]),
    ("x1 NIN NOUT VSS VSS current_mirror_n_no_dummies dummies=1",
     ["x1 uses current_mirror_n_no_dummies, which has no dummy device, with dummies=1"]),
    ("x1 NIN NOUT VSS VSS current_mirror_n_no_dummies",
     ["x1 uses current_mirror_n_no_dummies, which has no dummy device, with dummies=1"]),
    ("x1 NIN NOUT NIN NOUT VSS VSS differential_pair_n_no_dummies dummies=2",
     ["which differential_pair_n_no_dummies does not declare"]),
])
def test_variant_mismatch_fails(tmp_path, line, words):
    path = variant_deck(tmp_path, line)
    with pytest.raises(NetlistError) as caught:
        primitive_sizes(path, "test_cell")
    message = str(caught.value)
    print("  raised:", message)
    assert f"{path}:2:" in message
    for word in words:
        assert word in message
