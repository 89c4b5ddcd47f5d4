# Primitive and geometry tests

from fractions import Fraction

import klayout.db as db
import pytest

from dhovel import canvas, guard_ring, mos, patterns
from dhovel.current_mirror import current_mirror, differential_pair
from dhovel.mim_array import check_columns, mim_array


def labels(cell, layout):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


# geometry helpers

def test_union_takes_the_outermost_edges_in_either_order():
    low = canvas.box(0, 0, 1, 1)
    high = canvas.box(2, -1, 3, 0.5)
    for boxes in ([low, high], [high, low]):
        assert canvas.union(boxes) == canvas.box(0, -1, 3, 1)


def test_union_of_nothing_fails():
    with pytest.raises(ValueError):
        canvas.union([])


def test_box_orders_its_corners():
    assert canvas.box(1, 1, 0, 0) == canvas.box(0, 0, 1, 1)


def test_box_snaps_to_the_grid():
    shape = canvas.box(0.0012, 0, 0.4988, 1)
    assert shape.left == 0.0 and shape.right == 0.5


@pytest.mark.parametrize("length, count", [(0.169, 0), (0.17, 1), (0.509, 1), (0.51, 2), (0.85, 3)])
def test_cut_count_at_each_step(length, count):
    assert canvas.cut_count(length, 0.17, 0.17, 0.0) == count


def test_via_needs_room_for_its_enclosures(layout):
    drawing = canvas.Canvas(layout, "via_room")
    drawing.via("met1", "met2", canvas.box(0, 0, 0.32, 0.32))
    with pytest.raises(ValueError, match="too small"):
        drawing.via("met1", "met2", canvas.box(0, 0, 0.315, 0.32))
    with pytest.raises(ValueError, match="not below"):
        drawing.via("met2", "met1", canvas.box(0, 0, 1, 1))


# placement patterns

def test_interdigitate_keeps_one_centroid():
    for reference, output in [(1, 2), (2, 4), (2, 2), (4, 8), (2, 6), (3, 6)]:
        pattern = patterns.interdigitate(reference, output)
        assert pattern.count("R") == reference and pattern.count("O") == output
        assert patterns.centroid(pattern, "R") == patterns.centroid(pattern, "O")


def test_interdigitate_in_both_orders_of_size():
    assert patterns.interdigitate(1, 4) == list("OOROO")
    assert patterns.interdigitate(4, 1) == list("RRORR")


def spread_evenly(pattern):
    """True where each finger of the smaller group lies within half a place of its ideal place."""
    total = len(pattern)
    counts = {name: pattern.count(name) for name in "RO"}
    smaller = [name for name in "RO" if counts[name] == min(counts.values())]
    for name in smaller:
        places = [k for k, item in enumerate(pattern) if item == name]
        ideal = [(i + Fraction(1, 2)) * total / len(places) - Fraction(1, 2) for i in range(len(places))]
        if any(abs(place - target) > Fraction(1, 2) for place, target in zip(places, ideal)):
            return False
    return True


def test_spread_evenly_judges_both_ways():
    assert spread_evenly(list("OOROORO")) is False
    assert spread_evenly(list("OROOROO")) is False
    assert spread_evenly(list("OROORO")) is True
    assert spread_evenly(list("RORRRR")) is False


def test_interdigitate_every_pair_up_to_16():
    refused = set()
    for low in range(1, 17):
        for high in range(low, 17):
            for reference, output in sorted({(low, high), (high, low)}):
                try:
                    pattern = patterns.interdigitate(reference, output)
                except ValueError as error:
                    assert "centroid" in str(error), (reference, output, error)
                    refused.add((reference, output))
                    continue
                text = "".join(pattern)
                assert pattern.count("R") == reference and pattern.count("O") == output, text
                assert len(pattern) == reference + output, text
                assert pattern == pattern[::-1], text
                assert patterns.centroid(pattern, "R") == patterns.centroid(pattern, "O"), text
                assert spread_evenly(pattern), text
    print(f"interdigitate refused {len(refused)} of 256 pairs")
    assert refused == {(r, o) for r in range(1, 17) for o in range(1, 17) if r % 2 and o % 2}


def test_interdigitate_over_the_mirror_range():
    for fingers in range(1, 17):
        for ratio in range(1, 17):
            if fingers % 2 and ratio % 2:
                continue
            pattern = patterns.interdigitate(fingers, fingers * ratio)
            text = "".join(pattern)
            assert pattern.count("R") == fingers and pattern.count("O") == fingers * ratio, text
            assert pattern == pattern[::-1] and spread_evenly(pattern), text


@pytest.mark.parametrize("reference, output, advice", [(1, 1, "2 and 2"), (3, 1, "6 and 2"), (1, 3, "2 and 6"), (15, 13, "30 and 26")])
def test_interdigitate_refuses_two_odd_counts(reference, output, advice):
    with pytest.raises(ValueError, match="no common centroid") as caught:
        patterns.interdigitate(reference, output)
    assert f"{reference} reference and {output} output" in str(caught.value)
    assert advice in str(caught.value)


@pytest.mark.parametrize("reference, output", [(1, 2), (2, 1), (2, 2), (3, 2), (2, 3), (16, 15), (15, 16)])
def test_interdigitate_takes_one_even_count(reference, output):
    pattern = patterns.interdigitate(reference, output)
    assert patterns.centroid(pattern, "R") == patterns.centroid(pattern, "O")


@pytest.mark.parametrize("reference, output", [(0, 2), (2, 0), (1.0, 2), ("2", 2), (True, 2)])
def test_interdigitate_refuses_bad_counts(reference, output):
    with pytest.raises(ValueError):
        patterns.interdigitate(reference, output)


def test_common_centroid_pattern():
    pattern = patterns.common_centroid(4)
    assert "".join(pattern) == "ABBAABBA"
    assert patterns.centroid(pattern, "A") == patterns.centroid(pattern, "B")


@pytest.mark.parametrize("fingers", [0, 1, 3, 2.0, "4", None])
def test_common_centroid_refuses_odd_or_garbled(fingers):
    with pytest.raises(ValueError, match="fingers"):
        patterns.common_centroid(fingers)


@pytest.mark.parametrize("dummies, ok", [(-1, False), (0, True), (4, True), (5, False), (1.0, False)])
def test_dummy_count_limits(dummies, ok):
    if ok:
        assert patterns.with_dummies(["A"], dummies).count("D") == 2 * dummies
    else:
        with pytest.raises(ValueError, match="dummies"):
            patterns.with_dummies(["A"], dummies)


def test_centroid_of_a_missing_name_fails():
    with pytest.raises(ValueError):
        patterns.centroid(list("AB"), "C")


# guard ring

@pytest.mark.parametrize("width, ok", [(0.285, False), (0.29, True), (5.0, True), (5.005, False), ("wide", False)])
def test_guard_ring_width_limits(layout, width, ok):
    inner = canvas.box(0, 0, 5, 5)
    if ok:
        block = guard_ring.guard_ring(layout, f"ring_{width}", "ptap", inner, width)
        assert set(block.ports) == {"VSS"} and len(block.ports["VSS"]) == 4
    else:
        with pytest.raises(ValueError, match="width"):
            guard_ring.guard_ring(layout, "ring_bad", "ptap", inner, width)


def test_guard_ring_refuses_unknown_kind_and_tiny_box(layout):
    with pytest.raises(ValueError, match="kind"):
        guard_ring.guard_ring(layout, "ring_kind", "deepwell", canvas.box(0, 0, 5, 5))
    with pytest.raises(ValueError, match="inner"):
        guard_ring.guard_ring(layout, "ring_small", "ptap", canvas.box(0, 0, 0.995, 5))


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_guard_ring_takes_any_net(layout, kind):
    block = guard_ring.guard_ring(layout, f"ring_tail_{kind}", kind, canvas.box(0, 0, 5, 5), net="TAIL")
    assert set(block.ports) == {"TAIL"} and len(block.ports["TAIL"]) == 4


def test_guard_ring_is_closed(layout):
    block = guard_ring.guard_ring(layout, "ring_closed", "nwell", canvas.box(0, 0, 6, 4), net="VDD")
    tap = db.Region(block.cell.shapes(layout.layer(65, 44))).merged()
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    well = db.Region(block.cell.shapes(layout.layer(64, 20)))
    assert not well.is_empty()


# rows, mirror and pair

def test_mirror_pattern_and_rails(layout, cache):
    block = current_mirror(layout, "mirror", "nfet", 1, 1, 2, 2, 1, cache=cache)
    assert "".join(block.pattern) == "DOROOROD"
    assert set(block.ports) == {"IN", "OUT", "S", "B"}


@pytest.mark.parametrize("name, value", [("fingers", 0), ("fingers", 17), ("ratio", 0), ("ratio", 17), ("ratio", 1.5)])
def test_mirror_count_limits(layout, cache, name, value):
    arguments = {"fingers": 1, "ratio": 1}
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        current_mirror(layout, "mirror_bad", "nfet", 1, 1, arguments["fingers"], arguments["ratio"], 0, cache=cache)


@pytest.mark.parametrize("fingers, ratio", [(1, 1), (1, 3), (3, 1), (3, 5)])
def test_mirror_refuses_odd_fingers_with_odd_ratio(layout, cache, fingers, ratio):
    with pytest.raises(ValueError, match=f"{fingers} reference and {fingers * ratio} output .*no common centroid"):
        current_mirror(layout, "mirror_odd", "nfet", 1, 1, fingers, ratio, 1, cache=cache)


def test_mirror_with_body_on_its_source(layout, cache):
    block = current_mirror(layout, "mirror_vss", "nfet", 1, 1, 1, 2, 1, nets={"S": "VSS", "B": "VSS"}, cache=cache)
    assert "".join(block.pattern) == "DOROD"
    assert set(block.ports) == {"IN", "OUT", "VSS"}
    assert len(block.ports["VSS"]) == 1


def test_mirror_refuses_unknown_type(layout, cache):
    with pytest.raises(ValueError, match="type"):
        current_mirror(layout, "mirror_type", "jfet", 1, 1, 1, 1, 0, cache=cache)


def test_pair_pattern_and_rails(layout, cache):
    block = differential_pair(layout, "pair", "pfet", 1, 1, 2, 1, cache=cache)
    assert "".join(block.pattern) == "DABBAD"
    assert set(block.ports) == {"DA", "DB", "GA", "GB", "S", "B"}


def test_pair_with_body_on_its_source(layout, cache):
    block = differential_pair(layout, "pair_tail", "pfet", 1, 1, 2, 1, nets={"S": "TAIL", "B": "TAIL"}, cache=cache)
    apart = differential_pair(layout, "pair_apart", "pfet", 1, 1, 2, 1, nets={"S": "TAIL", "B": "VDD"}, cache=cache)
    assert set(block.ports) == {"DA", "DB", "GA", "GB", "TAIL"}
    assert len(block.ports["TAIL"]) == len(apart.ports["TAIL"])


def test_pair_refuses_odd_fingers(layout, cache):
    with pytest.raises(ValueError, match="fingers"):
        differential_pair(layout, "pair_odd", "nfet", 1, 1, 3, 1, cache=cache)


def test_row_refuses_a_net_without_rail(layout, cache):
    fingers = [mos.Finger("S", "D", "G")]
    with pytest.raises(ValueError, match="no rail"):
        mos.mos_row(layout, "row_norail", "nfet", 1, 0.5, fingers, below=["S"], cache=cache)


def test_row_refuses_a_narrow_gap(layout, cache):
    fingers = [mos.Finger("S", "D", "G")]
    with pytest.raises(ValueError, match="gap"):
        mos.mos_row(layout, "row_gap", "nfet", 1, 0.5, fingers, below=["S", "D"], gap=0.395, cache=cache)


def test_row_refuses_a_bad_tie(layout, cache):
    fingers = [mos.Finger("S", "D", "G", tie="gate")]
    with pytest.raises(ValueError, match="tie"):
        mos.mos_row(layout, "row_tie", "nfet", 1, 0.5, fingers, below=["S", "D"], cache=cache)


# MIM array

def test_mim_array_counts(layout, cache):
    block = mim_array(layout, "caps", 2, 2, 2, cache=cache)
    assert block.units == {"A": 4, "B": 4}
    assert block.dummies == 6 * 4 - 8
    assert set(block.ports) == {"A", "B", "BOT"}


@pytest.mark.parametrize("columns", [["A", "B"], ["A", "B", "C", "B", "A"], ["D", "A", "D"], ["A", "B", "A"], [], ["A", ""]])
def test_mim_array_refuses_bad_columns(columns):
    with pytest.raises(ValueError, match="columns"):
        check_columns(columns)


@pytest.mark.parametrize("rows", [0, 33, 2.5])
def test_mim_array_row_limits(layout, cache, rows):
    with pytest.raises(ValueError, match="rows"):
        mim_array(layout, "caps_bad", 2, 2, rows, cache=cache)


def group_met4(layout, block, net):
    """The merged met4 of one group, found from its bus."""
    met4 = db.Region(block.cell.begin_shapes_rec(layout.layer(71, 20))).merged()
    bus = block.port(net, "met4").shape
    return met4.interacting(db.Region(bus.to_itype(layout.dbu)))


@pytest.mark.parametrize("rows", [1, 4])
def test_mim_array_straps_mirror_about_the_centre(layout, cache, rows):
    block = mim_array(layout, f"caps_{rows}", 5, 5, rows, cache=cache)
    sheet = block.port("BOT", "met3").shape
    axis = round((sheet.left + sheet.right) / layout.dbu)
    mirror = db.Trans(db.Trans.M90, db.Vector(axis, 0))
    areas = {}
    for group in ("A", "B"):
        print(f"rows {rows}, group {group}: met4 against its mirror image")
        met4 = group_met4(layout, block, group)
        assert met4.count() == 1
        assert (met4 ^ met4.transformed(mirror)).is_empty()
        areas[group] = met4.area()
    assert areas["A"] == areas["B"]


def test_mim_array_buses_are_one_length(layout, cache):
    block = mim_array(layout, "caps_buses", 5, 5, 4, cache=cache)
    a, b = (block.port(group, "met4").shape for group in ("A", "B"))
    assert (a.left, a.right) == (b.left, b.right)
    assert a.bottom > b.top

