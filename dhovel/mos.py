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


@dataclass(frozen=True)
class Finger:
    """One nf=1 device of a row and the nets on its terminals.

    tie is "source" for a dummy whose gate is strapped to its source, "drain" for a
    diode whose gate is strapped to its drain, or None.
    """

    source: str
    drain: str
    gate: str
    tie: str = None


def check_kind(kind):
    if kind not in kit.MOS_DEVICES:
        raise ValueError(f"type: {kind!r} is not one of {', '.join(kit.MOS_DEVICES)}")


def check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: expected a whole number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name}: {value} is outside {low} to {high}")
    return value


def mos_row(layout, name, kind, w, l, fingers, below, gap=GAP_DEFAULT, cache=magic.DEFAULT_CACHE):
    """Place nf=1 devices side by side, source and drain rails below on met2, gate rails above.

    below lists the source and drain nets in the order of their rails, nearest the row first.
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
    if len(set(below)) != len(below):
        raise ValueError(f"below: a net is listed twice in {below}")

    device = magic.draw(kind, w, l, 1, cache=cache)
    canvas = Canvas(layout, name)
    body = device.body
    pitch = kit.snap(body[2] - body[0] + gap)
    source_column = device.terminal_boxes("source")[0]
    drain_column = device.terminal_boxes("drain")[0]
    gate_pad = device.terminal_boxes("gate")[0]
    above = []
    for finger in fingers:
        if finger.tie != "source" and finger.gate not in above:
            above.append(finger.gate)

    # rail heights
    below_y = [body[1] - 0.55 - k * RAIL_PITCH for k in range(len(below))]
    above_y = [gate_pad.top + 0.45 + k * RAIL_PITCH for k in range(len(above))]

    # devices and their straps
    columns = []
    for index, finger in enumerate(fingers):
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
            canvas.rect("met1", box(source.left, pad.bottom, pad.right, pad.top))
        elif finger.tie == "drain":
            canvas.rect("met1", box(drain.left, drain.top - 0.1, drain.right, pad.top))
            canvas.rect("met1", box(pad.left, pad.bottom, drain.right, pad.top))
        if finger.tie != "source":
            rail_y = above_y[above.index(finger.gate)]
            x = pad.center().x
            canvas.rect("met1", box(x - PAD / 2, pad.bottom, x + PAD / 2, rail_y))
            canvas.via("met1", "met2", box(x - PAD / 2, rail_y - PAD / 2, x + PAD / 2, rail_y + PAD / 2))

    # source and drain columns down to their rails
    for column, net in columns:
        rail_y = below_y[below.index(net)]
        x = column.center().x
        canvas.rect("met1", box(column.left, rail_y, column.right, column.bottom + 0.1))
        canvas.via("met1", "met2", box(x - PAD / 2, rail_y - PAD / 2, x + PAD / 2, rail_y + PAD / 2))

    # implants across the gaps between fingers
    diffs = box(0, body[1], (len(fingers) - 1) * pitch + body[2] - body[0], body[3])
    if kind == "nfet":
        canvas.rect("nsdm", grow(diffs, 0.125))
        canvas.rect("hvntm", grow(diffs, 0.185))
    else:
        canvas.rect("psdm", grow(diffs, 0.125))

    # rails
    left = -0.2
    right = diffs.right + 0.2
    rails = [(net, canvas.rect("met2", box(left, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2)))
             for net, y in list(zip(below, below_y)) + list(zip(above, above_y))]
    block = Block(canvas.cell, union([canvas.cell.dbbox()]))
    for net, rail in rails:
        block.add(net, "met2", rail)
    return block


def kit_vector(x, y=0.0):
    return db.DVector(kit.snap(x), kit.snap(y))
