# Differential pair wiring tests

import klayout.db as db
import pytest

from dhovel import kit, mos
from dhovel.current_mirror import differential_pair


def region(block, layout, name):
    found = db.Region(block.cell.begin_shapes_rec(layout.layer(*kit.layer(name))))
    return found.merged()


def rails(block):
    """Rail nets of a row, ordered from the bottom of the drawing to the top."""
    found = [(port.shape.center().y, net) for net, ports in block.ports.items() for port in ports]
    return [net for _, net in sorted(found)]


def crossings(block, layout, net):
    """How many met1 columns cross each rail of a net, in rail order from the bottom."""
    met1 = region(block, layout, "met1")
    counts = []
    for port in sorted(block.ports[net], key=lambda p: p.shape.center().y):
        rail = db.Region(db.Box(int(port.shape.left * 1000), int(port.shape.bottom * 1000),
                                int(port.shape.right * 1000), int(port.shape.top * 1000)))
        counts.append((met1 & rail).count())
    return counts


def pair(layout, cache, name="pair", fingers=2, dummies=1, nets=None):
    nets = {"S": "TAIL", "B": "VDD", **(nets or {})}
    return differential_pair(layout, name, "pfet", 1, 1, fingers, dummies, nets=nets, cache=cache)


# rail order

def test_each_drain_rail_lies_between_a_source_rail_and_the_other_drain(layout, cache):
    block = pair(layout, cache)
    order = rails(block)
    print("rails from the bottom:", order)
    assert order == ["VDD", "TAIL", "DB", "DA", "TAIL", "TAIL", "GA", "TAIL", "GB", "TAIL"]


def test_body_on_the_source_leaves_one_rail_set(layout, cache):
    block = pair(layout, cache, nets={"B": "TAIL"})
    order = rails(block)
    assert order == ["TAIL", "DB", "DA", "TAIL", "TAIL", "GA", "TAIL", "GB", "TAIL"]


# columns

@pytest.mark.parametrize("fingers, dummies", [(2, 1), (4, 0), (4, 2)])
def test_both_drains_and_both_gates_cross_alike(layout, cache, fingers, dummies):
    block = pair(layout, cache, name=f"pair_{fingers}_{dummies}", fingers=fingers, dummies=dummies)
    drains = crossings(block, layout, "DA") + crossings(block, layout, "DB")
    gates = crossings(block, layout, "GA") + crossings(block, layout, "GB")
    print(f"{fingers} fingers, {dummies} dummies: drain rails crossed {drains}, gate rails crossed {gates}")
    assert drains[0] == drains[1] and gates[0] == gates[1]


def test_the_drawing_is_mirror_symmetric(layout, cache):
    block = pair(layout, cache, fingers=4)
    for name in ("met1", "met2", "li", "poly", "diff"):
        shapes = region(block, layout, name)
        centre = (shapes.bbox().left + shapes.bbox().right)
        flipped = shapes.transformed(db.Trans(db.Trans.M90, centre, 0))
        assert (shapes ^ flipped).is_empty(), name


def test_alternate_fingers_are_flipped(layout, cache):
    block = pair(layout, cache, fingers=4, dummies=1)
    assert "".join(block.pattern) == "DABBAABBAD"
    insts = sorted(block.cell.each_inst(), key=lambda inst: inst.dcplx_trans.disp.x)
    mirrors = "".join("M" if inst.dcplx_trans.is_mirror() else "." for inst in insts)
    print("mirrored fingers:", mirrors)
    # active fingers alternate from the first, and each dummy faces outwards
    assert mirrors == "..M.M.M.MM"


# row options

def test_flipped_finger_has_its_source_on_the_right(layout, cache):
    plain = mos.mos_row(layout, "row_plain", "nfet", 1, 0.5, [mos.Finger("S", "D", "G")], ["S", "D"], cache=cache)
    flipped = mos.mos_row(layout, "row_flipped", "nfet", 1, 0.5, [mos.Finger("S", "D", "G", flip=True)], ["S", "D"],
                          cache=cache)

    def via_x(block, net):
        rail = block.port(net).shape
        vias = db.Region(block.cell.begin_shapes_rec(layout.layer(*kit.layer("via1"))))
        inside = vias & db.Region(db.Box(int(rail.left * 1000), int(rail.bottom * 1000), int(rail.right * 1000),
                                         int(rail.top * 1000)))
        return inside.bbox().center().x

    assert via_x(plain, "S") < via_x(plain, "D")
    assert via_x(flipped, "S") > via_x(flipped, "D")


def test_shield_without_a_rail_below_fails(layout, cache):
    fingers = [mos.Finger("S", "D", "G")]
    with pytest.raises(ValueError, match="shield net 'X'"):
        mos.mos_row(layout, "row_shield", "nfet", 1, 0.5, fingers, ["S", "D"], above=["X", "G"], cache=cache)


def test_gate_without_a_rail_above_fails(layout, cache):
    fingers = [mos.Finger("S", "D", "G"), mos.Finger("S", "D", "H")]
    with pytest.raises(ValueError, match="gate net 'H'"):
        mos.mos_row(layout, "row_gate", "nfet", 1, 0.5, fingers, ["S", "D"], above=["S", "G", "S"], cache=cache)


@pytest.mark.parametrize("below", [["S", "S", "D"], ["S", "D", "D"]])
def test_a_net_twice_in_a_row_fails(layout, cache, below):
    fingers = [mos.Finger("S", "D", "G")]
    with pytest.raises(ValueError, match="twice in a row"):
        mos.mos_row(layout, "row_twice", "nfet", 1, 0.5, fingers, below, cache=cache)


def test_matched_net_without_a_rail_fails(layout, cache):
    fingers = [mos.Finger("S", "D", "G")]
    with pytest.raises(ValueError, match="matched: net 'E'"):
        mos.mos_row(layout, "row_matched", "nfet", 1, 0.5, fingers, ["S", "D"], matched=[("D", "E")], cache=cache)
