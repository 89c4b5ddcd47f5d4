# MIM capacitor array

from . import kit, magic
from .canvas import Block, Canvas, box
from .mos import check_count

STRAP = 0.3

# met4 wider than 3 um needs 0.4 um to other met4
SPACE = 0.4
BUS = 1.0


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
    return groups


def mim_array(layout, name, w, l, rows, columns=("A", "B", "B", "A"), nets=None, cache=magic.DEFAULT_CACHE):
    """Units of cap_mim_m3_1 in columns of groups, one shared bottom plate and a ring of dummies.

    Each group's top plates are strapped on met4 in the channel left of each of its columns.
    The first group's bus runs above the array and the second's below. Dummies have their
    top plate strapped to the bottom plate.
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
    pitch_x = kit.snap(contact.right - top_plate.left + STRAP + 2 * SPACE + kit.GRID)
    pitch_y = kit.snap(plate.height() + 1.2)
    layout_columns = ["D"] + columns + ["D"]
    layout_rows = rows + 2
    canvas = Canvas(layout, name)

    # units, dummies strapped to the bottom plate
    centres = {}
    for i, group in enumerate(layout_columns):
        for j in range(layout_rows):
            x, y = i * pitch_x, j * pitch_y
            canvas.device(unit, x, y)
            dummy = group == "D" or j in (0, layout_rows - 1)
            if dummy:
                canvas.rect("met4", box(x + top_plate.right - 0.1, y - 1.0, x + contact.left + 0.1, y + 1.0))
            else:
                centres.setdefault(group, []).append((i, j))

    # shared bottom plate
    sheet = box(bottom_plate.left, bottom_plate.bottom,
                (len(layout_columns) - 1) * pitch_x + bottom_plate.right, (layout_rows - 1) * pitch_y + bottom_plate.top)
    canvas.rect("met3", sheet)
    block = Block(canvas.cell, sheet)
    block.add(nets["BOT"], "met3", sheet)

    # straps and buses
    upper_bus = (layout_rows - 1) * pitch_y + max(top_plate.top, contact.top) + SPACE + 0.3
    lower_bus = min(top_plate.bottom, contact.bottom) - SPACE - 0.3
    for index, group in enumerate(groups):
        strap_columns = sorted({i for i, _ in centres[group]})
        lefts = []
        for i in strap_columns:
            x = i * pitch_x + top_plate.left - SPACE - STRAP
            lefts.append(x)
            ys = [j * pitch_y for k, j in centres[group] if k == i]
            if index == 0:
                canvas.rect("met4", box(x, min(ys) - 0.5, x + STRAP, upper_bus))
            else:
                canvas.rect("met4", box(x, lower_bus, x + STRAP, max(ys) + 0.5))
            for y in ys:
                canvas.rect("met4", box(x, y - 0.5, i * pitch_x + top_plate.left + 0.3, y + 0.5))
        if index == 0:
            bus = box(min(lefts), upper_bus, max(lefts) + STRAP, upper_bus + BUS)
        else:
            bus = box(min(lefts), lower_bus - BUS, max(lefts) + STRAP, lower_bus)
        canvas.rect("met4", bus)
        block.add(nets[group], "met4", bus)

    extent = canvas.cell.dbbox()
    block.outline = box(extent.left, extent.bottom, extent.right, extent.top)
    block.units = {group: len(places) for group, places in centres.items()}
    block.dummies = len(layout_columns) * layout_rows - sum(block.units.values())
    return block
