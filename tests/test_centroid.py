# ----------------------------------------------------------------------------
# test_centroid.py  Centroids of matched gates, measured on GDS
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from layoutkit.cell import Cell
from layoutkit.checks import centroid
from layoutkit.primitives import pair, rows

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "centroid_swap.patch"

# generated nfet unit of two 2 um fingers at L = 0.5: 2 L plus three 0.29 um contact strips
UNIT = 2 * 0.5 + 3 * 0.29
PITCH = UNIT + rows.UNIT_GAP
FIRST = rows.TAP_WIDTH + rows.TAP_GAP


def draw_pair(build, gds):
    layout = pair.draw(CASES / "pair_case.spice", "pair_case", "DABBAD")
    return layout.write(gds)


def test_pair_shares_one_centroid(build, tmp_path):
    gds = draw_pair(build, tmp_path / "pair.gds")
    assert centroid.check(gds) == 0.0

    # A units sit at places 1 and 4 of six, so their centre is the row's middle
    [groups] = centroid.groups_by_row(centroid.gates(gds)).values()
    x, y, area = groups[("GA", ("DA", "S"))]
    assert x == pytest.approx(FIRST + 2.5 * PITCH + UNIT / 2, abs=0.001)
    assert area == pytest.approx(4 * 0.5 * 2)


def test_planted_swap_is_caught(build, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layoutkit", copy / "layoutkit")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    gds = tmp_path / "swapped.gds"
    script = ("from layoutkit.primitives import pair; "
              f"pair.draw({str(CASES / 'pair_case.spice')!r}, 'pair_case', 'DABBAD')"
              f".write({str(gds)!r})")
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment, check=True)

    with pytest.raises(centroid.CentroidError, match="nm apart"):
        centroid.check(gds)
    # A moves to places 2 and 4 and B to 1 and 3, one pitch apart
    [groups] = centroid.groups_by_row(centroid.gates(gds)).values()
    spread = centroid.spread(groups)
    assert spread == pytest.approx(PITCH, abs=0.001)


# ---- Judging ----------------------------------------------------------------

def two_groups(distance):
    return {("GA", ("DA", "S")): (1.0, 0.0, 2.0), ("GB", ("DB", "S")): (1.0 + distance, 0.0, 2.0)}


def test_tolerance_edge():
    assert centroid.judge({0: two_groups(0.0025)}) == pytest.approx(0.0025)
    with pytest.raises(centroid.CentroidError):
        centroid.judge({0: two_groups(0.0026)})


def test_worst_row_in_either_order():
    first = {0: two_groups(0.001), 1: two_groups(0.002)}
    second = {1: two_groups(0.002), 0: two_groups(0.001)}
    assert centroid.judge(first) == centroid.judge(second) == pytest.approx(0.002)
    groups = two_groups(0.002)
    assert centroid.spread(dict(reversed(list(groups.items())))) == centroid.spread(groups)


def test_lone_group_fails():
    with pytest.raises(centroid.CentroidError, match="no row holds two"):
        centroid.judge({0: {("GA", ("DA", "S")): (1.0, 0.0, 2.0)}})
    # a matched row does not cover another row that holds one group
    with pytest.raises(centroid.CentroidError, match="holds one group only"):
        centroid.judge({0: two_groups(0.0), 12: {("VBC", ("IOUT", "XO")): (1.0, 6.0, 2.0)}})
    with pytest.raises(centroid.CentroidError, match="no row holds two"):
        centroid.judge({})


def test_missing_layout_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="not found"):
        centroid.check(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(centroid.CentroidError, match="cannot be read"):
        centroid.check(path)


def test_layout_without_gates_fails(tmp_path):
    cell = Cell("metal")
    cell.box("met1", 0, 0, 1, 1)
    path = cell.write(tmp_path / "metal.gds")
    with pytest.raises(centroid.CentroidError, match="no transistor gate"):
        centroid.check(path)
