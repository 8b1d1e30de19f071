# ----------------------------------------------------------------------------
# ota.py  Folded-cascode OTA and its bias cell
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from layoutkit import netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import mirror, pair, resistor, rings, rows

CORE = "ota_core"
BIAS = "ota_bias"

# Deep n-well keeps 4.5 um from every other n-well and 6.3 um from another
# deep n-well; its own rings take about 1.8 um of that.
DNW_GAP = 3.20
WELL_GAP = 1.00
BLOCK_GAP = 1.00
STRAP_MARGIN = 1.00


# ---- Rows of each block -----------------------------------------------------

# PMOS mirror: reference, tail, top sources of the P and N outputs
CORE_PMOS = dict(
    pattern="DBBCEBBABBECBBD",
    groups={"A": ("MPR", "MPCR"), "B": ("MPT", "MPTC"), "C": ("MPP", "MPPC"), "E": ("MPN", "MPNC")},
    dummies=("MPD", "MPDC"),
)
CORE_PAIR = dict(pattern="DABBAABBAD", groups={"A": "MIP", "B": "MIN"}, dummy="MID")
# NMOS mirror: reference and the two sinks on CMC
CORE_NMOS = dict(
    pattern="DBCBCBCACBCBCBD",
    groups={"A": ("MNR", "MNCR"), "B": ("MNP", "MNPC"), "C": ("MNN", "MNNC")},
    dummies=("MND", "MNDC"),
)

# constant-gm core and its outputs, no cascodes
BIAS_NMOS = dict(
    pattern="DBBBBECAACEBBBBD",
    groups={"A": ("MB1", None), "B": ("MB2", None), "C": ("MB3", None), "E": ("MB4", None)},
    dummies=("MBD", None),
)
# replica of the NMOS cascode and the start-up devices
BIAS_START = dict(pattern="DABCEECBAD", groups={"A": "MRN", "B": "MS1", "C": "MS2", "E": "MS4"},
                  dummy="MSD", matched=False)
# RD1 gives two dummies, one between the halves of RS, which leaves the
# strings of five on the same centre as RS
BIAS_RESISTORS = dict(
    pattern="DNPPNNSDSPPPNND",
    groups={"S": ["RS0", "RS1"], "N": ["RBN0", "RBN1", "RBN2", "RBN3", "RBN4"],
            "P": ["RBP0", "RBP1", "RBP2", "RBP3", "RBP4"]},
    dummy=["RD0", "RD1"],
)
# replica of the PMOS cascode and the start-up pull-up
BIAS_REPLICA = dict(pattern="DABAD", groups={"A": "MRP", "B": "MS3"}, dummy="MRD", matched=False)
BIAS_PMOS = dict(
    pattern="DABCEECBAD",
    groups={"A": ("MQR", "MQCR"), "B": ("MQ1", "MQ1C"), "C": ("MQ2", "MQ2C"), "E": ("MQ3", "MQ3C")},
    dummies=("MQD", "MQDC"),
)


# ---- Groups -----------------------------------------------------------------

def _stack(cell, netlist_path, subckt, parts, y):
    """Rows one above the other from y; returns the rows and the next free y."""
    placed = []
    for module, options in parts:
        new = module.place(cell, netlist_path, subckt, x=0.0, y=y, **options)
        placed += new
        y = tech.snap(new[-1].top + rows.ROW_GAP)
    return placed, y


def _nmos_group(name, netlist_path, subckt, parts):
    """NMOS rows in an isolated p-well over deep n-well, the n-well ring on VDD."""
    inner = Cell(name + "_rows")
    placed, _ = _stack(inner, netlist_path, subckt, parts, 0.0)
    isolated = rings.deep_nwell(inner, name + "_dnw", "VDD", "VSS", "VSS")
    return isolated, placed


def core(netlist_path):
    """NMOS mirror over deep n-well, the input pair and the PMOS mirror, in one p-tap ring."""
    cell = Cell(CORE)
    isolated, placed = _nmos_group(CORE + "_nmos", netlist_path, CORE, [(mirror, CORE_NMOS)])
    cell.merge(isolated)
    y = tech.snap(isolated.extent().top + DNW_GAP)
    more, y = _stack(cell, netlist_path, CORE, [(pair, CORE_PAIR)], y)
    placed += more
    more, y = _stack(cell, netlist_path, CORE, [(mirror, CORE_PMOS)], tech.snap(y + WELL_GAP))
    placed += more
    return rings.substrate_ring(cell, CORE + "_ring", "VSS"), placed, [isolated]


def bias(netlist_path):
    """Constant-gm NMOS over deep n-well, its resistors, the replicas and the
    PMOS mirror, in one p-tap ring."""
    cell = Cell(BIAS)
    isolated, placed = _nmos_group(BIAS + "_nmos", netlist_path, BIAS,
                                   [(mirror, BIAS_NMOS), (pair, BIAS_START)])
    cell.merge(isolated)
    y = tech.snap(isolated.extent().top + DNW_GAP)
    more, y = _stack(cell, netlist_path, BIAS, [(resistor, BIAS_RESISTORS)], y)
    placed += more
    more, y = _stack(cell, netlist_path, BIAS, [(pair, BIAS_REPLICA), (mirror, BIAS_PMOS)],
                     tech.snap(y + WELL_GAP))
    placed += more
    return rings.substrate_ring(cell, BIAS + "_ring", "VSS"), placed, [isolated]


# ---- Block ------------------------------------------------------------------

def _well_tap_ring(cell, box):
    """Box of the n-tap ring of a deep n-well group placed with the given extent."""
    region = (cell.region("tap") & cell.region("nsdm")) & kdb.Region(box.to_itype(tech.DBU))
    found = [polygon for polygon in region.each() if polygon.holes() == 1]
    if len(found) != 1:
        raise tech.LayoutError(f"expected one n-tap ring in the deep n-well group, "
                               f"found {len(found)}")
    return found[0].bbox().to_dtype(tech.DBU)


def draw(netlist_path, name="ota"):
    """The OTA cell: bias block below, core above, straps on the left."""
    netlist_path = Path(netlist_path)
    _, ports, _ = netlist.read(netlist_path, name)

    bias_cell, bias_rows, bias_wells = bias(netlist_path)
    core_cell, core_rows, core_wells = core(netlist_path)
    layout = Cell(name)
    layout.merge(bias_cell)
    shift = tech.snap(bias_cell.extent().top - core_cell.extent().bottom + BLOCK_GAP)
    layout.merge(core_cell, 0.0, shift)
    placed = bias_rows + [rows.moved(row, 0.0, shift) for row in core_rows]

    left = tech.snap(layout.extent().left - STRAP_MARGIN)
    columns = rows.connect(layout, placed, ports, left=left)
    rows.label(layout, placed, ports)

    # Each deep n-well's n-tap ring joins VDD in metal at its top left corner,
    # where no feed passes, and the VDD strap is drawn on to reach it.
    supply = [y for row in placed for net, y in {**row.sd_tracks, **row.gate_tracks}.items()
              if net == "VDD"]
    low, high = min(supply), max(supply)
    for well, dy in [(w, 0.0) for w in bias_wells] + [(w, shift) for w in core_wells]:
        box = well.extent().moved(kdb.DVector(0.0, dy))
        ring = _well_tap_ring(layout, box)
        x = tech.snap(ring.left + rings.TAP_WIDTH / 2)
        y = tech.snap(ring.top - rings.TAP_WIDTH / 2)
        route.via(layout, "met1", x, y)
        route.via(layout, "met2", columns["VDD"], y)
        route.hwire(layout, "met2", y, columns["VDD"], x, rows.TRACK_WIDTH)
        route.vwire(layout, "met3", columns["VDD"], min(y, low), max(y, high), rows.STRAP_WIDTH)
    return layout
