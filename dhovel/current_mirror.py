# Current mirror and differential pair

from . import magic
from .mos import Finger, check_count, check_kind, mos_row
from .patterns import common_centroid, interdigitate, with_dummies


def current_mirror(layout, name, kind, w, l, fingers, ratio, dummies, nets=None, cache=magic.DEFAULT_CACHE):
    """A 1:ratio mirror in one interdigitated row, dummies at both ends.

    nets maps the pins IN, OUT, S and B to the nets of the cell around it. An odd
    number of fingers with an odd ratio has no common centroid and raises ValueError.
    """
    check_kind(kind)
    check_count("fingers", fingers, 1, 16)
    check_count("ratio", ratio, 1, 16)
    nets = {"IN": "IN", "OUT": "OUT", "S": "S", "B": "B", **(nets or {})}
    pattern = with_dummies(interdigitate(fingers, fingers * ratio), dummies)
    row = []
    for item in pattern:
        if item == "R":
            row.append(Finger(nets["S"], nets["IN"], nets["IN"], tie="drain"))
        elif item == "O":
            row.append(Finger(nets["S"], nets["OUT"], nets["IN"]))
        else:
            row.append(Finger(nets["B"], nets["B"], nets["B"], tie="source"))
    below = [nets["S"], nets["OUT"]] + ([nets["B"]] if dummies and nets["B"] != nets["S"] else [])
    block = mos_row(layout, name, kind, w, l, row, below, cache=cache)
    block.pattern = pattern
    return block


def differential_pair(layout, name, kind, w, l, fingers, dummies, nets=None, cache=magic.DEFAULT_CACHE):
    """A common-centroid ABBA pair with a shared source, dummies at both ends.

    nets maps the pins DA, DB, GA, GB, S and B to the nets of the cell around it. Both sides
    see the same wiring: every second finger is mirrored, so each drain contact faces its own
    source on one side and the other drain on the other, the drain rails lie between two source
    rails, the gate rails between source shields, and the columns of both drains and of both
    gates are drawn to the same length.
    """
    check_kind(kind)
    check_count("fingers", fingers, 2, 16)
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "B", **(nets or {})}
    pattern = with_dummies(common_centroid(fingers), dummies)
    row = []
    active = 0
    for index, item in enumerate(pattern):
        if item == "D":
            row.append(Finger(nets["B"], nets["B"], nets["B"], tie="source", flip=index >= len(pattern) / 2))
        else:
            row.append(Finger(nets["S"], nets["D" + item], nets["G" + item], flip=active % 2 == 1))
            active += 1
    source = nets["S"]
    below = [source, nets["DA"], nets["DB"], source] + ([nets["B"]] if dummies and nets["B"] != source else [])
    above = [source, nets["GA"], source, nets["GB"], source]
    matched = [(nets["DA"], nets["DB"]), (nets["GA"], nets["GB"])]
    block = mos_row(layout, name, kind, w, l, row, below, above=above, matched=matched, cache=cache)
    block.pattern = pattern
    return block
