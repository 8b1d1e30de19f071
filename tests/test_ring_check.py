# ----------------------------------------------------------------------------
# test_ring_check.py  Guard rings and deep n-wells found on GDS
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES
from layoutkit import tech
from layoutkit.cell import Cell
from layoutkit.checks import rings as check
from layoutkit.library import CELLS
from layoutkit.primitives import pair, rings

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "ring_side_deleted.patch"
LISTS = check.load(CASES / "rings_case.toml")
TABLES = tomllib.loads((CASES / "rings_case.toml").read_text())

# the right block of two sits this far right of the left one
OFFSET = 25.0
SIDES = ["bottom", "top", "left", "right"]
RING_LAYERS = ["tap", "li", "met1", "licon", "mcon", "psdm", "nsdm"]


# ---- Layouts ----------------------------------------------------------------

def draw_pair(folder, right=False):
    """The test pair, its nets renamed for the right-hand block."""
    text = (CASES / "pair_case.spice").read_text()
    if right:
        for old, new in (("DA", "DC"), ("DB", "DD"), ("GA", "GC"), ("GB", "GD"),
                         (" S VSS", " T VSS"), (" S:B", " T:B")):
            assert old in text
            text = text.replace(old, new)
    path = folder / ("right_case.spice" if right else "left_case.spice")
    path.write_text(text)
    return pair.draw(path, "pair_case", "DABBAD")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Every test layout, drawn once from layoutkit code."""
    folder = tmp_path_factory.mktemp("rings")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LAYOUTKIT_BUILD", str(folder / "build"))
        left, right = draw_pair(folder), draw_pair(folder, right=True)
        drawn = {"guarded": rings.substrate_ring(left, "guarded", "VSS"),
                 "isolated": rings.deep_nwell(left, "isolated", "VDD", "VSS", "VSS")}
        both = Cell("both")
        both.merge(rings.substrate_ring(left, "left_ring", "VSS"))
        both.merge(rings.substrate_ring(right, "right_ring", "VSS"), OFFSET, 0.0)
        drawn["nested"] = rings.substrate_ring(both, "nested", "VSS")
        wrong = Cell("wrong_block")
        wrong.merge(left)
        wrong.merge(rings.substrate_ring(right, "right_ring", "VSS"), OFFSET, 0.0)
        drawn["wrong_block"] = wrong
        drawn["wrong_net"] = rings.substrate_ring(left, "guarded", "VSUB")
    return {"folder": folder, "cells": drawn, "pair": left}


def copy_of(layouts, name):
    """A fresh copy of a test layout, to cut."""
    path = layouts["folder"] / "whole" / f"{name}.gds"
    if not path.exists():
        layouts["cells"][name].write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def write(layout, tmp_path, name="cut"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def loops(layout, layer):
    """Outer and inner boxes of each closed loop on a layer, innermost first."""
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
    found = []
    for polygon in region.each():
        if polygon.holes():
            hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
            found.append((polygon.bbox(), hole))
    return sorted(found, key=lambda boxes: boxes[1].area())


def band(outer, hole, side, margin=200):
    """Box over one side of a loop, corners included, and the implant beside it."""
    if side == "bottom":
        return kdb.Box(outer.left - margin, outer.bottom - margin, outer.right + margin,
                       hole.bottom + margin)
    if side == "top":
        return kdb.Box(outer.left - margin, hole.top - margin, outer.right + margin,
                       outer.top + margin)
    if side == "left":
        return kdb.Box(outer.left - margin, outer.bottom - margin, hole.left + margin,
                       outer.top + margin)
    return kdb.Box(hole.right - margin, outer.bottom - margin, outer.right + margin,
                   outer.top + margin)


def cut(layout, box, layers=RING_LAYERS):
    """Every shape of the layers inside a box taken out of the flat top cell."""
    top = layout.top_cell()
    for name in layers:
        shapes = top.shapes(layout.layer(*tech.LAYERS[name]))
        kept = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(kept)


def run(path, netlist=None):
    return check.check(path, LISTS, netlist)


def missing(report):
    return {result.expected.name: result.why for result in report.results if result.ring is None}


# ---- Whole rings ------------------------------------------------------------

@pytest.mark.parametrize("name, count", [("guarded", 1), ("isolated", 3), ("nested", 3)])
def test_whole_rings_are_found(layouts, tmp_path, name, count):
    report = run(write(copy_of(layouts, name), tmp_path))
    assert report.missing == 0
    assert len(report.results) == count


def test_ring_box_by_hand(layouts, tmp_path):
    # the pair's own cell: a routing column at -1.2 um, taps and rows to
    # 14.545 um wide, 6.21 um high
    extent = layouts["pair"].extent()
    assert (extent.left, extent.bottom, extent.right, extent.top) == pytest.approx(
        (-1.2, 0.0, 14.545, 6.21), abs=1e-6)
    # ring outer edge = cell edge + 0.60 clearance + 0.41 tap
    grow = rings.RING_CLEARANCE + rings.TAP_WIDTH
    assert grow == pytest.approx(1.01)
    by_hand = (-1.2 - 1.01, 0.0 - 1.01, 14.545 + 1.01, 6.21 + 1.01)

    [result] = run(write(copy_of(layouts, "guarded"), tmp_path)).results
    box = result.ring.box.to_dtype(tech.DBU)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(by_hand, abs=1e-6)
    assert (box.width(), box.height()) == pytest.approx((17.765, 8.23), abs=1e-6)


# ---- One side deleted -------------------------------------------------------

@pytest.mark.parametrize("side", SIDES)
def test_ptap_side_deleted(layouts, tmp_path, side):
    layout = copy_of(layouts, "guarded")
    [(outer, hole)] = loops(layout, "tap")
    cut(layout, band(outer, hole, side))
    report = run(write(layout, tmp_path))
    assert report.missing == 1
    assert missing(report)["guard"].startswith("open")


# innermost first: the isolated p-well's ring, the n-tap ring, the substrate ring
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("index, name", [(0, "pwell"), (1, "well"), (2, "substrate")])
def test_deep_nwell_side_deleted(layouts, tmp_path, index, name, side):
    layout = copy_of(layouts, "isolated")
    outer, hole = loops(layout, "tap")[index]
    cut(layout, band(outer, hole, side))
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == [name]
    assert "open" in missing(report)[name]


@pytest.mark.parametrize("side", SIDES)
def test_nwell_side_deleted(layouts, tmp_path, side):
    layout = copy_of(layouts, "isolated")
    [(outer, hole)] = loops(layout, "nwell")
    cut(layout, band(outer, hole, side, margin=0), ["nwell"])
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == ["well"]
    assert "n-well" in missing(report)["well"]


def test_deep_nwell_deleted(layouts, tmp_path):
    layout = copy_of(layouts, "isolated")
    layout.top_cell().shapes(layout.layer(*tech.LAYERS["dnwell"])).clear()
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == ["well"]
    assert "no deep n-well" in missing(report)["well"]


@pytest.mark.parametrize("layer, words", [("li", "li is open"), ("met1", "metal1 is open"),
                                          ("licon", "licon cuts"), ("mcon", "mcon cuts")])
def test_one_layer_of_a_side_deleted(layouts, tmp_path, layer, words):
    layout = copy_of(layouts, "guarded")
    [(outer, hole)] = loops(layout, "tap")
    cut(layout, band(outer, hole, "left"), [layer])
    report = run(write(layout, tmp_path))
    assert report.missing == 1
    assert words in missing(report)["guard"]


# ---- Net, block and nesting -------------------------------------------------

def test_ring_on_wrong_net(layouts, tmp_path):
    report = run(write(copy_of(layouts, "wrong_net"), tmp_path))
    assert report.missing == 1
    assert "on net VSUB, not VSS" in missing(report)["guard"]


def test_ring_around_wrong_block(layouts, tmp_path):
    report = run(write(copy_of(layouts, "wrong_block"), tmp_path))
    assert report.missing == 1
    assert "no closed ring around left" in missing(report)["guard"]

    # the same ring, listed around the block it encloses, is found
    table = dict(TABLES["wrong_block"], ring=[dict(TABLES["wrong_block"]["ring"][0],
                                                   around=["right"])])
    lists = {"wrong_block": check.parse("wrong_block", table)}
    assert check.check(write(copy_of(layouts, "wrong_block"), tmp_path, "again"),
                       lists).missing == 0


def delete_loop(layout, outer, hole):
    for side in SIDES:
        cut(layout, band(outer, hole, side))


def test_inner_ring_deleted_inside_outer_ring(layouts, tmp_path):
    layout = copy_of(layouts, "nested")
    # innermost two are the blocks' own rings, left first at the same size
    left = min(loops(layout, "tap")[:2], key=lambda boxes: boxes[0].left)
    delete_loop(layout, *left)
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == ["left"]
    assert "also encloses block right" in missing(report)["left"]


def test_pwell_ring_deleted_inside_substrate_ring(layouts, tmp_path):
    layout = copy_of(layouts, "isolated")
    delete_loop(layout, *loops(layout, "tap")[0])
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == ["pwell"]
    assert "5.965 um from pair, over the 3.5 um limit" in missing(report)["pwell"]


def test_outer_ring_deleted_leaves_inner_to_its_own(layouts, tmp_path):
    layout = copy_of(layouts, "isolated")
    delete_loop(layout, *loops(layout, "tap")[2])
    report = run(write(layout, tmp_path))
    assert list(missing(report)) == ["substrate"]


# ---- Limits -----------------------------------------------------------------

def limited(within):
    table = TABLES["guarded"]
    return {"guarded": check.parse("guarded", dict(table, ring=[dict(table["ring"][0],
                                                                     within=within)]))}


def test_inner_edge_limit(layouts, tmp_path):
    path = write(copy_of(layouts, "guarded"), tmp_path)
    assert check.check(path, limited(2.63)).missing == 0
    report = check.check(path, limited(2.625))
    assert "2.630 um from pair, over the 2.625 um limit" in missing(report)["guard"]


def box(left, right):
    return kdb.Box(left, 0, right, 100)


def test_farthest_side_in_either_order():
    ring = check.Ring(kdb.Region(), kdb.Region(kdb.Box(0, 0, 1000, 100)), kdb.Box())
    assert check.gap_of(ring, kdb.Box(300, 0, 900, 100)) == 300
    assert check.gap_of(ring, kdb.Box(100, 0, 700, 100)) == 300


def test_dummy_joins_block_within_reach():
    listed = check.parse("cell", {"boundary": ["VSS"], "blocks": {"one": ["A"]},
                                  "ring": [dict(TABLES["guarded"]["ring"][0], around=["one"])]})
    reach = round(check.ATTACH / tech.DBU)
    for gap, joined in ((reach, "one"), (reach + 5, None)):
        found = [check.Device(box(0, 1000), frozenset({"A"})),
                 check.Device(box(1000 + gap, 2000 + gap), frozenset({"VSS"}))]
        check.assign(found, listed, tech.DBU)
        assert found[1].block == joined


def test_dummy_joins_nearer_block_in_either_order():
    listed = check.parse("cell", {"boundary": ["VSS"], "blocks": {"one": ["A"], "two": ["B"]},
                                  "ring": [dict(TABLES["guarded"]["ring"][0], around=["one"])]})
    for near, far in (("A", "B"), ("B", "A")):
        found = [check.Device(box(0, 1000), frozenset({near})),
                 check.Device(box(2500, 3500), frozenset({far})),
                 check.Device(box(1200, 1700), frozenset({"VSS"}))]
        check.assign(found, listed, tech.DBU)
        assert found[2].block == found[0].block


def test_inner_ring_kept_in_either_list_order(layouts, tmp_path):
    # both p-tap rings are within both limits, so only the order of the
    # limits keeps the tighter entry on the inner ring
    path = write(copy_of(layouts, "isolated"), tmp_path)
    table = TABLES["isolated"]
    loose = {"pwell": 6.0, "well": 5.0, "substrate": 6.5}
    entries = [dict(entry, within=loose[entry["name"]]) for entry in table["ring"]]
    for order in (entries, list(reversed(entries))):
        lists = {"isolated": check.parse("isolated", dict(table, ring=order))}
        found = {r.expected.name: r.gap for r in check.check(path, lists).results}
        assert found == pytest.approx({"pwell": 2.63, "well": 4.065, "substrate": 5.965})


# ---- Input that cannot be checked -------------------------------------------

def test_missing_layout(tmp_path, capsys):
    with pytest.raises(check.RingError, match="not found"):
        run(tmp_path / "absent.gds")
    assert check.main([str(tmp_path / "absent.gds"), "--list",
                       str(CASES / "rings_case.toml")]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_layout(layouts, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n" * 20)
    with pytest.raises(check.RingError, match="cannot be read"):
        run(garbled)
    whole = write(copy_of(layouts, "guarded"), tmp_path).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(check.RingError, match="cannot be read"):
        run(truncated)


def test_layout_without_list(layouts, tmp_path):
    with pytest.raises(check.RingError, match="lacks"):
        check.check(write(copy_of(layouts, "guarded"), tmp_path), {"isolated": LISTS["isolated"]})


def test_extracted_netlist_must_agree(layouts, tmp_path):
    path = write(copy_of(layouts, "guarded"), tmp_path)
    netlist = CASES / "guarded_extracted_case.spice"
    assert run(path, netlist=netlist).missing == 0

    short = tmp_path / "short.spice"
    short.write_text("".join(line + "\n" for line in netlist.read_text().splitlines()
                             if not line.startswith("X11 ")))
    with pytest.raises(check.RingError, match="has 12 transistors .* has 11"):
        run(path, netlist=short)
    other = tmp_path / "other.spice"
    other.write_text(netlist.read_text().replace(".subckt guarded", ".subckt other"))
    with pytest.raises(check.RingError, match="no subcircuit guarded"):
        run(path, netlist=other)
    with pytest.raises(check.RingError, match="not found"):
        run(path, netlist=tmp_path / "absent.spice")


@pytest.mark.parametrize("change, words", [
    ({"kind": "nwell"}, "has kind"),
    ({"within": 0}, "distance limit"),
    ({"net": ""}, "needs its net"),
    ({"around": ["nowhere"]}, "not listed"),
    ({"extra": 1}, "unknown keys"),
])
def test_list_refuses_bad_entry(change, words):
    table = TABLES["guarded"]
    with pytest.raises(check.RingError, match=words):
        check.parse("guarded", dict(table, ring=[dict(table["ring"][0], **change)]))


def test_list_refuses_boundary_net_in_a_block(tmp_path):
    table = dict(TABLES["guarded"], blocks={"pair": ["DA", "VSS"]})
    with pytest.raises(check.RingError, match="boundary net"):
        check.parse("guarded", table)
    garbled = tmp_path / "list.toml"
    garbled.write_text("[guarded\n")
    with pytest.raises(check.RingError, match="cannot be read"):
        check.load(garbled)


def test_joined_blocks_are_refused(layouts, tmp_path):
    # DA and GA are nets of the same devices
    table = dict(TABLES["nested"], blocks={"left": ["DA"], "right": ["GA"]})
    lists = {"nested": check.parse("nested", table)}
    with pytest.raises(check.RingError, match="joined"):
        check.check(write(copy_of(layouts, "nested"), tmp_path), lists)


# ---- Blocks of one kind of device --------------------------------------------

def typed(blocks, boundary=("VSS",)):
    return check.parse("cell", {"boundary": list(boundary), "blocks": blocks,
                                "ring": [dict(TABLES["guarded"]["ring"][0], around=["n"])]})


@pytest.mark.parametrize("blocks, words", [
    ({"n": {"nets": ["A"], "devices": "cmos"}}, "has devices"),
    ({"n": {"nets": ["A"], "devices": "nmos", "extra": 1}}, "unknown keys"),
    ({"n": {"devices": "nmos"}}, "list of names"),
    ({"n": {"nets": ["A"], "devices": "nmos"}, "p": ["B"]}, "either every block"),
    ({"n": {"nets": ["A"], "devices": "nmos"}, "p": {"nets": ["A"], "devices": "nmos"}},
     "is in blocks"),
])
def test_list_refuses_bad_block(blocks, words):
    with pytest.raises(check.RingError, match=words):
        typed(blocks)


def test_blocks_join_devices_of_their_kind_only():
    # the NMOS and the PMOS of a stage share net X, and each block names one kind
    listed = typed({"n": {"nets": ["A"], "devices": "nmos"},
                    "p": {"nets": ["B"], "devices": "pmos"}})
    for first, second in (("nmos", "pmos"), ("pmos", "nmos")):
        nets = {"nmos": {"A", "X"}, "pmos": {"B", "X"}}
        found = [check.Device(box(0, 1000), frozenset(nets[first]), kind=first),
                 check.Device(box(5000, 6000), frozenset(nets[second]), kind=second),
                 check.Device(box(10000, 11000), frozenset({"X"}), kind="nmos")]
        check.assign(found, listed, tech.DBU)
        assert [device.block for device in found] == [first[0], second[0], "n"]

    # without kinds, X joins them into one group that touches both blocks
    plain = typed({"n": ["A"], "p": ["B"]})
    found = [check.Device(box(0, 1000), frozenset({"A", "X"}), kind="nmos"),
             check.Device(box(5000, 6000), frozenset({"B", "X"}), kind="pmos")]
    with pytest.raises(check.RingError, match="joined"):
        check.assign(found, plain, tech.DBU)


def test_dummy_joins_block_of_its_kind():
    listed = typed({"n": {"nets": ["A"], "devices": "nmos"},
                    "p": {"nets": ["B"], "devices": "pmos"}})
    found = [check.Device(box(0, 1000), frozenset({"A"}), kind="nmos"),
             check.Device(box(1100, 2000), frozenset({"B"}), kind="pmos"),
             check.Device(box(2100, 3000), frozenset({"VSS"}), kind="nmos")]
    check.assign(found, listed, tech.DBU)
    # the PMOS is nearer, the NMOS is within reach
    assert found[2].block == "n"


def test_device_of_no_kind_is_refused():
    listed = typed({"n": {"nets": ["A"], "devices": "nmos"}})
    found = [check.Device(box(0, 1000), frozenset({"A"}), kind=None)]
    with pytest.raises(check.RingError, match="neither NMOS nor PMOS"):
        check.assign(found, listed, tech.DBU)


# ---- OTA --------------------------------------------------------------------

OTA_PATCH = ROOT / "tests" / "faults" / "ota_deep_nwell_removed.patch"
OTA_SCRIPT = ("import sys; from layoutkit.blocks import ota; "
              "ota.draw(sys.argv[1]).write(sys.argv[2])")


@pytest.fixture(scope="module")
def ota_netlist():
    subprocess.run(["make", "-s", "build/netlist/ota.spice"], cwd=ROOT, check=True,
                   capture_output=True)
    return ROOT / "build" / "netlist" / "ota.spice"


def draw_ota(folder, netlist, patch=None):
    """The OTA drawn by the library, or by a patched copy of it."""
    source = ROOT
    if patch:
        source = folder / "copy"
        shutil.copytree(ROOT / "layoutkit", source / "layoutkit")
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=source, check=True)
    gds = folder / "ota.gds"
    environment = {**os.environ, "PYTHONPATH": str(source),
                   "LAYOUTKIT_BUILD": str(ROOT / "build")}
    subprocess.run([sys.executable, "-c", OTA_SCRIPT, str(netlist), str(gds)], cwd=folder,
                   env=environment, check=True)
    return gds


def test_ota_rings_are_found(ota_netlist, tmp_path):
    report = check.check(draw_ota(tmp_path, ota_netlist))
    assert report.missing == 0
    gaps = {result.expected.name: result.gap for result in report.results}
    # the core's NMOS rows sit 2.63 um inside their p-well ring, as the pair's do
    assert gaps["core_pwell"] == pytest.approx(2.630, abs=0.001)
    assert gaps["core_pwell"] < gaps["core_well"] < gaps["core_substrate"] < gaps["core_guard"]


def test_ota_without_deep_nwell_is_caught(ota_netlist, tmp_path):
    report = check.check(draw_ota(tmp_path, ota_netlist, OTA_PATCH))
    assert report.missing == 2
    lost = missing(report)
    assert set(lost) == {"core_well", "bias_well"}
    assert all("no deep n-well" in why for why in lost.values())


# ---- The library's list -----------------------------------------------------

def test_library_list_names_every_ring_cell():
    lists = check.load()
    ringed = {name: family for name, (family, _) in CELLS.items() if family in ("ring", "dnw")}

    # blocks of the integrator with rings of their own
    ringed["bootstrap"] = "ring"
    ringed["cmfb"] = "ring"
    ringed["ota"] = "ota"
    assert set(lists) == set(ringed)
    for name, family in ringed.items():
        kinds = [ring.kind for ring in lists[name].rings]
        expected = {"ring": ["ptap"], "dnw": ["ptap", "dnw", "ptap"],
                    "ota": ["ptap", "dnw", "ptap", "ptap"] * 2}[family]
        assert kinds == expected


# ---- Planted fault ----------------------------------------------------------

def test_planted_side_deletion_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layoutkit", copy / "layoutkit")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    script = (
        "import sys; from layoutkit.primitives import pair, rings; "
        f"inner = pair.draw({str(CASES / 'pair_case.spice')!r}, 'pair_case', 'DABBAD'); "
        "[rings.substrate_ring(inner, name, 'VSS').write(sys.argv[1] + '/' + name + '.gds') "
        "for name in ('ring_mirror_n2', 'ring_pair_n1')]")
    environment = {**os.environ, "PYTHONPATH": str(copy),
                   "LAYOUTKIT_BUILD": str(tmp_path / "build")}
    subprocess.run([sys.executable, "-c", script, str(tmp_path)], cwd=tmp_path,
                   env=environment, check=True)

    lists = {name: check.parse(name, TABLES["guarded"])
             for name in ("ring_mirror_n2", "ring_pair_n1")}
    report = check.check(tmp_path / "ring_mirror_n2.gds", lists)
    assert report.missing == 1
    assert missing(report)["guard"].startswith("open")
    # only ring_mirror_n2 loses a side
    assert check.check(tmp_path / "ring_pair_n1.gds", lists).missing == 0
