# ----------------------------------------------------------------------------
# test_centroid.py  Centroids of matched devices, measured on GDS
# ----------------------------------------------------------------------------

import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES
from layoutkit import library, netlist, tech
from layoutkit.blocks import BLOCKS
from layoutkit.cell import Cell
from layoutkit.checks import centroid
from layoutkit.primitives import pair, resistor, rows

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "centroid_swap.patch"
FAULTS = ROOT / "tests" / "faults"
VIEWS = ROOT / "xschem" / "netlist"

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


# ---- Passive devices --------------------------------------------------------

# 8 um MIM unit, from the generator's origin: across, the bottom plate ends
# 4.93 um to the right and keeps 0.40 um of metal3 space, the capm plate
# starts 4.73 um to the left and keeps 1.34 um from the line before it, and a
# 1.60 um channel of three tracks lies between, so 13.00 um. Up, the 8 um
# plate keeps 1.34 um on both sides of a 1.00 um line, so 11.68 um.
MIM8_PITCH = (4.93 + 0.40 + 4.73 + 1.34 + 1.60, 2 * (4.00 + 1.34) + 1.00)
RESISTOR_PITCH = 0.69 + resistor.SEGMENT_GAP


def draw_cell(name, folder, copy=None):
    """A library cell or block drawn from its committed netlist, in this
    process or, with a patched copy of layoutkit, in a child process."""
    gds = folder / f"{name}.gds"
    if copy is None:
        if name in library.CELLS:
            layout = library.draw(name, VIEWS)
        else:
            layout = importlib.import_module(BLOCKS[name]).draw(VIEWS / f"{name}.spice")
        return layout.write(gds)
    module = "layoutkit.library" if name in library.CELLS else "layoutkit.blocks"
    environment = {**os.environ, "PYTHONPATH": str(copy), "LAYOUTKIT_BUILD": str(folder / "build")}
    subprocess.run([sys.executable, "-m", module, str(VIEWS), str(folder), name],
                   cwd=folder, env=environment, check=True, capture_output=True)
    return gds


def patched(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layoutkit", copy / "layoutkit")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Every cell with matched passives, drawn once on first use."""
    folder = tmp_path_factory.mktemp("passives")
    drawn = {}

    def get(name):
        if name not in drawn:
            with pytest.MonkeyPatch.context() as patch:
                patch.setenv("LAYOUTKIT_BUILD", str(folder / "build"))
                drawn[name] = draw_cell(name, folder)
        return drawn[name]
    return get


def netlists(tmp_path, name, *replacements):
    """A netlist folder holding the committed netlist of a cell, text replaced."""
    text = (VIEWS / f"{name}.spice").read_text()
    for old, new in replacements:
        assert old in text, f"{old!r} is not in {name}.spice"
        text = text.replace(old, new)
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    return folder


@pytest.mark.parametrize("name", list(centroid.PASSIVES))
def test_real_cells_share_one_centroid(cells, name):
    # float rounding of the sums leaves at most 1e-14 um
    assert centroid.check_passives(cells(name), VIEWS) == pytest.approx(0.0, abs=1e-9)


def test_mim_ratio8_centre_by_hand(cells):
    name, found = centroid.pieces(cells("mim_ratio8"))
    _, _, devices = netlist.read(VIEWS / "mim_ratio8.spice", name)
    groups = centroid.passive_groups(found, devices, library.CELLS[name][1]["groups"])

    # the lone A unit sits two pitches from the lower left dummy in both axes
    corner = (min(item[2] for item in found), min(item[3] for item in found))
    x, y, area = groups["A"]
    assert (x, y) == pytest.approx((corner[0] + 2 * MIM8_PITCH[0],
                                    corner[1] + 2 * MIM8_PITCH[1]), abs=0.001)
    assert area == pytest.approx(64.0)
    assert groups["B"][:2] == pytest.approx((x, y), abs=1e-9)
    assert groups["B"][2] == pytest.approx(8 * 64.0)


def test_dac_units_in_dummy_ring_are_caught(tmp_path):
    copy = patched(tmp_path, "dac_units_in_dummy_ring.patch")
    gds = draw_cell("dac_array", tmp_path, copy)
    with pytest.raises(centroid.CentroidError, match="nm apart"):
        centroid.check_passives(gds, VIEWS)

    # CP0 and CN1 move one row pitch up, so A and B rise by half of it
    name, found = centroid.pieces(gds)
    _, _, devices = netlist.read(VIEWS / "dac_array.spice", name)
    groups = centroid.passive_groups(found, devices, centroid.PASSIVES[name][1])
    for letter in "AB":
        assert groups[letter][0] == pytest.approx(groups["F"][0], abs=1e-9)
        assert groups[letter][1] - groups["F"][1] == pytest.approx(MIM8_PITCH[1] / 2, abs=0.001)
    assert centroid.spread(groups) == pytest.approx(MIM8_PITCH[1] / 2, abs=0.001)


def test_resistor_swap_is_caught(tmp_path):
    copy = patched(tmp_path, "resistor_swap.patch")
    gds = draw_cell("res_pair", tmp_path, copy)
    with pytest.raises(centroid.CentroidError, match="nm apart"):
        centroid.check_passives(gds, VIEWS)

    # DBABA ABBAD: A at 2, 4, 5, 8 and B at 1, 3, 6, 7, half a pitch apart
    name, found = centroid.pieces(gds)
    _, _, devices = netlist.read(VIEWS / "res_pair.spice", name)
    groups = centroid.passive_groups(found, devices, centroid.PASSIVES[name][1])
    assert groups["A"][0] - groups["B"][0] == pytest.approx(RESISTOR_PITCH / 2, abs=0.001)


# ---- Passive matching -------------------------------------------------------

CASE_DEVICES = netlist.read(CASES / "passive_case.spice")[2]
CASE_GROUPS = {"A": ["CA"], "B": ["CB"], "C": ["CC"]}
PLATE = 16.0


def case_pieces(offset_b=0.0, offset_c=0.0):
    """C's two units straddle the origin and A sits on it; B and C move right."""
    return [("capm", ("T", "A"), 0.0, 0.0, PLATE),
            ("capm", ("T", "B"), offset_b, 0.0, PLATE),
            ("capm", ("T", "C"), -5.0 + offset_c, 0.0, PLATE),
            ("capm", ("T", "C"), 5.0 + offset_c, 0.0, PLATE),
            ("capm", ("VSS", "VSS"), 9.0, 0.0, PLATE),
            ("polyres", frozenset(("R2", "R1")), 3.0, 7.0, 2.76),
            ("polyres", frozenset(("R2", "R3")), 4.0, 7.0, 2.76),
            ("polyres", frozenset(("VSS",)), 5.0, 7.0, 2.76)]


def judge_case(found, groups=CASE_GROUPS, devices=CASE_DEVICES):
    return centroid.judge({0: centroid.passive_groups(found, devices, groups)})


def test_case_matches_and_leaves_dummies_out():
    groups = centroid.passive_groups(case_pieces(), CASE_DEVICES,
                                     {**CASE_GROUPS, "R": ["RA", "RB"]})
    assert groups["C"] == pytest.approx((0.0, 0.0, 2 * PLATE))
    assert groups["R"] == pytest.approx((3.5, 7.0, 2 * 2.76))
    assert judge_case(case_pieces()) == 0.0


def test_passive_tolerance_edge():
    assert judge_case(case_pieces(offset_b=0.0025)) == pytest.approx(0.0025)
    with pytest.raises(centroid.CentroidError, match="2.6 nm apart"):
        judge_case(case_pieces(offset_b=0.0026))


def test_unequal_offsets_in_either_order():
    found = case_pieces(offset_b=0.001, offset_c=0.002)
    reversed_groups = dict(reversed(list(CASE_GROUPS.items())))
    results = [judge_case(found), judge_case(found[::-1]),
               judge_case(found, reversed_groups), judge_case(found[::-1], reversed_groups)]
    assert results == pytest.approx([0.002] * 4)
    swapped = case_pieces(offset_b=0.002, offset_c=0.001)
    assert judge_case(swapped) == judge_case(swapped[::-1]) == pytest.approx(0.002)


def test_mim_plates_are_ordered():
    found = case_pieces()
    found[0] = ("capm", ("A", "T"), 0.0, 0.0, PLATE)
    with pytest.raises(centroid.CentroidError, match="MIM unit at .* on nets A T matches no"):
        judge_case(found)


@pytest.mark.parametrize("replace, message", [
    (("XCB T B", "XCB T A"), "instances CA and CB are both on nets T A"),
    (("W=4 L=4 m=2", "W=4 L=4 m=3"), "instance CC has 2 pieces on the layout, the netlist gives m=3"),
    (("XRB R3 R2", "XRB R3 R1"), "resistor body at .* on nets R2 R3 matches no instance"),
])
def test_case_netlist_faults(tmp_path, replace, message):
    text = (CASES / "passive_case.spice").read_text()
    assert text.count(replace[0]) == 1
    path = tmp_path / "passive_case.spice"
    path.write_text(text.replace(*replace))
    devices = netlist.read(path)[2]
    with pytest.raises(centroid.CentroidError, match=message):
        judge_case(case_pieces(), devices=devices)


def test_group_without_pieces_fails():
    with pytest.raises(centroid.CentroidError, match="group E .* has no piece"):
        judge_case(case_pieces(), groups={**CASE_GROUPS, "E": ["CE"]})


# ---- Passive layouts ----------------------------------------------------------

def body(tmp_path, vertical=False, labels=("P", "Q"), past=True):
    """One res_high_po body between two poly ends, each tied up to labelled li."""
    def box(layer, x1, y1, x2, y2):
        if vertical:
            x1, y1, x2, y2 = y1, x1, y2, x2
        cell.box(layer, x1, y1, x2, y2)

    cell = Cell("body")
    box("poly", 0.0 if past else 1.0, 0.0, 6.0, 0.69)
    box("polyres", 1.0, 0.0, 5.0, 0.69)
    for index, x in enumerate((0.26, 5.57)):
        if not past and index == 0:
            continue
        box("licon", x, 0.26, x + 0.17, 0.43)
        box("li", x - 0.08, 0.18, x + 0.25, 0.51)
        if labels[index]:
            point = (x + 0.085, 0.345)
            cell.label(labels[index], "li", *(point[::-1] if vertical else point))
    return cell.write(tmp_path / "body.gds")


@pytest.mark.parametrize("vertical", [False, True])
def test_body_ends_along_its_long_side(tmp_path, vertical):
    name, found = centroid.pieces(body(tmp_path, vertical))
    [(layer, ends, x, y, area)] = found
    assert (name, layer, ends) == ("body", "polyres", frozenset(("P", "Q")))
    assert ((y, x) if vertical else (x, y)) == pytest.approx((3.0, 0.345))
    assert area == pytest.approx(4.0 * 0.69)


def test_body_without_poly_past_an_end_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no poly past an end"):
        centroid.pieces(body(tmp_path, past=False))


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match=r"on net \$\d+, which carries no label"):
        centroid.pieces(body(tmp_path, labels=("P", None)))


def test_unlabelled_plate_fails(cells, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cells("mim_ratio8")))
    labels = layout.top_cell().shapes(layout.layer(*tech.LABEL["met3"]))
    texts = [shape for shape in labels.each() if shape.is_text() and shape.text.string == "A"]
    assert texts
    for shape in texts:
        labels.erase(shape)
    path = tmp_path / "mim_ratio8.gds"
    layout.write(str(path))
    with pytest.raises(centroid.CentroidError, match="carries no label"):
        centroid.check_passives(path, VIEWS)


def test_piece_matching_no_instance_fails(cells, tmp_path):
    folder = netlists(tmp_path, "mim_ratio1", ("XCA T A", "XCA T Q"))
    with pytest.raises(centroid.CentroidError, match="on nets T A matches no instance"):
        centroid.check_passives(cells("mim_ratio1"), folder)


def test_missing_instance_fails(cells, tmp_path):
    folder = netlists(tmp_path, "res_pair", (".ends", "XRE A0 B0 VSS sky130_fd_pr__res_high_po "
                                                      "W=0.69 L=18 mult=1 m=1\n.ends"))
    with pytest.raises(centroid.CentroidError, match="instance RE has 0 pieces"):
        centroid.check_passives(cells("res_pair"), folder)


def test_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(centroid.CentroidError, match="not found"):
        centroid.check_passives(cells("mim_ratio1"), tmp_path)


def test_garbled_netlist_fails(cells, tmp_path):
    folder = netlists(tmp_path, "mim_ratio1", ("XCB T B sky130_fd_pr__cap_mim_m3_1 W=6",
                                               "XCB T B sky130_fd_pr__cap_mim_m3_1 W=(6"))
    with pytest.raises(centroid.CentroidError, match="mim_ratio1.spice cannot be read"):
        centroid.check_passives(cells("mim_ratio1"), folder)


def test_missing_and_garbled_passive_layout_fail(tmp_path):
    with pytest.raises(centroid.CentroidError, match="not found"):
        centroid.check_passives(tmp_path / "mim_ratio1.gds", VIEWS)
    path = tmp_path / "mim_ratio1.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(centroid.CentroidError, match="cannot be read"):
        centroid.check_passives(path, VIEWS)


def test_layout_without_passives_fails(build, tmp_path):
    path = draw_pair(build, tmp_path / "pair.gds")
    with pytest.raises(centroid.CentroidError, match="no MIM unit or resistor body"):
        centroid.check_passives(path, VIEWS)


def test_cell_without_groups_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="cell body has no matched"):
        centroid.check_passives(body(tmp_path), VIEWS)


# ---- Command ----------------------------------------------------------------

def test_command_prints_each_kind_and_fails_on_any(cells, tmp_path, capsys):
    good = cells("mim_ratio1")
    assert centroid.main(["--netlists", str(VIEWS), "--passives", str(good)]) == 0
    missing = tmp_path / "res_pair.gds"
    assert centroid.main(["--netlists", str(VIEWS), "--passives", str(good), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == lines[1] == f"{good}: passives centroid spread 0.0 nm"
    assert lines[2].startswith(f"{missing}: passives FAIL layout")
    assert len(lines) == 3


def test_command_refuses_passives_without_netlists(cells):
    with pytest.raises(SystemExit) as stop:
        centroid.main(["--passives", str(cells("mim_ratio1"))])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        centroid.main([])
    assert stop.value.code == 2
