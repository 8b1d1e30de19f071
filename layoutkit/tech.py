# ----------------------------------------------------------------------------
# tech.py  SKY130 layers, grid and drawing rules
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005
DBU = 0.001


class LayoutError(ValueError):
    """Input that a primitive cannot draw."""


# ---- Kit --------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    return Path(root)


def require_kit(kit):
    if kit != KIT:
        raise LayoutError(f"kit {kit!r} is not supported, only {KIT}")
    path = pdk_root() / KIT
    if not path.is_dir():
        raise LayoutError(f"kit {KIT} not found under {pdk_root()}")
    return path


def magicrc():
    return require_kit(KIT) / "libs.tech" / "magic" / f"{KIT}.magicrc"


# ---- Layers (GDS layer, datatype) -------------------------------------------

LAYERS = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "rpm":      (86, 20),
    "lvtn":     (125, 44),
    "capm":     (89, 44),
    "boundary": (235, 4),
}

# pin shape and label purposes of each routing layer
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
       "met5": (72, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
         "met5": (72, 5)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]


# ---- Rules (um) -------------------------------------------------------------

# width and spacing of each conductor
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24,
            "met5": 4.0}

# cut between a metal and the one above: name, size, spacing,
# enclosure by the lower and by the upper layer (the larger of each rule pair)
CUTS = {
    "li":   ("mcon", 0.17, 0.19, 0.00, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "met4": ("via4", 0.80, 0.80, 0.19, 0.31),
}

LICON = 0.17
LICON_SPACE = 0.17
TAP_LICON_ENCLOSURE = 0.12
LI_LICON_ENCLOSURE = 0.08
POLY_LICON_ENCLOSURE = 0.08
NPC_LICON_ENCLOSURE = 0.10
MET1_MCON_ENCLOSURE = (0.06, 0.03)   # along a gate pad, across it
TAP_WIDTH_MIN = 0.15
DIFF_SPACE = 0.27
IMPLANT_ENCLOSURE = 0.125
IMPLANT_WIDTH = 0.38
NWELL_WIDTH = 0.84
NWELL_SPACE = 1.27
NWELL_ENCLOSE_PDIFF = 0.18
NWELL_ENCLOSE_NTAP = 0.18
NWELL_TO_NDIFF = 0.34
NWELL_TO_PTAP = 0.13
DNWELL_WIDTH = 3.0
NWELL_ENCLOSE_DNWELL = 0.4
DNWELL_ENCLOSE_NWELL_HOLE = 1.03

# smallest drawn transistor of each model, from the kit's device table, the
# threshold marker that the generator draws over its gates, and the
# generator's distance from the diffusion edge to a gate contact's centre
MOS = {
    "nfet_01v8":     {"lmin": 0.15, "wmin": 0.42, "well": None,    "implant": "nsdm",
                      "tap": "ptap", "marker": None,   "gate_contact": 0.275},
    "pfet_01v8":     {"lmin": 0.15, "wmin": 0.42, "well": "nwell", "implant": "psdm",
                      "tap": "ntap", "marker": None,   "gate_contact": 0.32},
    "pfet_01v8_lvt": {"lmin": 0.35, "wmin": 0.42, "well": "nwell", "implant": "psdm",
                      "tap": "ntap", "marker": "lvtn", "gate_contact": 0.32},
}


# MIM capacitor: drawn sizes of the kit's device table, the spacing of its
# plate to via2, and Magic's spacing of the plate to any other metal3
MIM = {"cap_mim_m3_1": {"wmin": 2.0, "wmax": 30.0}}
CAPM_VIA2_SPACE = 0.10
CAPM_METAL3_SPACE = 1.34


# ---- Grid -------------------------------------------------------------------

def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=GRID):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def check_size(name, value, minimum):
    if not isinstance(value, (int, float)) or value != value:
        raise LayoutError(f"{name} must be a number, got {value!r}")
    if not on_grid(value):
        raise LayoutError(f"{name} = {value} um is off the {GRID} um grid")
    if value < minimum - 1e-9:
        raise LayoutError(f"{name} = {value} um is under the kit's minimum of {minimum} um")


def model_name(model):
    name = model.lower().removeprefix("sky130_fd_pr__")
    if name not in MOS:
        raise LayoutError(f"device model {model!r} is not one the library draws")
    return name
