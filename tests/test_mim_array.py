# ----------------------------------------------------------------------------
# test_mim_array.py  MIM array refusals and its grounded gap lines
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES, written
from layoutkit import tech
from layoutkit.primitives import mim_array
from layoutkit.tech import LayoutError

CASE = CASES / "mim_case.spice"
GROUPS = {"A": ["CAP", "CAN"], "B": ["CBP", "CBN"]}
PATTERN = ["AbAb", "BaBa"]


def refuse(build, message, path=CASE, groups=GROUPS, pattern=PATTERN, **options):
    with pytest.raises(LayoutError, match=message):
        mim_array.draw(path, "mim_case", groups, pattern, **options)
    assert written(build) == []


# ---- Refusals ---------------------------------------------------------------

def test_refuses_pattern_off_centre(build):
    refuse(build, "not common-centroid: group A", pattern=["AAbb", "aaBB"])


def test_refuses_empty_group(build):
    refuse(build, "group B is empty", groups={"A": ["CAP", "CAN"], "B": []})


def test_refuses_off_grid_unit(build, case):
    path = case("mim_case.spice", ("XCAP TP AP sky130_fd_pr__cap_mim_m3_1 W=4",
                                   "XCAP TP AP sky130_fd_pr__cap_mim_m3_1 W=8.005"))
    refuse(build, r"CAP width = 8.005 um is off the 0.01 um grid", path)


def test_refuses_dummies_off_the_ring(build, case):
    path = case("mim_case.spice", ("m=16", "m=14"))
    refuse(build, "dummy CD has 14 units, the ring around 2 x 4 units holds 16", path)


def test_refuses_two_top_nets_over_a_narrow_column(build):
    refuse(build, r"column 0 holds top plates of 2 nets \(TN, TP\)", pattern=["ABab", "baBA"])


def test_refuses_three_instances(build):
    refuse(build, "group A holds 3 instances", groups={"A": ["CAP", "CAN", "CBP"], "B": ["CBN"]})


def test_refuses_unit_of_other_size(build, case):
    path = case("mim_case.spice", ("XCAN TN AN sky130_fd_pr__cap_mim_m3_1 W=4 L=4",
                                   "XCAN TN AN sky130_fd_pr__cap_mim_m3_1 W=6 L=6"))
    refuse(build, "CAN is 6.0 x 6.0 um, the array's unit is 4.0 x 4.0 um", path)


def test_refuses_other_kit(build):
    refuse(build, "kit 'nokit' is not supported", kit="nokit")


# ---- Gap lines --------------------------------------------------------------

def test_lines_run_through_every_gap(build):
    path = mim_array.draw(CASE, "mim_case", GROUPS, PATTERN).write(build / "mim_case.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        layer = layout.layer(*tech.LAYERS[name])
        return kdb.Region(top.begin_shapes_rec(layer)).merged()

    # every unit, dummies included, by row and column
    plates = sorted((p.bbox() for p in region("capm").each()),
                    key=lambda box: (-box.center().y, box.center().x))
    columns = len(PATTERN[0]) + 2
    grid = [plates[index:index + columns] for index in range(0, len(plates), columns)]
    assert [len(row) for row in grid] == [columns] * (len(PATTERN) + 2)

    # a line across the middle of each gap, along the facing edges
    gaps = []
    for row in range(len(grid)):
        for column in range(columns):
            box = grid[row][column]
            if column + 1 < columns:
                right = grid[row][column + 1]
                middle = (box.right + right.left) // 2
                gaps.append(kdb.Box(middle - 5, box.bottom, middle + 5, box.top))
            if row + 1 < len(grid):
                below = grid[row + 1][column]
                middle = (below.top + box.bottom) // 2
                gaps.append(kdb.Box(box.left, middle - 5, box.right, middle + 5))
    assert len(gaps) == 2 * columns * len(grid) - columns - len(grid)

    # each layer's lines are one shape with the frame, which is on VSS
    for name in ("met3", "met4"):
        metal = region(name)
        for gap in gaps:
            assert (kdb.Region(gap) - metal).is_empty(), f"no {name} line through {gap}"
        assert metal.interacting(kdb.Region(gaps)).count() == 1, f"{name} lines apart"
