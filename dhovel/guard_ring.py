# Guard ring

from . import kit
from .canvas import Block, Canvas, box, grow

KINDS = ("ptap", "nwell")
WIDTH_MIN = 0.29
WIDTH_MAX = 5.0

# keeps the contacts of two sides apart where they meet
CORNER_CLEAR = 0.19


def check(kind, inner, width):
    if kind not in KINDS:
        raise ValueError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    try:
        width = float(width)
    except (TypeError, ValueError):
        raise ValueError(f"width: expected a number, got {width!r}") from None
    if not WIDTH_MIN <= width <= WIDTH_MAX:
        raise ValueError(f"width: {width} um is outside {WIDTH_MIN} to {WIDTH_MAX} um")
    if inner.width() < 1.0 or inner.height() < 1.0:
        raise ValueError(f"inner: {inner} is smaller than 1 um on a side")
    return width


def sides(outer, width):
    """The four sides of a ring as boxes that overlap at the corners."""
    return [
        box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        box(outer.left, outer.top - width, outer.right, outer.top),
        box(outer.left, outer.bottom, outer.left + width, outer.top),
        box(outer.right - width, outer.bottom, outer.right, outer.top),
    ]


def guard_ring(layout, name, kind, inner, width=WIDTH_MIN, net="VSS"):
    """A closed tap ring around an inner box, with licon, li1, mcon and met1 all the way round.

    A ptap ring is a p+ tap in the substrate. An nwell ring is an n+ tap inside an n-well
    that also fills the inner box, so the devices inside share the ring's well.
    """
    width = check(kind, inner, width)
    canvas = Canvas(layout, name)
    outer = grow(inner, width)
    implant = "psdm" if kind == "ptap" else "nsdm"

    # tap, implant, li1 and met1 rings
    for side in sides(outer, width):
        canvas.rect("tap", side)
        canvas.rect(implant, grow(side, kit.PSDM_OVER_TAP))
        canvas.rect("li", side)
        canvas.rect("met1", side)

    # contacts along each side, kept off the corner squares
    half = kit.LICON / 2
    for index, side in enumerate(sides(outer, width)):
        middle = side.center()
        if index < 2:
            strip = box(side.left + width + CORNER_CLEAR, middle.y - half, side.right - width - CORNER_CLEAR, middle.y + half)
        else:
            strip = box(middle.x - half, side.bottom + width + CORNER_CLEAR, middle.x + half, side.top - width - CORNER_CLEAR)
        canvas.cuts("licon", strip)
        canvas.cuts("mcon", strip)

    # well under an n-well ring and everything inside it
    if kind == "nwell":
        canvas.rect("nwell", grow(outer, kit.NWELL_OVER_TAP))

    extent = grow(outer, kit.NWELL_OVER_TAP if kind == "nwell" else kit.PSDM_OVER_TAP)
    block = Block(canvas.cell, extent)
    for side in sides(outer, width):
        block.add(net, "met1", side)
    return block
