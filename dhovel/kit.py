# SKY130 kit facts

import os
from pathlib import Path

DEFAULT_KIT = "sky130A"

# GDS layers, (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvntm": (125, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
    "li.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "li.pin": (67, 16),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
    "met4.pin": (71, 16),
}

# Thick-oxide devices used by Dhovel
MOS_DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Model bins of the thick-oxide devices, um
MOS_W_MIN = 0.42
MOS_W_MAX = 100.0
MOS_L_MIN = 0.5
MOS_L_MAX = 20.0
MOS_NF_MAX = 64

# cap_mim_m3_1 drawing limits of Magic's generator, um
MIM_SIDE_MIN = 2.0
MIM_SIDE_MAX = 30.0

# Minimum widths, spacings and enclosures, um
GRID = 0.005
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
LI_WIDTH = 0.17
MET1_WIDTH = 0.14
MET1_SPACE = 0.14
MET2_WIDTH = 0.14
MET2_SPACE = 0.14
MET3_WIDTH = 0.3
MET3_SPACE = 0.3
MET4_WIDTH = 0.3
MET4_SPACE = 0.3
TAP_WIDTH = 0.29
PSDM_OVER_TAP = 0.125
NWELL_OVER_TAP = 0.33
HVI_OVER_NWELL = 0.6
HV_NWELL_TO_PTAP = 1.2


class KitError(RuntimeError):
    """The process kit or one of its tools is missing."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(kit=DEFAULT_KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit: {kit!r} is not installed under {pdk_root()}")
    return path


def magicrc(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"kit: {kit!r} has no Magic set-up at {path}")
    return path


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"layer: unknown layer name {name!r}") from None


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
