# ----------------------------------------------------------------------------
# centroid.py  Gate centroids of matched devices, measured on GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from layoutkit import tech
from layoutkit.checks.nets import Nets

TOLERANCE = 0.0025        # half a grid step
ROW_BIN = 0.5             # gates whose centres lie this close in y share a row

class CentroidError(RuntimeError):
    """Matched devices that do not share one centroid, or a layout that cannot be measured."""


# ---- Extraction -------------------------------------------------------------

def gates(gds, cell=None):
    """Every gate of the layout as (gate net, source and drain nets, x, y, area)."""
    gds = Path(gds)
    if not gds.is_file():
        raise CentroidError(f"layout {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CentroidError(f"layout {gds} cannot be read: {error}") from error
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise CentroidError(f"layout {gds} has no cell {cell}")

    nets = Nets(layout, top)
    gate = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"]))) & \
        kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))

    found = []
    dbu = layout.dbu
    for polygon in gate.each():
        box = polygon.bbox()
        middle = box.center()
        gate_net = nets.probe("wire", middle)
        left = nets.probe("ends", kdb.Point(box.left - 5, middle.y))
        right = nets.probe("ends", kdb.Point(box.right + 5, middle.y))
        if gate_net is None or left is None or right is None:
            raise CentroidError(f"gate at ({middle.x * dbu:.3f}, {middle.y * dbu:.3f}) "
                                "has no source or drain beside it")
        found.append((gate_net, frozenset((left, right)), middle.x * dbu, middle.y * dbu,
                      polygon.area() * dbu * dbu))
    if not found:
        raise CentroidError(f"layout {gds} has no transistor gate")
    return found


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroids of matched devices on GDS.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            worst = check(path)
            print(f"{path}: centroid spread {worst * 1000:.1f} nm")
        except CentroidError as error:
            print(f"{path}: FAIL {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
