# Magic device drawer

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit

DEFAULT_CACHE = Path("build/devices")
DRAW_TIMEOUT_S = 120

# Bump when the drawing options below change, so cached cells are redrawn
DRAWER_VERSION = 1


class DeviceError(ValueError):
    """A device parameter is out of range or garbled."""


@dataclass
class Device:
    """A drawn device: its GDS, its cell and the shapes of its terminals in um."""

    kind: str
    w: float
    l: float
    nf: int
    cell: str
    gds: Path
    bbox: tuple
    terminals: dict = field(default_factory=dict)
    body: tuple = ()

    def terminal_boxes(self, name):
        return [db.DBox(*box) for box in self.terminals[name]]


def _number(name, value):
    if isinstance(value, bool):
        raise DeviceError(f"{name}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DeviceError(f"{name}: expected a number, got {value!r}") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise DeviceError(f"{name}: expected a finite number, got {value!r}")
    return number


def _check_mos(w, l, nf):
    w = _number("w", w)
    l = _number("l", l)
    if isinstance(nf, bool) or not isinstance(nf, int):
        raise DeviceError(f"nf: expected a whole number of fingers, got {nf!r}")
    if w < kit.MOS_W_MIN:
        raise DeviceError(f"w: {w} um is under the kit minimum of {kit.MOS_W_MIN} um")
    if w > kit.MOS_W_MAX:
        raise DeviceError(f"w: {w} um is over the {kit.MOS_W_MAX} um allowed for one finger")
    if not kit.MOS_L_MIN <= l <= kit.MOS_L_MAX:
        raise DeviceError(f"l: {l} um is outside {kit.MOS_L_MIN} to {kit.MOS_L_MAX} um")
    if not 1 <= nf <= kit.MOS_NF_MAX:
        raise DeviceError(f"nf: {nf} is outside 1 to {kit.MOS_NF_MAX}")
    for name, value in (("w", w), ("l", l)):
        if abs(value / kit.GRID - round(value / kit.GRID)) > 1e-6:
            raise DeviceError(f"{name}: {value} um is off the {kit.GRID} um grid")
    return w, l, nf


def _check_mim(w, l):
    w = _number("w", w)
    l = _number("l", l)
    for name, value in (("w", w), ("l", l)):
        if not kit.MIM_SIDE_MIN <= value <= kit.MIM_SIDE_MAX:
            raise DeviceError(f"{name}: {value} um is outside {kit.MIM_SIDE_MIN} to {kit.MIM_SIDE_MAX} um")
        if abs(value / kit.GRID - round(value / kit.GRID)) > 1e-6:
            raise DeviceError(f"{name}: {value} um is off the {kit.GRID} um grid")
    return w, l


def _tag(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def cell_name(kind, w, l, nf=1):
    if kind == "mim":
        return f"mim_w{_tag(w)}_l{_tag(l)}"
    return f"{kind}_w{_tag(w)}_l{_tag(l)}_nf{nf}"


def _draw_script(kind, w, l, nf, name, gds_path):
    device = kit.MIM_DEVICE if kind == "mim" else kit.MOS_DEVICES[kind]
    if kind == "mim":
        options = f"w {w} l {l}"
    else:
        # gates contacted at the top only, so the bottom stays free for source and drain rails
        options = f"w {w} l {l} nf {nf} guard 0 topc 1 botc 0"
    return "\n".join([
        f"set params [dict merge [sky130::{device}_defaults] {{{options}}}]",
        f"load {name} -silent",
        "box 0 0 0 0",
        f"sky130::{device}_draw $params",
        f"gds write {gds_path}",
        "quit -noprompt",
        "",
    ])


def _run_magic(script_path, workdir, kit_name):
    rcfile = kit.magicrc(kit_name)
    magic = shutil.which("magic")
    if magic is None:
        raise kit.KitError("magic: the Magic layout tool is not on PATH")
    try:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)],
            cwd=workdir, capture_output=True, text=True, timeout=DRAW_TIMEOUT_S,
            stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise kit.KitError(f"magic: no answer within {DRAW_TIMEOUT_S} s drawing {script_path}") from None
    if result.returncode != 0:
        raise kit.KitError(f"magic: exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout + result.stderr


def _boxes(cell, layout, layer_name):
    index = layout.find_layer(*kit.layer(layer_name))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def _as_tuple(box):
    return (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))


def _mos_terminals(layout, cell, nf):
    diffs = _boxes(cell, layout, "diff")
    if len(diffs) != 1:
        raise kit.KitError(f"magic: expected one diffusion in {cell.name}, found {len(diffs)}")
    diff = diffs[0]
    columns, gates = [], []
    for box in _boxes(cell, layout, "met1"):
        if box.bottom > diff.top:
            gates.append(box)
        elif box.top > diff.bottom and box.bottom < diff.top:
            columns.append(box)
    columns.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.left)
    if len(columns) != nf + 1 or len(gates) != nf:
        raise kit.KitError(
            f"magic: {cell.name} has {len(columns)} diffusion contacts and {len(gates)} gate contacts, "
            f"expected {nf + 1} and {nf}")

    # alternate source and drain from the left
    terminals = {
        "source": [_as_tuple(box) for box in columns[0::2]],
        "drain": [_as_tuple(box) for box in columns[1::2]],
        "gate": [_as_tuple(box) for box in gates],
    }
    return terminals, _as_tuple(diff)


def _mim_terminals(layout, cell):
    plates = _boxes(cell, layout, "capm")
    if len(plates) != 1:
        raise kit.KitError(f"magic: expected one MIM top plate in {cell.name}, found {len(plates)}")
    plate = plates[0]
    top, bottom_contact = [], []
    for box in _boxes(cell, layout, "met4"):
        (top if box.overlaps(plate) else bottom_contact).append(box)
    bottom = _boxes(cell, layout, "met3")
    if len(top) != 1 or len(bottom) != 1:
        raise kit.KitError(f"magic: {cell.name} has no single top and bottom plate")
    terminals = {
        "top": [_as_tuple(top[0])],
        "bottom": [_as_tuple(bottom[0])],
        "bottom_contact": [_as_tuple(box) for box in bottom_contact],
    }
    return terminals, _as_tuple(plate)


def _describe(kind, w, l, nf, name, gds_path):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise kit.KitError(f"magic: GDS of {name} is unreadable: {error}") from None
    cells = [cell for cell in layout.top_cells() if cell.name == name]
    if len(cells) != 1:
        raise kit.KitError(f"magic: {gds_path} has no top cell {name}")
    cell = cells[0]
    if kind == "mim":
        terminals, body = _mim_terminals(layout, cell)
    else:
        terminals, body = _mos_terminals(layout, cell, nf)
    bbox = _as_tuple(cell.dbbox())
    return {
        "version": DRAWER_VERSION, "kind": kind, "w": w, "l": l, "nf": nf,
        "cell": name, "bbox": bbox, "terminals": terminals, "body": body,
    }


def draw(kind, w, l, nf=1, kit_name=kit.DEFAULT_KIT, cache=DEFAULT_CACHE):
    """Draw one device with Magic's generator, or take it from the cache."""
    if kind in kit.MOS_DEVICES:
        w, l, nf = _check_mos(w, l, nf)
    elif kind == "mim":
        w, l = _check_mim(w, l)
        nf = 1
    else:
        raise DeviceError(f"kind: {kind!r} is not one of nfet, pfet, mim")
    kit.magicrc(kit_name)

    cache = Path(cache).resolve()
    name = cell_name(kind, w, l, nf)
    gds_path = cache / f"{name}.gds"
    info_path = cache / f"{name}.json"

    # reuse a complete cache entry
    if gds_path.is_file() and info_path.is_file():
        try:
            info = json.loads(info_path.read_text())
        except json.JSONDecodeError:
            info = {}
        if info.get("version") == DRAWER_VERSION:
            return _device(info, gds_path)

    # draw in a scratch folder and move both files in only once complete
    cache.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=cache, prefix=".draw-") as scratch:
        scratch = Path(scratch)
        script = scratch / "draw.tcl"
        scratch_gds = scratch / f"{name}.gds"
        script.write_text(_draw_script(kind, w, l, nf, name, scratch_gds.name))
        log = _run_magic(script, scratch, kit_name)
        if not scratch_gds.is_file():
            raise kit.KitError(f"magic: wrote no GDS for {name}: {log.strip()[-400:]}")
        info = _describe(kind, w, l, nf, name, scratch_gds)
        scratch_info = scratch / f"{name}.json"
        scratch_info.write_text(json.dumps(info, indent=1))
        os.replace(scratch_gds, gds_path)
        os.replace(scratch_info, info_path)
    return _device(info, gds_path)


def _device(info, gds_path):
    return Device(
        kind=info["kind"], w=info["w"], l=info["l"], nf=info["nf"], cell=info["cell"],
        gds=gds_path, bbox=tuple(info["bbox"]),
        terminals={key: [tuple(box) for box in boxes] for key, boxes in info["terminals"].items()},
        body=tuple(info["body"]),
    )
