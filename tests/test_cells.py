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
