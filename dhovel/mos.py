# Rows of MOS fingers

from dataclasses import dataclass

import klayout.db as db

from . import kit, magic
from .canvas import Block, Canvas, box, grow, union

RAIL_WIDTH = 0.3
RAIL_PITCH = 0.6
PAD = 0.32
GAP_MIN = 0.4
GAP_DEFAULT = 0.6
STRAP_OFFSET = 0.6


@dataclass(frozen=True)
class Finger:
    """One nf=1 device of a row and the nets on its terminals.

    tie is "source" for a dummy whose gate is strapped to its source, "drain" for a
    diode whose gate is strapped to its drain, or None. A flipped finger is mirrored,
    so its source contact is on the right.
    """

    source: str
    drain: str
    gate: str
    tie: str = None
    flip: bool = False


def check_kind(kind):
    if kind not in kit.MOS_DEVICES:
        raise ValueError(f"type: {kind!r} is not one of {', '.join(kit.MOS_DEVICES)}")


def check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: expected a whole number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name}: {value} is outside {low} to {high}")
    return value


def check_rails(name, rails):
    for first, second in zip(rails, rails[1:]):
        if first == second:
            raise ValueError(f"{name}: a net is listed twice in a row in {rails}")


def mirrored(shape, axis):
    return box(2 * axis - shape.right, shape.bottom, 2 * axis - shape.left, shape.top)


def mos_row(layout, name, kind, w, l, fingers, below, above=None, matched=(), gap=GAP_DEFAULT,
            cache=magic.DEFAULT_CACHE):
    """Place nf=1 devices side by side, source and drain rails below on met2, gate rails above.

    below lists the source and drain nets in the order of their rails, nearest the row first.
    above lists the gate rails in the same way, by default each gate net once in order of
    appearance. A net may have several rails, and its columns run to the farthest one. A net
    above that no gate uses is a shield, tied down to its nearest rail below by a met1 strap at
    each end of the row. Each group in matched holds nets whose columns are all drawn to the
    farthest rail of the group, so that each crosses the others' rails alike.
    """
    check_kind(kind)
    if gap < GAP_MIN:
        raise ValueError(f"gap: {gap} um is under {GAP_MIN} um")
    if not fingers:
        raise ValueError("fingers: a row needs at least one finger")
    for finger in fingers:
        if finger.tie not in (None, "source", "drain"):
            raise ValueError(f"tie: {finger.tie!r} is not source, drain or None")
        for net, role in ((finger.source, "source"), (finger.drain, "drain")):
            if net not in below and not (finger.tie == "drain" and role == "drain"):
                raise ValueError(f"below: net {net!r} has no rail")
    gates = []
    for finger in fingers:
        if finger.tie != "source" and finger.gate not in gates:
            gates.append(finger.gate)
    above = list(gates if above is None else above)
    for net in gates:
        if net not in above:
            raise ValueError(f"above: gate net {net!r} has no rail")
    shields = [net for net in dict.fromkeys(above) if net not in gates]
    for net in shields:
        if net not in below:
            raise ValueError(f"above: shield net {net!r} has no rail below to tie it to")
    check_rails("below", below)
    check_rails("above", above)
    for group in matched:
        for net in group:
            if net not in below and net not in above:
                raise ValueError(f"matched: net {net!r} has no rail")

    device = magic.draw(kind, w, l, 1, cache=cache)
    canvas = Canvas(layout, name)
    body = device.body
    pitch = kit.snap(body[2] - body[0] + gap)
    source_column = device.terminal_boxes("source")[0]
    drain_column = device.terminal_boxes("drain")[0]
    gate_pad = device.terminal_boxes("gate")[0]

    # rail heights
    below_y = [body[1] - 0.55 - k * RAIL_PITCH for k in range(len(below))]
    above_y = [gate_pad.top + 0.45 + k * RAIL_PITCH for k in range(len(above))]

    def heights(net, rails, ys):
        return [y for other, y in zip(rails, ys) if other == net]

    def reach(net, rails, ys, farthest):
        group = next((g for g in matched if net in g), (net,))
        return farthest(y for other in group for y in heights(other, rails, ys))

    # devices and their straps
    columns = []
    for index, finger in enumerate(fingers):
        if finger.flip:
            shift_x = index * pitch + body[2]
            canvas.device(device, shift_x, 0, mirror=True)
            source, drain, pad = (mirrored(shape.moved(kit_vector(shift_x)), shift_x)
                                  for shape in (source_column, drain_column, gate_pad))
        else:
            shift_x = index * pitch - body[0]
            canvas.device(device, shift_x, 0)
            source = source_column.moved(kit_vector(shift_x))
            drain = drain_column.moved(kit_vector(shift_x))
            pad = gate_pad.moved(kit_vector(shift_x))
        if finger.source in below:
            columns.append((source, finger.source))
        if finger.drain in below:
            columns.append((drain, finger.drain))

        if finger.tie == "source":
            canvas.rect("met1", box(source.left, source.top - 0.1, source.right, pad.top))
            canvas.rect("met1", box(min(source.left, pad.left), pad.bottom, max(source.right, pad.right), pad.top))
        elif finger.tie == "drain":
            canvas.rect("met1", box(drain.left, drain.top - 0.1, drain.right, pad.top))
            canvas.rect("met1", box(min(drain.left, pad.left), pad.bottom, max(drain.right, pad.right), pad.top))
        if finger.tie != "source":
            x = pad.center().x
            top = reach(finger.gate, above, above_y, max)
            canvas.rect("met1", box(x - PAD / 2, pad.bottom, x + PAD / 2, top + PAD / 2))
            for rail_y in heights(finger.gate, above, above_y):
                canvas.via("met1", "met2", box(x - PAD / 2, rail_y - PAD / 2, x + PAD / 2, rail_y + PAD / 2))

    # source and drain columns down to their rails
    for column, net in columns:
        x = column.center().x
        bottom = reach(net, below, below_y, min)
        canvas.rect("met1", box(column.left, bottom - PAD / 2, column.right, column.bottom + 0.1))
        for rail_y in heights(net, below, below_y):
            canvas.via("met1", "met2", box(x - PAD / 2, rail_y - PAD / 2, x + PAD / 2, rail_y + PAD / 2))

    # implants across the gaps between fingers
    diffs = box(0, body[1], (len(fingers) - 1) * pitch + body[2] - body[0], body[3])
    if kind == "nfet":
        canvas.rect("nsdm", grow(diffs, 0.125))
        canvas.rect("hvntm", grow(diffs, 0.185))
    else:
        canvas.rect("psdm", grow(diffs, 0.125))

    # shield straps at both ends of the row
    left = -0.2
    right = diffs.right + 0.2
    strap_x = [left - STRAP_OFFSET, right + STRAP_OFFSET]
    for net in shields:
        low = heights(net, below, below_y)[0]
        high = max(heights(net, above, above_y))
        for x in strap_x:
            canvas.rect("met1", box(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2))
            for rail_y in [low] + heights(net, above, above_y):
                canvas.via("met1", "met2", box(x - PAD / 2, rail_y - PAD / 2, x + PAD / 2, rail_y + PAD / 2))

    # rails, those of a shield net out to its straps
    rails = []
    for net, y in list(zip(below, below_y)) + list(zip(above, above_y)):
        reach_x = STRAP_OFFSET + PAD / 2 if net in shields else 0.0
        rails.append((net, canvas.rect("met2", box(left - reach_x, y - RAIL_WIDTH / 2, right + reach_x, y + RAIL_WIDTH / 2))))
    block = Block(canvas.cell, union([canvas.cell.dbbox()]))
    for net, rail in rails:
        block.add(net, "met2", rail)
    return block


def kit_vector(x, y=0.0):
    return db.DVector(kit.snap(x), kit.snap(y))
