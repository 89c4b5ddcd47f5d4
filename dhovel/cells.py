# Primitive test cells

import sys
from pathlib import Path

import klayout.db as db

from . import kit
from .canvas import Canvas, box, grow, union
from .current_mirror import current_mirror, differential_pair
from .guard_ring import guard_ring
from .mim_array import mim_array
from .netlist import NetlistError, primitive_sizes, read_netlist
from .mos import Finger, mos_row

RING_GAP = 0.6
NWELL_TO_PTAP = 1.5
TOP_CELLS = ("test_guard_ring", "test_current_mirror", "test_differential_pair", "test_mim_array")
RINGS = {"ptap": "guard_ring_p", "nwell": "guard_ring_n"}


class Design:
    """The primitive instances of one test cell, as its xschem netlist gives them."""

    def __init__(self, path, top):
        self.path = Path(path)
        self.top = top
        self.netlist = read_netlist(self.path)
        self.sizes = primitive_sizes(self.path, top)
        self.drawn = set()

    def one(self, cell):
        """Pins to nets and sizes of the single instance of a primitive."""
        found = self.netlist.instances_of(self.top, cell)
        if len(found) != 1:
            raise NetlistError(f"{self.path}: {self.top} has {len(found)} instances of {cell}, expected one")
        instance = found[0]
        self.drawn.add(instance.name)
        pins = self.netlist.subckt(instance.cell, instance.line).ports
        return dict(zip(pins, instance.nets)), self.sizes[instance.name][1]

    def ring_net(self, kind):
        """The net on the TIE pin of the single guard ring of one kind."""
        cell = RINGS[kind]
        if not self.netlist.instances_of(self.top, cell):
            raise NetlistError(f"{self.path}: {self.top} has no {cell} instance to give its {kind} ring a net")
        nets, _ = self.one(cell)
        if "TIE" not in nets:
            raise NetlistError(f"{self.path}: {cell} has no TIE pin")
        return nets["TIE"]

    def check_drawn(self):
        """Fail on a primitive instance that the layout left out."""
        left_out = [f"{name} ({cell})" for name, (cell, _) in self.sizes.items() if name not in self.drawn]
        if left_out:
            raise NetlistError(f"{self.path}: {self.top} has {', '.join(left_out)}, which its layout does not draw")


def mos_primitive(layout, name, kind, sizes, nets):
    """The mos primitive: one device of several fingers in one row."""
    fingers = [Finger(nets["S"], nets["D"], nets["G"]) for _ in range(int(sizes["fingers"]))]
    return mos_row(layout, name, kind, sizes["W"], sizes["L"], fingers, below=[nets["S"], nets["D"]])


def ring_around(layout, top, name, kind, inner, net):
    """Draw a guard ring around a box in the top cell and label it."""
    ring = guard_ring(layout, name, kind, inner, net=net)
    placed = top.place(ring, 0, 0)
    side = placed.ports[net][0].shape
    top.label("met1", net, side)
    return placed


def tie_rail(top, rail, ring):
    """Run a met2 rail out over both vertical sides of a ring and drop vias there."""
    sides = [port.shape for port in ring.ports[next(iter(ring.ports))]][2:]
    reach = box(min(s.left for s in sides), rail.bottom, max(s.right for s in sides), rail.top)
    top.rect("met2", reach)
    for side in sides:
        middle = db.DPoint(side.center().x, rail.center().y)
        top.via("met1", "met2", box(middle.x - 0.17, middle.y - 0.17, middle.x + 0.17, middle.y + 0.17))


def label_pins(top, block, nets, pins, layer="met2"):
    """Label the rail or bus of each named pin with the net it carries."""
    for pin in pins:
        top.label(layer, nets[pin], block.port(nets[pin], layer).shape)


def tie_to_ring(top, block, nets, ring):
    """Tie the source or body rail that carries the ring's net to the ring around it."""
    net = next(iter(ring.ports))
    if net in (nets.get("S"), nets.get("B")) and net in block.ports:
        tie_rail(top, block.port(net).shape, ring)


def finish(top, extent):
    """Cover the whole cell with the thick-oxide marker."""
    top.rect("hvi", grow(extent, 0.3))


def test_guard_ring(layout, design):
    top = Canvas(layout, "test_guard_ring")
    n_nets, n_sizes = design.one("mos_n")
    p_nets, p_sizes = design.one("mos_p")
    nmos = mos_primitive(layout, "test_guard_ring_n", "nfet", n_sizes, n_nets)
    pmos = mos_primitive(layout, "test_guard_ring_p", "pfet", p_sizes, p_nets)

    n, p, well, outer = stack(layout, top, "test_guard_ring", nmos, pmos, design)

    label_pins(top, n, n_nets, ("D", "G", "S"))
    label_pins(top, p, p_nets, ("D", "G", "S"))
    finish(top, outer.outline)
    return top.cell


def test_current_mirror(layout, design):
    top = Canvas(layout, "test_current_mirror")
    n_nets, n_sizes = design.one("current_mirror_n")
    p_nets, p_sizes = design.one("current_mirror_p")
    nmos = current_mirror(layout, "test_current_mirror_n", "nfet", n_sizes["W"], n_sizes["L"],
                          int(n_sizes["fingers"]), int(n_sizes["ratio"]), int(n_sizes["dummies"]), nets=n_nets)
    pmos = current_mirror(layout, "test_current_mirror_p", "pfet", p_sizes["W"], p_sizes["L"],
                          int(p_sizes["fingers"]), int(p_sizes["ratio"]), int(p_sizes["dummies"]), nets=p_nets)
    n, p, well, outer = stack(layout, top, "test_current_mirror", nmos, pmos, design)

    # tie the rails on ring nets to their rings and label the rest
    tie_to_ring(top, n, n_nets, outer)
    tie_to_ring(top, p, p_nets, well)
    label_pins(top, n, n_nets, ("IN", "OUT"))
    label_pins(top, p, p_nets, ("IN", "OUT"))
    finish(top, outer.outline)
    return top.cell


def test_differential_pair(layout, design):
    top = Canvas(layout, "test_differential_pair")
    nets, pair_sizes = design.one("differential_pair_p")
    pair = differential_pair(layout, "test_differential_pair_p", "pfet", pair_sizes["W"], pair_sizes["L"],
                             int(pair_sizes["fingers"]), int(pair_sizes["dummies"]), nets=nets)
    p = top.place(pair, 0, 0)
    well = ring_around(layout, top, "test_differential_pair_nwell", "nwell", grow(p.outline, RING_GAP),
                       design.ring_net("nwell"))
    outer = ring_around(layout, top, "test_differential_pair_ptap", "ptap", grow(well.outline, NWELL_TO_PTAP),
                        design.ring_net("ptap"))
    tie_to_ring(top, p, nets, well)
    label_pins(top, p, nets, ("DA", "DB", "GA", "GB", "S"))
    finish(top, outer.outline)
    return top.cell


def test_mim_array(layout, design):
    top = Canvas(layout, "test_mim_array")
    nets, array_sizes = design.one("mim_array")
    array = mim_array(layout, "test_mim_array_caps", array_sizes["W"], array_sizes["L"], int(array_sizes["rows"]), nets=nets)
    a = top.place(array, 0, 0)
    ring_around(layout, top, "test_mim_array_ptap", "ptap", grow(a.outline, RING_GAP), design.ring_net("ptap"))
    label_pins(top, a, nets, ("A", "B"), layer="met4")
    sheet = a.port(nets["BOT"]).shape
    top.label("met3", nets["BOT"], box(sheet.left, sheet.bottom, sheet.left + 0.6, sheet.bottom + 0.6))
    return top.cell


def stack(layout, top, name, nmos, pmos, design):
    """Place an NMOS row low and a PMOS row in its n-well ring above, all inside a p-tap ring."""
    n = top.place(nmos, 0, 0)
    p_y = n.outline.top + NWELL_TO_PTAP + kit.NWELL_OVER_TAP + 0.29 + RING_GAP - pmos.outline.bottom + 0.5
    p = top.place(pmos, n.outline.left - pmos.outline.left, p_y)
    well = ring_around(layout, top, f"{name}_nwell", "nwell", grow(p.outline, RING_GAP), design.ring_net("nwell"))
    outer = ring_around(layout, top, f"{name}_ptap", "ptap", grow(union([n.outline, well.outline]), NWELL_TO_PTAP),
                        design.ring_net("ptap"))
    return n, p, well, outer


BUILDERS = {
    "test_guard_ring": test_guard_ring,
    "test_current_mirror": test_current_mirror,
    "test_differential_pair": test_differential_pair,
    "test_mim_array": test_mim_array,
}


def build(cell, netlist_dir, gds_dir):
    if cell not in BUILDERS:
        raise ValueError(f"cell: no layout generator for {cell!r}")
    design = Design(Path(netlist_dir) / f"{cell}.spice", cell)
    layout = db.Layout()
    layout.dbu = 0.001
    BUILDERS[cell](layout, design)
    design.check_drawn()
    gds_dir = Path(gds_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    path = gds_dir / f"{cell}.gds"
    layout.write(str(path))
    return path


def main(argv):
    if len(argv) < 2:
        print("usage: python -m dhovel.cells NETLIST_DIR GDS_DIR [CELL ...]", file=sys.stderr)
        return 2
    cells = argv[2:] or [c for c in TOP_CELLS if c in BUILDERS]
    for cell in cells:
        path = build(cell, argv[0], argv[1])
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
