# ----------------------------------------------------------------------------
# test_resistor.py  Resistor rows and string cells: refusals and tracks
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import CASES, written
from layoutkit import library
from layoutkit.cell import Cell
from layoutkit.primitives import resistor, rows
from layoutkit.tech import LayoutError

CASE = CASES / "resistor_case.spice"
VIEWS = Path(__file__).parent.parent / "xschem" / "netlist"
GROUPS = {"A": ["RA0", "RA1"], "B": ["RB0", "RB1", "RB2"]}
DUMMIES = ["RD0", "RD1"]
PATTERN = "DABBBAD"


def refuse(build, message, *args, **options):
    with pytest.raises(LayoutError, match=message):
        resistor.draw(*args, **options)
    assert written(build) == []


# ---- Plan -------------------------------------------------------------------

def test_plan_accepts_the_case(build):
    ports, body, segments = resistor.plan(CASE, "resistor_case", PATTERN, GROUPS, DUMMIES)
    assert body == "VSS"
    assert [s.name for s in segments] == ["RD0", "RA0", "RB0", "RB1", "RB2", "RA1", "RD1"]
    assert ports == ["TOP", "MID", "RB_1", "OUT", "VSS"]
    assert written(build) == []


def test_plan_snakes_each_string(build):
    _, _, segments = resistor.plan(CASE, "resistor_case", PATTERN, GROUPS, DUMMIES)
    ends = {s.name: (s.bottom, s.top) for s in segments}
    assert ends["RA0"] == ("TOP", "RA_1") and ends["RA1"] == ("MID", "RA_1")
    assert ends["RB0"] == ("MID", "RB_1") and ends["RB1"] == ("RB_2", "RB_1")
    assert ends["RB2"] == ("RB_2", "OUT")
    assert ends["RD0"] == ends["RD1"] == ("VSS", "VSS")


def test_plan_follows_the_string_not_the_list(build):
    groups = {"A": ["RA0", "RA1"], "B": ["RB2", "RB0", "RB1"]}
    _, _, segments = resistor.plan(CASE, "resistor_case", PATTERN, groups, DUMMIES)
    assert [s.name for s in segments if s.label == "B"] == ["RB2", "RB1", "RB0"]


def test_plan_takes_one_dummy_name(build, case):
    path = case("resistor_case.spice", ("XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1\n", ""),
                ("XRD0 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1",
                 "XRD0 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=2"))
    _, _, segments = resistor.plan(path, "resistor_case", PATTERN, GROUPS, "RD0")
    assert [s.name for s in segments if s.label == "D"] == ["RD0", "RD0"]


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("XRA1 MID RA_1 VSS sky130_fd_pr__res_high_po W=0.69 L=4",
     "XRA1 MID RA_1 VSS sky130_fd_pr__res_high_po W=0.69 L=4.5", "RA0 and RA1 of resistor A differ"),
    ("XRB1 RB_2 RB_1 VSS sky130_fd_pr__res_high_po W=0.69",
     "XRB1 RB_2 RB_1 VSS sky130_fd_pr__res_high_po W=1.41", "RB0 and RB1 of resistor B differ"),
    ("W=0.69 L=4 mult=1 m=1\nXRB1", "W=0.69 L=4.003 mult=1 m=1\nXRB1", "off the 0.005 um grid"),
    ("W=0.69 L=4 mult=1 m=1\nXRB1", "W=0.693 L=4 mult=1 m=1\nXRB1", "off the 0.005 um grid"),
    ("W=0.69 L=4 mult=1 m=1\nXRB1", "W=0.7 L=4 mult=1 m=1\nXRB1", "not one of the kit's widths"),
    ("W=0.69 L=4 mult=1 m=1\nXRB1", "W=0.69 L=0.45 mult=1 m=1\nXRB1", "under the kit's minimum"),
    ("XRD0 VSS VSS VSS", "XRD0 OUT VSS VSS", "dummy RD0 must have every terminal"),
    ("XRD1 VSS VSS VSS", "XRD1 VSS VSS VDD", "dummy RD1 must have every terminal"),
    ("XRB2 OUT RB_2 VSS", "XRB2 OUT RB_2 VDD", "RB2 must have the body net VSS"),
    ("XRB2 OUT RB_2 VSS", "XRB2 OUT RB_1 VSS", "resistor B are not one series string"),
    ("XRA0 RA_1 TOP VSS", "XRA0 TOP TOP VSS", "RA0 of resistor A is shorted"),
    ("W=0.69 L=4 mult=1 m=1\nXRA1", "W=0.69 L=4 mult=1 m=2\nXRA1", "multiplier 2 must be 1"),
    ("W=0.69 L=4 mult=1 m=1\nXRD1", "W=0.69 L=4 mult=1 m=1\nXRD9", "no instance RD1"),
    ("XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4",
     "XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4.5", "RA0 and RD1 differ in W or L"),
])
def test_refuses_the_netlist(build, case, old, new, message):
    path = case("resistor_case.spice", (old, new))
    refuse(build, message, path, "resistor_case", PATTERN, GROUPS, DUMMIES)


@pytest.mark.parametrize("pattern, message", [
    ("", "empty"),
    ("ABBBADD", "dummy at each end"),
    ("DABBBA", "dummy at each end"),
    ("DABBAD", "2 segments B, the netlist gives 3"),
    ("DABBBAAD", "3 segments A, the netlist gives 2"),
    ("DDABBBAD", "3 segments D, the netlist gives 2"),
    ("DABXBAD", "holds X"),
    ("DAABBBD", "not common-centroid: A at 1.5, B at 4"),
    ("DBABBAD", "not common-centroid: B at 2.66667, A at 3.5"),
    ("DABBABD", "not common-centroid: A at 2.5, B at 3.33333"),
])
def test_refuses_the_pattern(build, pattern, message):
    refuse(build, message, CASE, "resistor_case", pattern, GROUPS, DUMMIES)


@pytest.mark.parametrize("groups, message", [
    ({"A": ["RA0", "RA1"], "B": ["RB0", "RB1", "RB9"]}, "no instance RB9"),
    ({"A": ["RA0", "RA1"], "B": ["RB0", "RB1", "MT"]}, "MT is a nfet_01v8, not a res_high_po"),
    ({"A": ["RA0", "RA1"], "B": ["RB0", "RB1", "RA1"]}, "RA1 is given twice"),
    ({"A": ["RA0", "RA1"], "D": ["RB0", "RB1", "RB2"]}, "taken by the dummies"),
    ({"A": ["RA0", "RA1"], "BB": ["RB0", "RB1", "RB2"]}, "must be one letter"),
    ({}, "no resistor"),
])
def test_refuses_the_groups(build, groups, message):
    refuse(build, message, CASE, "resistor_case", PATTERN, groups, DUMMIES)


@pytest.mark.parametrize("length", ["2", "4.005"])
def test_refuses_strings_of_other_segments(build, case, length):
    replacements = [(f"XRB{index} {nets} VSS sky130_fd_pr__res_high_po W=0.69 L=4 ",
                     f"XRB{index} {nets} VSS sky130_fd_pr__res_high_po W=0.69 L={length} ")
                    for index, nets in enumerate(["RB_1 MID", "RB_2 RB_1", "OUT RB_2"])]
    path = case("resistor_case.spice", *replacements)
    refuse(build, "RA0 and RB0 differ in W or L", path, "resistor_case", PATTERN, GROUPS, DUMMIES)


def test_refuses_missing_dummy(build):
    refuse(build, "no instance RD7", CASE, "resistor_case", PATTERN, GROUPS, ["RD0", "RD7"])


def test_refuses_other_kit(build):
    refuse(build, "kit 'nokit' is not supported", CASE, "resistor_case", PATTERN, GROUPS,
           DUMMIES, kit="nokit")
    with pytest.raises(LayoutError, match="nokit"):
        resistor.place(Cell("row"), CASE, "resistor_case", PATTERN, GROUPS, DUMMIES, kit="nokit")
    assert written(build) == []


# ---- Tracks -----------------------------------------------------------------

def test_row_tracks(build):
    layout = Cell("row")
    [row] = resistor.place(layout, CASE, "resistor_case", PATTERN, GROUPS, DUMMIES, x=1.0, y=5.0)
    assert isinstance(row, rows.Row) and row.bulk == "VSS" and row.model == "res_high_po"
    assert list(row.sd_tracks) == ["VSS", "TOP", "MID", "RB_2"]
    assert list(row.gate_tracks) == ["VSS", "RA_1", "RB_1", "OUT"]

    # bottom tracks step down from the lowest pad, top tracks up from the highest
    lowest = min(item[2].bottom for item in row.placed)
    highest = max(item[3].top for item in row.placed)
    below = list(row.sd_tracks.values())
    above = list(row.gate_tracks.values())
    assert below[0] == pytest.approx(lowest - rows.TRACK_OFFSET)
    assert above[0] == pytest.approx(highest + rows.TRACK_OFFSET)
    assert all(a - b == pytest.approx(rows.TRACK_PITCH) for a, b in zip(below, below[1:]))
    assert all(b - a == pytest.approx(rows.TRACK_PITCH) for a, b in zip(above, above[1:]))
    assert row.bottom == pytest.approx(below[-1] - rows.TRACK_WIDTH / 2)
    assert row.top == pytest.approx(above[-1] + rows.TRACK_WIDTH / 2)

    # segments at one pitch on one centre line, lowest track edge at y, between the tap columns
    polys = [item[1] for item in row.placed]
    assert row.left == pytest.approx(1.0)
    assert row.bottom == pytest.approx(5.0)
    assert all(p.center().y == pytest.approx(polys[0].center().y) for p in polys)
    steps = {round(b.left - a.left, 6) for a, b in zip(polys, polys[1:])}
    assert steps == {round(0.69 + resistor.SEGMENT_GAP, 6)}
    assert polys[0].left - row.left == pytest.approx(resistor.TAP_WIDTH + resistor.TAP_GAP)
    assert row.right - polys[-1].right == pytest.approx(resistor.TAP_WIDTH + resistor.TAP_GAP)
    taps = layout.region("tap")
    assert taps.count() == 2 and taps.bbox().width() == round((row.right - row.left) * 1000)


# ---- String cells -----------------------------------------------------------

OPEN = (".subckt resistor_case TOP MID OUT VSS", ".subckt resistor_case TOP MID OUT VSS RA_1 RB_1 RB_2")


def test_taps_in_row_order(build):
    _, _, segments = resistor.plan(CASE, "resistor_case", PATTERN, GROUPS, DUMMIES)
    assert resistor.taps(segments) == ["RA_1", "RB_1", "RB_2"]


def test_draw_refuses_a_closed_tap(build, case):
    refuse(build, "taps RA_1, RB_1, RB_2 are no ports", CASE, "resistor_case", PATTERN, GROUPS,
           DUMMIES)
    path = case("resistor_case.spice", (OPEN[0], OPEN[1].removesuffix(" RB_2")))
    refuse(build, r"taps RB_2 are no ports", path, "resistor_case", PATTERN, GROUPS, DUMMIES)


def test_draw_pins_ports_in_a_ring(build, case):
    path = case("resistor_case.spice", OPEN)
    cell = resistor.draw(path, "resistor_case", PATTERN, GROUPS, DUMMIES, name="rows_case")
    assert cell.name == "rows_case"
    assert set(cell.pins) == {"TOP", "MID", "RA_1", "RB_1", "RB_2", "OUT", "VSS"}
    # VSS lands above and below, so it is strapped on metal3; the ring pins it on metal1
    assert {layer for layer, _ in cell.pins["VSS"]} == {"met1", "met3"}
    assert cell.region("tap").count() == 3


def test_wide_row_has_one_marker(build, case):
    path = case("resistor_case.spice", ("W=0.69", "W=1.41"))
    layout = Cell("row")
    [row] = resistor.place(layout, path, "resistor_case", PATTERN, GROUPS, DUMMIES)
    markers = layout.region("rpm")
    polys = [item[1] for item in row.placed]
    assert markers.count() == 1
    box = markers.bbox().to_dtype(0.001)
    assert box.left < polys[0].left and box.right > polys[-1].right


# ---- Library strings --------------------------------------------------------

@pytest.mark.parametrize("name", [name for name, (family, _) in library.CELLS.items()
                                  if family == "resistor"])
def test_library_strings_pin_every_tap(build, name):
    _, options = library.CELLS[name]
    ports, body, segments = resistor.plan(VIEWS / f"{name}.spice", name, options["pattern"],
                                          options["groups"], ["RD0", "RD1"])
    assert body == "VSS"
    assert set(resistor.taps(segments)) <= set(ports)
    assert {(s.w, s.l) for s in segments} == {(segments[0].w, segments[0].l)}
    assert written(build) == []


def test_reference_string_taps(build):
    _, options = library.CELLS["res_ref"]
    ports, _, segments = resistor.plan(VIEWS / "res_ref.spice", "res_ref", options["pattern"],
                                       options["groups"], ["RD0", "RD1"])
    upper = [s for s in segments if s.label == "A"]
    lower = [s for s in segments if s.label == "B"]
    [own] = [s for s in segments if s.label == "I"]
    assert len(upper) == len(lower) == 10
    assert {"VREFP", "VCMO"} <= {net for s in upper for net in (s.bottom, s.top)}
    assert {"VCMO", "VREFN"} <= {net for s in lower for net in (s.bottom, s.top)}
    assert {own.bottom, own.top} == {"VREFN", "VCMI"}
    assert len(resistor.taps(segments)) == 18
