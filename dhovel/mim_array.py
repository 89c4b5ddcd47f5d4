# MIM capacitor array

from . import kit, magic
from .canvas import Block, Canvas, box
from .mos import check_count

STRAP = 0.3

# met4 wider than 3 um needs 0.4 um to other met4
SPACE = 0.4
BUS = 1.0
CHANNEL = STRAP + 2 * SPACE + kit.GRID


def check_columns(columns):
    if not columns or any(not isinstance(name, str) or not name for name in columns):
        raise ValueError(f"columns: expected a list of group names, got {columns!r}")
    groups = list(dict.fromkeys(columns))
    if len(groups) > 2:
        raise ValueError(f"columns: at most two groups, got {groups}")
    if "D" in groups:
        raise ValueError("columns: D names the dummy ring and can't be a group")
    if columns != columns[::-1]:
        raise ValueError(f"columns: {columns} is not symmetric, so the groups share no centroid")
    if len(columns) % 2:
        raise ValueError(f"columns: {columns} has a middle column, which can't be mirrored onto itself")
    return groups


class Mirror:
    """Column origins of the array, the right half mirrored onto the left."""

    def __init__(self, count, pitch, contact):
        self.half = count // 2

        # the two middle columns face each other with their bottom contacts a channel apart
        self.span = kit.snap(2 * (self.half - 1) * pitch + 2 * contact.right + CHANNEL)
        self.origins = [kit.snap(i * pitch if i < self.half else self.span - (count - 1 - i) * pitch)
                        for i in range(count)]

    def mirrored(self, i):
        return i >= self.half

    def place(self, shape, i):
        """A box drawn in the frame of one unit, moved into column i."""
        x = self.origins[i]
        if self.mirrored(i):
            return box(x - shape.right, shape.bottom, x - shape.left, shape.top)
        return box(x + shape.left, shape.bottom, x + shape.right, shape.top)


def mim_array(layout, name, w, l, rows, columns=("A", "B", "B", "A"), nets=None, cache=magic.DEFAULT_CACHE):
    """Units of cap_mim_m3_1 in columns of groups, one shared bottom plate and a ring of dummies.

    The right half of the array is the mirror image of the left half. Each group's top plates
    are strapped on met4 in the channel on the outer side of each of its columns. The first
    group's bus runs above the array and the second's below, and both span the outermost
    straps. Dummies have their top plate strapped to the bottom plate.
    """
    columns = list(columns)
    groups = check_columns(columns)
    check_count("rows", rows, 1, 32)
    nets = {"BOT": "BOT", **{group: group for group in groups}, **(nets or {})}
    unit = magic.draw("mim", w, l, cache=cache)
    top_plate = unit.terminal_boxes("top")[0]
    bottom_plate = unit.terminal_boxes("bottom")[0]
    contact = unit.terminal_boxes("bottom_contact")[0]
    plate = box(*unit.body)

    # pitch: a strap channel between each unit's bottom contact and the next top plate
    pitch_x = kit.snap(contact.right - top_plate.left + CHANNEL)
    pitch_y = kit.snap(plate.height() + 1.2)
    layout_columns = ["D"] + columns + ["D"]
    layout_rows = rows + 2
    mirror = Mirror(len(layout_columns), pitch_x, contact)
    canvas = Canvas(layout, name)

    # units, dummies strapped to the bottom plate
    centres = {}
    for i, group in enumerate(layout_columns):
        for j in range(layout_rows):
            y = j * pitch_y
            canvas.device(unit, mirror.origins[i], y, mirror=mirror.mirrored(i))
            dummy = group == "D" or j in (0, layout_rows - 1)
            if dummy:
                canvas.rect("met4", mirror.place(box(top_plate.right - 0.1, y - 1.0, contact.left + 0.1, y + 1.0), i))
            else:
                centres.setdefault(group, []).append((i, j))

    # shared bottom plate
    ends = [mirror.place(bottom_plate, i) for i in (0, len(layout_columns) - 1)]
    sheet = box(min(end.left for end in ends), bottom_plate.bottom,
                max(end.right for end in ends), (layout_rows - 1) * pitch_y + bottom_plate.top)
    canvas.rect("met3", sheet)
    block = Block(canvas.cell, sheet)
    block.add(nets["BOT"], "met3", sheet)

    # straps
    upper_bus = (layout_rows - 1) * pitch_y + max(top_plate.top, contact.top) + SPACE + 0.3
    lower_bus = min(top_plate.bottom, contact.bottom) - SPACE - 0.3
    strap_left = top_plate.left - SPACE - STRAP
    straps = []
    for index, group in enumerate(groups):
        for i in sorted({i for i, _ in centres[group]}):
            ys = [j * pitch_y for k, j in centres[group] if k == i]
            if index == 0:
                strap = box(strap_left, min(ys) - 0.5, strap_left + STRAP, upper_bus)
            else:
                strap = box(strap_left, lower_bus, strap_left + STRAP, max(ys) + 0.5)
            straps.append(canvas.rect("met4", mirror.place(strap, i)))
            for y in ys:
                canvas.rect("met4", mirror.place(box(strap_left, y - 0.5, top_plate.left + 0.3, y + 0.5), i))

    # buses of one length, so neither group carries more wire than the other
    left = min(strap.left for strap in straps)
    right = max(strap.right for strap in straps)
    for index, group in enumerate(groups):
        if index == 0:
            bus = box(left, upper_bus, right, upper_bus + BUS)
        else:
            bus = box(left, lower_bus - BUS, right, lower_bus)
        canvas.rect("met4", bus)
        block.add(nets[group], "met4", bus)

    extent = canvas.cell.dbbox()
    block.outline = box(extent.left, extent.bottom, extent.right, extent.top)
    block.units = {group: len(places) for group, places in centres.items()}
    block.dummies = len(layout_columns) * layout_rows - sum(block.units.values())
    return block
