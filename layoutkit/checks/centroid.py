# ----------------------------------------------------------------------------
# centroid.py  Centroids of matched devices, measured on GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from layoutkit import library, netlist, tech
from layoutkit.blocks import cmfb, dac_array, ota
from layoutkit.checks.nets import Nets
from layoutkit.tech import LayoutError

TOLERANCE = 0.0025        # half a grid step
ROW_BIN = 0.5             # gates whose centres lie this close in y share a row
PAST_END = 5              # database units past a gate or resistor body edge

# cells with matched passives: netlist subcircuit and groups of instances
PASSIVES = {name: (name, options["groups"]) for name, (family, options) in library.CELLS.items()
            if family in ("mim", "resistor")}
PASSIVES[dac_array.CELL] = (dac_array.CELL, dac_array.GROUPS)
PASSIVES["ota"] = (ota.BIAS, ota.BIAS_RESISTORS["groups"])
PASSIVES[cmfb.CELL] = (cmfb.CAPS, cmfb.GROUPS)

# layer of each piece: its device, model prefix and the terminals on its two nets
KINDS = {
    "capm":    ("MIM unit",      "cap_mim", ("C", "B")),
    "polyres": ("resistor body", "res",     ("A", "B")),
}


class CentroidError(RuntimeError):
    """Matched devices that do not share one centroid, or a layout that cannot be measured."""


# ---- Extraction -------------------------------------------------------------

def load(gds, cell=None):
    """Layout and its top cell, or the named cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise CentroidError(f"layout {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
        top = layout.cell(cell) if cell else layout.top_cell()
    except RuntimeError as error:
        raise CentroidError(f"layout {gds} cannot be read: {error}") from error
    if top is None:
        raise CentroidError(f"layout {gds} has no cell {cell or ''}".rstrip())
    return layout, top


def gates(gds, cell=None):
    """Every gate of the layout as (gate net, source and drain nets, x, y, area)."""
    layout, top = load(gds, cell)
    nets = Nets(layout, top)
    gate = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"]))) & \
        kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))

    found = []
    dbu = layout.dbu
    for polygon in gate.each():
        box = polygon.bbox()
        middle = box.center()
        gate_net = nets.probe("wire", middle)
        left = nets.probe("ends", kdb.Point(box.left - PAST_END, middle.y))
        right = nets.probe("ends", kdb.Point(box.right + PAST_END, middle.y))
        if gate_net is None or left is None or right is None:
            raise CentroidError(f"gate at ({middle.x * dbu:.3f}, {middle.y * dbu:.3f}) "
                                "has no source or drain beside it")
        found.append((gate_net, frozenset((left, right)), middle.x * dbu, middle.y * dbu,
                      polygon.area() * dbu * dbu))
    if not found:
        raise CentroidError(f"layout {gds} has no transistor gate")
    return found


def pieces(gds, cell=None):
    """Name of the cell and every MIM unit and resistor body of its layout as
    (layer, nets, x, y, area). A unit's nets are (top, bottom), a body's the
    set of its two ends."""
    layout, top = load(gds, cell)
    nets = Nets(layout, top)
    dbu = layout.dbu
    found = []
    for layer, (device, _, _) in KINDS.items():
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
        for polygon in region.each():
            box = polygon.bbox()
            middle = box.center()
            where = f"{device} at ({middle.x * dbu:.3f}, {middle.y * dbu:.3f})"
            if layer == "capm":
                ends = (nets.probe("capm", middle), nets.probe("met3", middle))
            elif box.height() >= box.width():
                ends = (nets.probe("wire", kdb.Point(middle.x, box.bottom - PAST_END)),
                        nets.probe("wire", kdb.Point(middle.x, box.top + PAST_END)))
            else:
                ends = (nets.probe("wire", kdb.Point(box.left - PAST_END, middle.y)),
                        nets.probe("wire", kdb.Point(box.right + PAST_END, middle.y)))
            if None in ends:
                part = "no metal3 under it" if layer == "capm" else "no poly past an end"
                raise CentroidError(f"{where} has {part}")
            unnamed = [net for net in ends if net.startswith("$")]
            if unnamed:
                raise CentroidError(f"{where} is on net {unnamed[0]}, which carries no label")
            ends = tuple(net.upper() for net in ends)
            found.append((layer, ends if layer == "capm" else frozenset(ends),
                          middle.x * dbu, middle.y * dbu, polygon.area() * dbu * dbu))
    if not found:
        raise CentroidError(f"layout {gds} has no MIM unit or resistor body")
    return top.name, found


# ---- Centroids --------------------------------------------------------------

def groups_by_row(found):
    """Area-weighted centre of each device group, row by row.

    A group is every gate with the same gate net and the same pair of source
    and drain nets. Dummies, whose gate shares the net of both ends, are left out.
    """
    rows = {}
    for gate_net, ends, x, y, area in found:
        if ends == frozenset([gate_net]):
            continue
        row = round(y / ROW_BIN)
        key = (gate_net, tuple(sorted(ends)))
        total = rows.setdefault(row, {}).setdefault(key, [0.0, 0.0, 0.0])
        total[0] += x * area
        total[1] += y * area
        total[2] += area
    return {row: {key: (sx / a, sy / a, a) for key, (sx, sy, a) in groups.items()}
            for row, groups in rows.items()}


def passive_groups(found, devices, groups):
    """Area-weighted centre of each matched group of instances.

    Every piece is matched to the instance on its nets, in order for a MIM
    unit and in either order for a resistor body. Dummies, with every terminal
    on one net, and pieces with both ends on one net are left out.
    """
    def named(layer, ends):
        return " ".join(ends if layer == "capm" else sorted(ends))

    instances = {}
    for device in devices.values():
        layer = next((layer for layer, (_, prefix, _) in KINDS.items()
                      if device.model.startswith(prefix)), None)
        if layer is None or len({net.upper() for net in device.nets.values()}) == 1:
            continue
        ends = tuple(device.nets[terminal].upper() for terminal in KINDS[layer][2])
        key = (layer, ends if layer == "capm" else frozenset(ends))
        if key in instances:
            raise CentroidError(f"instances {instances[key]} and {device.name} are both "
                                f"on nets {named(*key)}")
        instances[key] = device.name

    placed = {}
    for layer, ends, x, y, area in found:
        if len(set(ends)) == 1:
            continue
        if (layer, ends) not in instances:
            raise CentroidError(f"{KINDS[layer][0]} at ({x:.3f}, {y:.3f}) on nets "
                                f"{named(layer, ends)} matches no instance of the netlist")
        placed.setdefault(instances[layer, ends], []).append((x, y, area))
    for name in instances.values():
        count, wanted = len(placed.get(name, [])), devices[name].m
        if count != wanted:
            raise CentroidError(f"instance {name} has {count} pieces on the layout, "
                                f"the netlist gives m={wanted}")

    centres = {}
    for letter, names in groups.items():
        units = [unit for name in names for unit in placed.get(name.upper(), [])]
        if not units:
            raise CentroidError(f"group {letter} ({', '.join(names)}) has no piece on the layout")
        area = sum(unit[2] for unit in units)
        centres[letter] = (sum(x * a for x, _, a in units) / area,
                           sum(y * a for _, y, a in units) / area, area)
    return centres


def spread(groups):
    """Largest distance between the centres of any two groups of a row."""
    centres = list(groups.values())
    worst = 0.0
    for index, first in enumerate(centres):
        for second in centres[index + 1:]:
            worst = max(worst, math.hypot(first[0] - second[0], first[1] - second[1]))
    return worst


def judge(rows, tolerance=TOLERANCE):
    """Worst spread over the rows; a row of one group or a spread past the tolerance fails."""
    if not rows:
        raise CentroidError("no row holds two matched device groups")
    lone = [row for row, groups in rows.items() if len(groups) < 2]
    if lone:
        raise CentroidError(f"no row holds two matched device groups: the row near "
                            f"y = {lone[0] * ROW_BIN:g} um holds one group only")
    worst = max(spread(groups) for groups in rows.values())
    if worst > tolerance:
        raise CentroidError(f"matched groups are {worst * 1000:.1f} nm apart, "
                            f"more than {tolerance * 1000:.1f} nm")
    return worst


def check(gds, cell=None, tolerance=TOLERANCE):
    return judge(groups_by_row(gates(gds, cell)), tolerance)


def check_passives(gds, netlists, tolerance=TOLERANCE):
    """Spread of the matched passive groups of a layout, whose instances and
    groups come from NETLISTS/CELL.spice and the layout code."""
    name, found = pieces(gds)
    if name not in PASSIVES:
        raise CentroidError(f"cell {name} has no matched MIM units or resistors")
    subcircuit, groups = PASSIVES[name]
    try:
        _, _, devices = netlist.read(Path(netlists) / f"{name}.spice", subcircuit)
    except LayoutError as error:
        raise CentroidError(str(error)) from error
    return judge({0: passive_groups(found, devices, groups)}, tolerance)


# ---- Command ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroids of matched devices on GDS.")
    parser.add_argument("gds", nargs="*", help="layouts whose transistor gates are checked")
    parser.add_argument("--passives", nargs="+", default=[], metavar="GDS",
                        help="layouts whose MIM units and resistor bodies are checked")
    parser.add_argument("--netlists", help="folder of the xschem netlists, CELL.spice")
    args = parser.parse_args(argv)
    if not args.gds and not args.passives:
        parser.error("no layout given")
    if args.passives and not args.netlists:
        parser.error("--passives needs --netlists")

    kinds = [("gates", args.gds, check),
             ("passives", args.passives, lambda path: check_passives(path, args.netlists))]
    failed = 0
    for kind, paths, run in kinds:
        for path in paths:
            try:
                worst = run(path)
                print(f"{path}: {kind} centroid spread {worst * 1000:.1f} nm")
            except CentroidError as error:
                print(f"{path}: {kind} FAIL {error}")
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
