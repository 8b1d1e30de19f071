# ----------------------------------------------------------------------------
# test_primitives.py  Primitives refuse what they cannot draw
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES, written
from layoutkit.cell import Cell
from layoutkit.primitives import mirror, pair, rings
from layoutkit.tech import LayoutError

PAIR = CASES / "pair_case.spice"
MIRROR = CASES / "mirror_case.spice"


def refuse(build, message, call, *args, **options):
    with pytest.raises(LayoutError, match=message):
        call(*args, **options)
    assert written(build) == []


# ---- Pair -------------------------------------------------------------------

def test_pair_plan_accepts_the_case(build):
    pins, bulk, units = pair.plan(PAIR, "pair_case", "DABBAD")
    assert bulk == "VSS" and "".join(u.label for u in units) == "DABBAD"
    assert units[1].w == 2.0 and units[1].nf == 2 and units[1].gate == "GA"


@pytest.mark.parametrize("old, new, message", [
    ("L=0.5 W=4", "L=0.5 W=4.003", "off the 0.005 um grid"),
    ("L=0.5 W=4", "L=0.502 W=4", "off the 0.005 um grid"),
    ("W=4 nf=2 m=2\nXMB", "W=0.82 nf=2 m=2\nXMB", "finger width = 0.41 um is under"),
    ("L=0.5 W=4 nf=2 m=2\nXMB", "L=0.145 W=4 nf=2 m=2\nXMB", "length = 0.145 um is under"),
    ("L=0.5 W=4 nf=2 m=2\nXMB", "L=0.1 W=4 nf=2 m=2\nXMB",
     "length = 0.1 um is under the kit's minimum of 0.15 um"),
    ("W=4 nf=2 m=2\nXMB", "W=6 nf=3 m=2\nXMB", "finger count 3 is odd"),
    ("W=4 nf=2 m=2\nXMB", "W=4 nf=0 m=2\nXMB", "finger count 0"),
    ("XMD VSS VSS VSS VSS", "XMD VSS S VSS VSS", "dummy MD"),
    ("XMB DB GB S VSS sky130_fd_pr__nfet_01v8 L=0.5", "XMB DB GB S VSS sky130_fd_pr__nfet_01v8 L=0.6",
     "differ in model or size"),
])
def test_pair_refuses_sizes(build, case, old, new, message):
    path = case("pair_case.spice", (old, new))
    refuse(build, message, pair.draw, path, "pair_case", "DABBAD")


@pytest.mark.parametrize("old, new", [("L=0.5", "L=0.15"), ("L=0.5", "L=0.25"),
                                      ("W=4", "W=0.84")])
def test_pair_plan_accepts_the_limits(build, case, old, new):
    pair.plan(case("pair_case.spice", (old, new)), "pair_case", "DABBAD")
    assert written(build) == []


@pytest.mark.parametrize("pattern, message", [
    ("", "empty"),
    ("DAABBD", "not common-centroid"),
    ("DABBAXD", "only A, B and D"),
    ("ABBA", "dummy at each end"),
    ("DABAD", "units B, the netlist gives 2"),
])
def test_pair_refuses_patterns(build, pattern, message):
    refuse(build, message, pair.draw, PAIR, "pair_case", pattern)


def test_pair_refuses_other_kit(build):
    refuse(build, "kit 'nokit' is not supported", pair.draw, PAIR, "pair_case", "DABBAD",
           kit="nokit")


# ---- Mirror -----------------------------------------------------------------

def test_mirror_plan_accepts_the_case(build):
    pins, bulk, lower, upper = mirror.plan(MIRROR, "mirror_case", "DBABBABD")
    assert [u.drain for u in lower if u.label == "A"] == ["XR", "XR"]
    assert [u.drain for u in upper if u.label == "B"] == ["IOUT"] * 4


@pytest.mark.parametrize("pattern, message", [
    ("DAABBBBD", "not common-centroid"),
    ("", "empty"),
    ("DABBAD", "units B, the netlist gives 4"),
])
def test_mirror_refuses_patterns(build, pattern, message):
    refuse(build, message, mirror.draw, MIRROR, "mirror_case", pattern)


def test_mirror_refuses_other_kit(build):
    refuse(build, "nokit", mirror.draw, MIRROR, "mirror_case", "DBABBABD", kit="nokit")


def test_mirror_refuses_unequal_cascode(build, case):
    path = case("mirror_case.spice", ("XMCO IOUT VBC XO VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=2 m=4",
                                      "XMCO IOUT VBC XO VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=2 m=2"))
    refuse(build, "cascode needs as many units", mirror.draw, path, "mirror_case", "DBABBABD")


def test_mirror_refuses_off_grid(build, case):
    path = case("mirror_case.spice", ("L=2 W=2 nf=2 m=2\nXMO", "L=2.001 W=2 nf=2 m=2\nXMO"))
    refuse(build, "off the 0.005 um grid", mirror.draw, path, "mirror_case", "DBABBABD")


# ---- Rings ------------------------------------------------------------------

def test_ring_refuses_empty_cell(build):
    refuse(build, "empty", rings.substrate_ring, Cell("empty"), "ring", "VSS")


def test_ring_refuses_missing_net(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 1, 1)
    refuse(build, "name of its net", rings.substrate_ring, inner, "ring", "")


@pytest.mark.parametrize("clearance", [0.2, 0.5])
def test_ring_refuses_small_clearance(build, clearance):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 1, 1)
    refuse(build, "crowd the cell", rings.substrate_ring, inner, "ring", "VSS",
           clearance=clearance)


def test_ring_accepts_least_clearance(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 1, 1)
    ring = rings.substrate_ring(inner, "ring", "VSS", clearance=0.505)
    assert ring.extent().left == pytest.approx(-0.505 - rings.TAP_WIDTH - 0.125)


def test_deep_nwell_refuses_pmos_cell(build):
    inner = Cell("inner")
    inner.box("nwell", 0, 0, 2, 2)
    refuse(build, "not an NMOS cell", rings.deep_nwell, inner, "iso", "VDD", "VSS", "VSS")


def test_ring_refuses_other_kit(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 1, 1)
    refuse(build, "nokit", rings.substrate_ring, inner, "ring", "VSS", kit="nokit")
    refuse(build, "nokit", rings.deep_nwell, inner, "iso", "VDD", "VSS", "VSS", kit="nokit")


def test_ring_refuses_off_grid_clearance(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 1, 1)
    refuse(build, "off the 0.005 um grid", rings.substrate_ring, inner, "ring", "VSS",
           clearance=0.602)


# ---- Rings are closed and on their nets ---------------------------------------

def closed_around(region, box):
    """One polygon with one hole, and the hole holds the box."""
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    hole = hole_box(polygons[0])
    return hole.contains(box.p1) and hole.contains(box.p2)


def hole_box(polygon):
    return kdb.Polygon(list(polygon.each_point_hole(0))).bbox()


def pin_nets(cell, layer):
    return {net for net, shapes in cell.pins.items() if any(l == layer for l, _ in shapes)}


def test_substrate_ring_is_closed(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 3, 2)
    ring = rings.substrate_ring(inner, "ring", "VSUB")
    inner_box = inner.region("met1").bbox()
    for layer in ("tap", "li", "psdm"):
        assert closed_around(ring.region(layer), inner_box), layer
    assert "VSUB" in pin_nets(ring, "met1")
    assert ring.region("licon").count() > 20 and ring.region("mcon").count() > 20


def test_deep_nwell_is_closed_and_tied(build):
    inner = Cell("inner")
    inner.box("met1", 0, 0, 3, 2)
    isolated = rings.deep_nwell(inner, "iso", "VNW", "VPW", "VSUB")
    inner_box = inner.region("met1").bbox()
    assert closed_around(isolated.region("nwell"), inner_box)
    hole = hole_box(list(isolated.region("nwell").each())[0])
    dnwell = isolated.region("dnwell").bbox()
    assert dnwell.contains(hole.p1) and dnwell.contains(hole.p2)
    # inner p-tap ring and outer substrate ring are two closed tap rings
    taps = isolated.region("tap") & isolated.region("psdm")
    assert len(list(taps.each())) == 2 and all(p.holes() == 1 for p in taps.each())
    assert {"VNW", "VPW", "VSUB"} <= pin_nets(isolated, "met1")
    # the nets differ, so no strap joins the isolated p-well to the substrate
    assert isolated.region("met2").count() == 0
