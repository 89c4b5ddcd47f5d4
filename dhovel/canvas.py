# Drawing canvas in micrometres

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .magic import Device

# Cut layers: size, spacing, enclosure by the lower layer, by the upper layer
CUTS = {
    "licon": ("li", 0.17, 0.17, 0.06, 0.0),
    "mcon": ("met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met3", 0.2, 0.2, 0.085, 0.065),
    "via3": ("met4", 0.2, 0.2, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}


def box(x0, y0, x1, y1):
    """A DBox on the manufacturing grid, corners in any order."""
    return db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)), kit.snap(max(x0, x1)), kit.snap(max(y0, y1)))


def grow(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return box(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def union(boxes):
    """The smallest box around all the given boxes."""
    boxes = list(boxes)
    if not boxes:
        raise ValueError("union: no boxes given")
    return box(min(b.left for b in boxes), min(b.bottom for b in boxes),
               max(b.right for b in boxes), max(b.top for b in boxes))


def cut_count(length, size, space, margin):
    """How many cuts of a given size and spacing fit in a length with a margin at each end."""
    room = length - 2 * margin
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


@dataclass
class Port:
    layer: str
    shape: db.DBox


@dataclass
class Block:
    """A placed primitive: its cell, outline and the metal of each net."""

    cell: db.Cell
    outline: db.DBox
    ports: dict = field(default_factory=dict)

    def add(self, net, layer, shape):
        self.ports.setdefault(net, []).append(Port(layer, shape))

    def port(self, net, layer=None):
        candidates = [p for p in self.ports.get(net, []) if layer is None or p.layer == layer]
        if not candidates:
            raise KeyError(f"{self.cell.name}: no port shape for net {net!r} on {layer or 'any layer'}")
        return candidates[0]


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._devices = {}

    def index(self, name):
        return self.layout.layer(*kit.layer(name))

    def rect(self, layer, shape):
        shape = box(shape.left, shape.bottom, shape.right, shape.top)
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} rectangle {shape}")
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def label(self, layer, text, shape):
        """A port label with its pin shape, on a metal drawn beneath it."""
        center = shape.center()
        self.cell.shapes(self.index(f"{layer}.label")).insert(db.DText(text, db.DTrans(center.x, center.y)))
        self.cell.shapes(self.index(f"{layer}.pin")).insert(shape)

    def cuts(self, cut, area):
        """Fill an area with as many cuts as fit, centred."""
        _, size, space, _, _ = CUTS[cut]
        nx = cut_count(area.width(), size, space, 0.0)
        ny = cut_count(area.height(), size, space, 0.0)
        if nx == 0 or ny == 0:
            raise ValueError(f"{self.cell.name}: no {cut} fits in {area}")
        x0 = kit.snap(area.center().x - (nx * size + (nx - 1) * space) / 2)
        y0 = kit.snap(area.center().y - (ny * size + (ny - 1) * space) / 2)
        if x0 < area.left - 1e-9:
            x0 = kit.snap(x0 + kit.GRID)
        if y0 < area.bottom - 1e-9:
            y0 = kit.snap(y0 + kit.GRID)
        for i in range(nx):
            for j in range(ny):
                x = kit.snap(x0 + i * (size + space))
                y = kit.snap(y0 + j * (size + space))
                self.rect(cut, box(x, y, x + size, y + size))

    def via(self, lower, upper, area):
        """Connect two metals over an area, with every cut between them and each metal drawn over the area."""
        start, stop = STACK.index(lower), STACK.index(upper)
        if start >= stop:
            raise ValueError(f"via: {lower} is not below {upper}")
        for level in range(start, stop + 1):
            self.rect(STACK[level], area)
        for level in range(start + 1, stop + 1):
            cut = CUT_BELOW[STACK[level]]
            _, size, _, below_margin, above_margin = CUTS[cut]
            inner = grow(area, -max(below_margin, above_margin))
            if inner.width() < size - 1e-9 or inner.height() < size - 1e-9:
                raise ValueError(f"{self.cell.name}: {area} is too small for {cut} with its enclosures")
            self.cuts(cut, inner)

    def device(self, device: Device, x, y, mirror=False):
        """Place a Magic-drawn device with its origin at (x, y), mirrored about its own y axis if asked."""
        if device.cell not in self._devices:
            source = db.Layout()
            source.read(str(device.gds))
            top = [c for c in source.top_cells() if c.name == device.cell][0]
            target = self.layout.cell(device.cell) if self.layout.has_cell(device.cell) else None
            if target is None:
                target = self.layout.create_cell(device.cell)
                target.copy_tree(top)
            self._devices[device.cell] = target
        target = self._devices[device.cell]
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(rotation, db.DVector(kit.snap(x), kit.snap(y)))))
        return db.DVector(kit.snap(x), kit.snap(y))

    def place(self, block: Block, x, y):
        """Place a block's cell and return its outline and ports moved to (x, y)."""
        shift = db.DVector(kit.snap(x), kit.snap(y))
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(shift)))
        moved = Block(self.cell, block.outline.moved(shift))
        for net, ports in block.ports.items():
            for port in ports:
                moved.add(net, port.layer, port.shape.moved(shift))
        return moved
