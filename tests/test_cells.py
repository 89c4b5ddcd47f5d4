# Test cell generator tests

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from dhovel import cells
from dhovel.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def folders(tmp_path, monkeypatch):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    for cell in cells.TOP_CELLS:
        shutil.copy(CASES / f"{cell}.spice", netlists / f"{cell}.spice")
    monkeypatch.chdir(tmp_path)
    return netlists, tmp_path / "gds"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def top_labels(layout, name):
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = layout.get_info(index)
    return found


@pytest.mark.parametrize("cell", cells.TOP_CELLS)
def test_every_port_is_labelled_on_metal(folders, cell):
    netlists, gds = folders
    print(f"building {cell}")
    path = cells.build(cell, netlists, gds)
    layout = read(path)
    ports = read_netlist(netlists / f"{cell}.spice").subckt(cell).ports
    labels = top_labels(layout, cell)
    assert set(ports) == set(labels)
    for info in labels.values():
        assert info.layer in (67, 68, 69, 70, 71) and info.datatype == 5


def test_sizes_come_from_the_netlist(folders):
    netlists, gds = folders
    path = netlists / "test_guard_ring.spice"
    path.write_text(path.read_text().replace("mos_n W=2 L=0.5", "mos_n W=3 L=0.6"))
    layout = read(cells.build("test_guard_ring", netlists, gds))
    names = {cell.name for cell in layout.each_cell()}
    assert "nfet_w3_l0p6_nf1" in names
    assert "nfet_w2_l0p5_nf1" not in names


def test_mirror_finger_count_follows_ratio(folders):
    netlists, gds = folders
    path = netlists / "test_current_mirror.spice"
    text = path.read_text().replace("current_mirror_n W=2 L=2 fingers=2 ratio=2", "current_mirror_n W=2 L=2 fingers=2 ratio=3")
    path.write_text(text)
    layout = read(cells.build("test_current_mirror", netlists, gds))
    row = layout.cell("test_current_mirror_n")
    assert sum(1 for _ in row.each_inst()) == 2 + 6 + 2


def test_mirror_without_dummies_from_its_own_subcircuit(folders):
    netlists, gds = folders
    path = netlists / "test_current_mirror.spice"
    text = path.read_text()
    dummy = next(line for line in text.splitlines(keepends=True) if line.startswith("XDUM B B B B sky130_fd_pr__nfet"))
    following = text[text.index(dummy) + len(dummy):].splitlines(keepends=True)[0]
    edit(path,
         ("current_mirror_n W=2 L=2 fingers=2 ratio=2 dummies=1", "current_mirror_n_no_dummies W=2 L=2 fingers=2 ratio=2 dummies=0"),
         (".subckt current_mirror_n IN", ".subckt current_mirror_n_no_dummies IN"),
         (dummy + following, ""))
    print("building test_current_mirror with only the no-dummy NMOS subcircuit")
    layout = read(cells.build("test_current_mirror", netlists, gds))
    row = layout.cell("test_current_mirror_n")
    assert sum(1 for _ in row.each_inst()) == 2 + 4


def test_two_instances_of_one_primitive_fail(folders):
    netlists, gds = folders
    path = netlists / "test_mim_array.spice"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("x1 "))
    path.write_text(text.replace(line, line + "\n" + line.replace("x1 ", "x9 ", 1)))
    with pytest.raises(NetlistError, match="2 instances of mim_array"):
        cells.build("test_mim_array", netlists, gds)


def test_missing_netlist_fails(folders):
    netlists, gds = folders
    (netlists / "test_guard_ring.spice").unlink()
    with pytest.raises(NetlistError):
        cells.build("test_guard_ring", netlists, gds)
    assert not (gds / "test_guard_ring.gds").exists()


def test_unknown_cell_fails(folders):
    netlists, gds = folders
    with pytest.raises(ValueError, match="cell"):
        cells.build("test_thyristor", netlists, gds)


def test_size_past_the_kit_limit_fails(folders):
    netlists, gds = folders
    path = netlists / "test_guard_ring.spice"
    path.write_text(path.read_text().replace("mos_n W=2 L=0.5", "mos_n W=2 L=0.495"))
    with pytest.raises(ValueError, match="l:"):
        cells.build("test_guard_ring", netlists, gds)
    assert not (gds / "test_guard_ring.gds").exists()


# guard ring nets

MET1, MET2, VIA1 = (68, 20), (69, 20), (68, 44)
LABELS = {"met1": (68, 5), "met2": (69, 5)}


def edit(path, *changes):
    text = path.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)


def placed(layout, top, name, layer):
    """One layer of a subcell, moved to where the top cell places it."""
    found = db.Region()
    for inst in top.each_inst():
        if inst.cell.name == name:
            found += db.Region(inst.cell.begin_shapes_rec(layout.layer(*layer))).transformed(inst.cplx_trans)
    return found


def labelled(layout, top, layer, text):
    """Small boxes at the labels of one text on one label layer of the top cell."""
    found = db.Region()
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text() and shape.text_string == text:
            point = shape.text.trans.disp
            found.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return found


def ring_ties(layout, net):
    """The n-well ring of the pair's test cell and the via1 cuts that tie a rail labelled net to it."""
    top = layout.cell("test_differential_pair")
    ring = placed(layout, top, "test_differential_pair_nwell", MET1)
    rail = placed(layout, top, "test_differential_pair_p", MET2).interacting(labelled(layout, top, LABELS["met2"], net))
    reach = db.Region(top.shapes(layout.layer(*MET2))).interacting(rail)
    cuts = db.Region(top.shapes(layout.layer(*VIA1))).interacting(reach).interacting(ring)
    return top, ring, rail, cuts


def test_pair_ring_takes_its_net_from_the_netlist(folders):
    netlists, gds = folders
    edit(netlists / "test_differential_pair.spice",
         ("x1 OUTA OUTB INA INB TAIL VDD differential_pair_p", "x1 OUTA OUTB INA INB TAIL TAIL differential_pair_p"),
         ("x4 VDD guard_ring_n", "x4 TAIL guard_ring_n"))
    print("building test_differential_pair with its n-well on TAIL")
    layout = read(cells.build("test_differential_pair", netlists, gds))
    top, ring, rail, cuts = ring_ties(layout, "TAIL")
    assert not ring.interacting(labelled(layout, top, LABELS["met1"], "TAIL")).is_empty()
    assert rail.count() == 1
    assert cuts.count() >= 2
    for layer in LABELS.values():
        assert ring.interacting(labelled(layout, top, layer, "VDD")).is_empty()
    assert "VDD" not in top_labels(layout, "test_differential_pair")


def test_pair_ring_on_vdd_leaves_tail_untied(folders):
    netlists, gds = folders
    layout = read(cells.build("test_differential_pair", netlists, gds))
    top, ring, rail, cuts = ring_ties(layout, "TAIL")
    assert not ring.interacting(labelled(layout, top, LABELS["met1"], "VDD")).is_empty()
    assert ring.interacting(labelled(layout, top, LABELS["met1"], "TAIL")).is_empty()
    assert rail.count() == 1
    assert cuts.is_empty()
    assert not db.Region(top.shapes(layout.layer(*VIA1))).interacting(ring).is_empty()


@pytest.mark.parametrize("cell, line, ring", [
    ("test_differential_pair", "x4 VDD guard_ring_n", "guard_ring_n"),
    ("test_differential_pair", "x3 VSS guard_ring_p", "guard_ring_p"),
    ("test_current_mirror", "x4 VDD guard_ring_n", "guard_ring_n"),
    ("test_mim_array", "x3 VSS guard_ring_p", "guard_ring_p"),
])
def test_missing_ring_fails(folders, cell, line, ring):
    netlists, gds = folders
    edit(netlists / f"{cell}.spice", (line + "\n", ""))
    with pytest.raises(NetlistError, match=f"no {ring} instance"):
        cells.build(cell, netlists, gds)
    assert not (gds / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell, line, ring", [
    ("test_differential_pair", "x4 VDD guard_ring_n", "guard_ring_n"),
    ("test_guard_ring", "x3 VSS guard_ring_p", "guard_ring_p"),
])
def test_two_rings_of_one_kind_fail(folders, cell, line, ring):
    netlists, gds = folders
    edit(netlists / f"{cell}.spice", (line, line + "\nx9 " + line.split(" ", 1)[1]))
    with pytest.raises(NetlistError, match=f"2 instances of {ring}"):
        cells.build(cell, netlists, gds)


def test_ring_the_layout_does_not_draw_fails(folders):
    netlists, gds = folders
    edit(netlists / "test_mim_array.spice",
         ("x3 VSS guard_ring_p\n", "x3 VSS guard_ring_p\nx4 VSS guard_ring_n\n"))
    path = netlists / "test_mim_array.spice"
    path.write_text(path.read_text() + "\n.subckt guard_ring_n TIE\n.ends\n")
    with pytest.raises(NetlistError, match=r"x4 \(guard_ring_n\), which its layout does not draw"):
        cells.build("test_mim_array", netlists, gds)
    assert not (gds / "test_mim_array.gds").exists()
