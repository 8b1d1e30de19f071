# ----------------------------------------------------------------------------
# test_rows.py  Rows of several groups, unmatched rows and lvt devices
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as kdb
import pytest

from conftest import CASES, written
from layoutkit import netlist, tech
from layoutkit.cell import Cell
from layoutkit.checks import centroid
from layoutkit.primitives import mirror, pair, rows
from layoutkit.tech import LayoutError

ROW = CASES / "row_case.spice"
LVT = CASES / "lvt_mirror_case.spice"
PAIR = CASES / "pair_case.spice"
MIRROR = CASES / "mirror_case.spice"
ODD = CASES / "odd_mirror_case.spice"

FOUR = {"A": "MA", "B": "MB", "C": "MC", "E": "ME"}
FOUR_COUNTS = {"A": 2, "B": 2, "C": 2, "E": 2, "D": 2}
CASCODED = {"A": ("MR", "MCR"), "B": ("MO", "MCO"), "C": ("MT", "MCT")}
PLAIN = {"A": ("MR", None), "B": ("MO", None), "C": ("MT", None)}


def refuse(build, message, call, *args, **options):
    with pytest.raises(LayoutError, match=message):
        call(*args, **options)
    assert written(build) == []


def boxes(cell, layer):
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in cell.region(layer).each()]


# ---- Patterns ---------------------------------------------------------------

def test_pattern_of_four_groups():
    rows.check_pattern("DABCEECBAD", FOUR_COUNTS)
    rows.check_pattern("DBBBBECAACEBBBBD", {"A": 2, "B": 8, "C": 2, "E": 2, "D": 2})


@pytest.mark.parametrize("pattern, counts, message", [
    ("DABCEEBCAD", FOUR_COUNTS, "not common-centroid: A at 4.5, B at 4, C at 5, E at 4.5"),
    ("DABCEFCBAD", FOUR_COUNTS, "may hold only A, B, C, E and D"),
    ("DABCECBAD", FOUR_COUNTS, "has 1 units E, the netlist gives 2"),
    ("DAAD", {"a": 2, "D": 2}, "one capital letter other than D"),
    ("DD", {"D": 2}, "at least one group"),
])
def test_pattern_refusals(pattern, counts, message):
    with pytest.raises(LayoutError, match=message):
        rows.check_pattern(pattern, counts)


# ---- Pair of several groups -------------------------------------------------

def test_pair_of_four_groups(build):
    pins, bulk, units = pair.plan(ROW, "row_case", "DABCEECBAD", groups=FOUR)
    assert bulk == "VSS" and "".join(u.label for u in units) == "DABCEECBAD"
    assert [u.drain for u in units if u.label == "E"] == ["DE", "DE"]
    assert written(build) == []


def test_pair_refuses_groups_apart(build):
    refuse(build, "not common-centroid", pair.draw, ROW, "row_case", "DABCEEBCAD", groups=FOUR)


def test_pair_refuses_missing_instance(build):
    refuse(build, "no instance MX", pair.draw, ROW, "row_case", "DABBAD",
           groups={"A": "MA", "B": "MX"})


def test_pair_refuses_other_bulk(build, case):
    path = case("row_case.spice", ("XMB DB GA S VSS", "XMB DB GA S S"))
    refuse(build, "MA and MB must share one bulk net", pair.draw, path, "row_case",
           "DABCEECBAD", groups=FOUR)


def test_group_named_d_refused(build):
    refuse(build, "other than D", pair.draw, ROW, "row_case", "DAD", groups={"D": "MA"})
    refuse(build, "other than D", mirror.draw, LVT, "lvt_mirror_case", "DBCACBD",
           groups={**CASCODED, "D": ("MT", "MCT")})


def test_unmatched_sizes_refused_when_matched(build):
    refuse(build, "MA and MS differ in model or size", pair.draw, ROW, "row_case", "DABBAD",
           groups={"A": "MA", "B": "MS"})


def test_unmatched_sizes_accepted_when_not(build):
    _, _, units = pair.plan(ROW, "row_case", "DABBAD", groups={"A": "MA", "B": "MS"},
                            dummy="MSD", matched=False)
    assert {u.label: (u.w, u.l) for u in units} == {"D": (4.0, 2.0), "A": (1.0, 1.0),
                                                     "B": (4.0, 2.0)}


def test_unmatched_row_refuses_two_models(build):
    refuse(build, "MP and ML differ in model", pair.draw, ROW, "row_case", "DABD",
           groups={"A": "MP", "B": "ML"}, dummy="MLD", matched=False)


def test_unmatched_row_follows_the_largest_unit(build):
    layout = Cell("misc")
    [row] = pair.place(layout, ROW, "row_case", "DABBAD", x=1.0, y=2.0,
                       groups={"A": "MA", "B": "MS"}, dummy="MSD", matched=False)
    assert (row.left, row.bottom) == (1.0, 2.0)
    diffs = boxes(layout, "diff")
    low, high = min(b.bottom for b in diffs), max(b.top for b in diffs)
    assert high - low == pytest.approx(4.0)

    # every tap column spans the tallest diffusion, every track stays below it
    tap = layout.region("tap")
    for x1, x2 in row.taps:
        column = kdb.Region(kdb.DBox(x1, low, x2, high).to_itype(tech.DBU))
        assert (column - tap).is_empty()
    assert max(row.sd_tracks.values()) + rows.TRACK_WIDTH / 2 < low
    assert min(row.gate_tracks.values()) - rows.TRACK_WIDTH / 2 > high


# ---- lvt devices ------------------------------------------------------------

def test_lvt_length_refused_under_its_minimum(build, case):
    path = case("lvt_mirror_case.spice", ("XMCR IIN VBC XR VDD sky130_fd_pr__pfet_01v8_lvt L=1",
                                          "XMCR IIN VBC XR VDD sky130_fd_pr__pfet_01v8_lvt L=0.3"))
    refuse(build, "length = 0.3 um is under the kit's minimum of 0.35 um", mirror.draw, path,
           "lvt_mirror_case", "DBCACBD", groups=CASCODED)


def test_long_lvt_unit_keeps_near_a_tap(build):
    layout = Cell("long")
    [row] = pair.place(layout, ROW, "row_case", "DAD", groups={"A": "ML"}, dummy="MLD",
                       matched=False)
    # one marker over the row, and no diffusion 15 um or more from a tap
    assert layout.region("lvtn").count() == 1
    reach = round(15.0 / tech.DBU) - 1
    assert (layout.region("diff") - layout.region("tap").sized(reach)).is_empty()
    [well] = boxes(layout, "nwell")
    assert well.bottom <= layout.region("tap").bbox().to_dtype(tech.DBU).bottom - 0.18


# ---- Short units --------------------------------------------------------------

def poly_contacts(layout):
    return layout.region("licon") & layout.region("poly")


def test_short_pair_has_one_gate_pad_per_unit(build, case):
    path = case("pair_case.spice", ("L=0.5", "L=0.15"))
    layout = pair.draw(path, "pair_case", "DABBAD")
    [row] = pair.place(Cell("placed"), path, "pair_case", "DABBAD")
    assert all(unit.l == 0.15 and len(pads) == 1 for unit, _, _, pads in row.placed)

    # one strap joins the fingers of each unit, one contact lands on it
    assert layout.region("poly").count() == 6
    assert poly_contacts(layout).count() == 6
    assert (poly_contacts(layout) - layout.region("npc").sized(-100)).is_empty()
    diff_top = layout.region("diff").bbox().top
    assert min(p.bbox().bottom for p in poly_contacts(layout).each()) > diff_top
    assert set(row.gate_tracks) == {"GA", "GB", "VSS"}


def test_short_mirror_has_one_gate_pad_per_unit(build, case):
    path = case("mirror_case.spice", ("L=2", "L=0.15"), ("L=1.5", "L=0.15"))
    layout = Cell("short")
    placed = mirror.place(layout, path, "mirror_case", "DBABBABD")
    assert len(placed) == 2
    for row in placed:
        assert all(unit.l == 0.15 and len(pads) == 1 for unit, _, _, pads in row.placed)
        for unit, _, stripes, pads in row.placed:
            assert len(stripes) == unit.nf + 1
            assert pads[0].bottom > min(stripe.top for stripe in stripes)
    assert poly_contacts(layout).count() == 2 * 8
    assert placed[1].bottom == pytest.approx(placed[0].top + rows.ROW_GAP)


def test_length_under_the_kit_minimum_refused(build, case):
    path = case("mirror_case.spice", ("XMDC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.5",
                                      "XMDC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.14"))
    refuse(build, "MDC length = 0.14 um is under the kit's minimum of 0.15 um", mirror.draw,
           path, "mirror_case", "DBABBABD")


def test_lvt_accepted_at_its_minimum(build, case):
    path = case("lvt_mirror_case.spice", ("_lvt L=1", "_lvt L=0.35"))
    layout = Cell("lvt")
    _, upper = mirror.place(layout, path, "lvt_mirror_case", "DBCACBD", groups=CASCODED)
    assert {unit.l for unit in upper.units} == {0.35}
    assert all(len(pads) == unit.nf for unit, _, _, pads in upper.placed)
    assert layout.region("lvtn").count() == 1


def test_short_pmos_strap_reaches_its_fingers(build, case):
    # PMOS gate contacts sit higher than NMOS ones, above the finger ends
    path = case("lvt_mirror_case.spice", ("01v8 L=2", "01v8 L=0.15"))
    layout = Cell("pmos")
    [row] = mirror.place(layout, path, "lvt_mirror_case", "DBCACBD", groups=PLAIN,
                         dummies=("MD", None))
    assert all(unit.l == 0.15 and len(pads) == 1 for unit, _, _, pads in row.placed)
    assert layout.region("poly").count() == 7
    assert poly_contacts(layout).count() == 7


# ---- Mirror -----------------------------------------------------------------

def test_mirror_with_lvt_cascodes(build):
    pins, bulk, lower, upper = mirror.plan(LVT, "lvt_mirror_case", "DBCACBD", groups=CASCODED)
    assert {u.model for u in lower} == {"pfet_01v8"}
    assert {u.model for u in upper} == {"pfet_01v8_lvt"}
    assert [u.gate for u in lower if u.label != "D"] == ["VG", "VG", "IIN", "VG", "VG"]

    layout = mirror.draw(LVT, "lvt_mirror_case", "DBCACBD", groups=CASCODED)

    # one marker holds every cascode gate and no gate of the row below
    [marker] = boxes(layout, "lvtn")
    gates = layout.region("poly") & layout.region("diff")
    middle = gates.bbox().center().y
    cascodes = [g for g in gates.each() if g.bbox().center().y > middle]
    assert len(cascodes) == 7 * 2
    inside = kdb.Region(marker.to_itype(tech.DBU))
    assert all((kdb.Region(g) - inside).is_empty() for g in cascodes)
    assert (gates & inside).area() == sum(g.area() for g in cascodes)


def test_tap_columns_keep_an_asymmetric_centroid():
    pattern = list("DBCBCBCBACCBCCBBD")
    widths = [8.87] * len(pattern)
    assert not rows._even_shift(rows.tap_breaks(widths), pattern)
    breaks = rows.tap_breaks(widths, pattern)
    assert rows._even_shift(breaks, pattern)
    assert breaks == {len(pattern) - place for place in breaks}


def test_asymmetric_mirror_shares_one_centroid(build, tmp_path):
    groups = {"A": ("MR", "MCR"), "B": ("MP", "MPC"), "C": ("MN", "MNC")}
    layout = Cell("odd")
    placed = mirror.place(layout, ODD, "odd_mirror_case", "DBCBCBCBACCBCCBBD", groups=groups)
    assert all(len(row.taps) > 2 for row in placed)
    rows.connect(layout, placed, ["VBN", "CMC", "OUTP", "OUTN"])
    gds = layout.write(tmp_path / "odd.gds")
    assert centroid.check(gds) < 0.001


def test_mirror_refuses_unequal_cascode_count(build, case):
    path = case("lvt_mirror_case.spice", ("XMCT ITAP VBC XT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=2",
                                          "XMCT ITAP VBC XT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=1"))
    refuse(build, "cascode needs as many units", mirror.draw, path, "lvt_mirror_case",
           "DBCACBD", groups=CASCODED)


def test_mirror_refuses_missing_instance(build):
    groups = {**CASCODED, "C": ("MT", "MCX")}
    refuse(build, "no instance MCX", mirror.draw, LVT, "lvt_mirror_case", "DBCACBD",
           groups=groups)


def test_mirror_refuses_cascodes_of_other_type(build, case):
    path = case("lvt_mirror_case.spice", ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"))
    refuse(build, "one type", mirror.draw, path, "lvt_mirror_case", "DBCACBD", groups=CASCODED)


def test_mirror_refuses_some_cascodes(build):
    refuse(build, "every group of the mirror has a cascode or none", mirror.draw, LVT,
           "lvt_mirror_case", "DBCACBD", groups={**CASCODED, "B": ("MO", None)})


def test_mirror_refuses_names_and_groups(build):
    refuse(build, "not both", mirror.draw, LVT, "lvt_mirror_case", "DBCACBD",
           names={"ref": "MR"}, groups=CASCODED)


def test_single_row_mirror(build):
    _, _, lower, upper = mirror.plan(LVT, "lvt_mirror_case", "DBCACBD", groups=PLAIN,
                                     dummies=("MD", None))
    assert len(lower) == 7 and upper == []
    layout = Cell("plain")
    placed = mirror.place(layout, LVT, "lvt_mirror_case", "DBCACBD", x=0.5, y=1.0,
                          groups=PLAIN, dummies=("MD", None))
    assert len(placed) == 1 and (placed[0].left, placed[0].bottom) == (0.5, 1.0)


def test_mirror_place_stacks_the_cascodes(build):
    layout = Cell("stack")
    lower, upper = mirror.place(layout, LVT, "lvt_mirror_case", "DBCACBD", x=2.0, y=-3.0,
                                groups=CASCODED)
    assert (lower.left, lower.bottom) == (2.0, -3.0)
    assert upper.left == 2.0 and upper.bottom == pytest.approx(lower.top + rows.ROW_GAP)


# ---- Wells ------------------------------------------------------------------

def pmos_units(bulk):
    dummy = rows.Unit("D", "pfet_01v8", 1.0, 0.5, 2, bulk, bulk, bulk)
    return [dummy, rows.Unit("A", "pfet_01v8", 1.0, 0.5, 2, "G", "S", "X"), dummy]


def test_wells_of_two_nets_stay_apart(build):
    layout = Cell("wells")
    first = rows.place_row(layout, pmos_units("VDD"), "VDD")
    second = rows.place_row(layout, pmos_units("TAIL"), "TAIL", 0.0, first.top + rows.ROW_GAP)
    wells = boxes(layout, "nwell")
    assert len(wells) == 2
    assert second.well.bottom - first.well.top >= tech.NWELL_SPACE
    assert [net for _, net in layout.wells] == ["VDD", "TAIL"]


def test_wells_of_one_net_merge(build):
    layout = Cell("wells")
    first = rows.place_row(layout, pmos_units("VDD"), "VDD")
    rows.place_row(layout, pmos_units("VDD"), "VDD", tech.snap(first.right + 1.0))
    assert len(boxes(layout, "nwell")) == 1


def test_wells_of_two_nets_too_close_refused(build):
    layout = Cell("wells")
    first = rows.place_row(layout, pmos_units("VDD"), "VDD")
    with pytest.raises(LayoutError, match="would come within 1.27 um of the nwell on VDD"):
        rows.place_row(layout, pmos_units("TAIL"), "TAIL", tech.snap(first.right + 1.0))


# ---- Row records and straps ---------------------------------------------------

def test_moved_shifts_every_field():
    unit = rows.Unit("A", "nfet_01v8", 1.0, 0.5, 2, "G", "S", "X")
    row = rows.Row(units=[unit], bulk="VSS", model="nfet_01v8",
                   sd_tracks={"S": -1.0, "X": -1.5}, gate_tracks={"G": 2.0},
                   left=0.0, right=5.0, bottom=-1.66, top=2.16,
                   placed=[(unit, kdb.DBox(1, 0, 2, 1), [kdb.DBox(1, 0, 1.2, 1)],
                            [kdb.DBox(1.3, 1.2, 1.6, 1.5)])],
                   taps=[(0.0, 0.41), (4.59, 5.0)], shields=[2.5, 3.0], starts={2.5: 1.2},
                   well=kdb.DBox(-0.18, -0.18, 5.18, 1.18), ends={"S": 2.5, "X": 1.7, "G": 1.9})
    shifted = rows.moved(row, 1.0, -2.0)

    names = {f.name for f in dataclasses.fields(rows.Row)}
    assert names == {"units", "bulk", "model", "sd_tracks", "gate_tracks", "left", "right",
                     "bottom", "top", "placed", "taps", "shields", "starts", "well", "ends"}
    assert (shifted.units, shifted.bulk, shifted.model) == ([unit], "VSS", "nfet_01v8")
    assert shifted.sd_tracks == {"S": -3.0, "X": -3.5} and shifted.gate_tracks == {"G": 0.0}
    assert (shifted.left, shifted.right, shifted.bottom, shifted.top) == (1.0, 6.0, -3.66, 0.16)
    [(_, diff, stripes, pads)] = shifted.placed
    assert diff == kdb.DBox(2, -2, 3, -1) and stripes == [kdb.DBox(2, -2, 2.2, -1)]
    assert pads == [kdb.DBox(2.3, -0.8, 2.6, -0.5)]
    assert shifted.taps == [(1.0, 1.41), (5.59, 6.0)]
    assert shifted.shields == [0.5, 1.0] and shifted.starts == {0.5: 2.2}
    assert shifted.well == kdb.DBox(0.82, -2.18, 6.18, -0.82)
    assert shifted.ends == {"S": 3.5, "X": 2.7, "G": 2.9}
    # the original is left as it was
    assert row.left == 0.0 and row.sd_tracks["S"] == -1.0 and row.placed[0][1].left == 1
    with pytest.raises(LayoutError, match="off grid"):
        rows.moved(row, 0.001, 0.0)


def test_connect_strap_column_at_left(build):
    layout = Cell("strapped")
    placed = mirror.place(layout, LVT, "lvt_mirror_case", "DBCACBD", groups=CASCODED)
    columns = rows.connect(layout, placed, ["IIN", "VDD"], left=-3.0)
    assert sorted(columns.values(), reverse=True) == [
        tech.snap(-3.0 - i * rows.STRAP_PITCH) for i in range(len(columns))]
    [(layer, pin)] = layout.pins["VDD"]
    assert layer == "met3" and pin.center().x == pytest.approx(columns["VDD"])


def test_connect_rows_of_two_primitives(build):
    layout = Cell("block")
    first = pair.place(layout, PAIR, "pair_case", "DABBAD")
    second = pair.place(layout, PAIR, "pair_case", "DABBAD", y=first[0].top + 2.0)
    columns = rows.connect(layout, first + second, ["S", "VSS"])
    assert set(columns) == {"DA", "DB", "GA", "GB", "S", "VSS"}

    # beside each other the feeds to the right row would cross the left one
    layout = Cell("side")
    left = pair.place(layout, PAIR, "pair_case", "DABBAD")
    right = pair.place(layout, PAIR, "pair_case", "DABBAD", x=tech.snap(left[0].right + 5.0))
    with pytest.raises(LayoutError, match="would cross the row"):
        rows.connect(layout, left + right, ["S"])


def test_tracks_end_at_their_last_via(build):
    layout = Cell("trimmed")
    [row] = pair.place(layout, PAIR, "pair_case", "DABBAD")
    stripes = {net: [] for net in ("DA", "DB")}
    for unit, _, unit_stripes, _ in row.placed:
        for index, stripe in enumerate(unit_stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            if net in stripes:
                stripes[net].append(stripe.right)
    # DB is drained by the middle units only, DA also by the fourth
    assert row.ends["DB"] == pytest.approx(max(stripes["DB"]))
    assert row.ends["DA"] == pytest.approx(max(stripes["DA"]))
    assert row.ends["DB"] < row.ends["DA"] < row.right
    assert row.ends["VSS"] == pytest.approx(row.right)
    met2 = layout.region("met2")
    y = row.sd_tracks["DB"]
    probe = kdb.DBox(row.ends["DB"] + 0.3, y - 0.01, row.ends["DB"] + 0.31, y + 0.01)
    assert (met2 & kdb.Region(probe.to_itype(tech.DBU))).is_empty()


def test_strap_spans_only_its_own_tracks(build):
    layout = Cell("spans")
    first = pair.place(layout, PAIR, "pair_case", "DABBAD")
    second = pair.place(layout, PAIR, "pair_case", "DABBAD", y=first[0].top + 2.0)
    columns = rows.connect(layout, first + second, ["S", "VSS"])
    net = "GA"
    low = min(row.gate_tracks[net] for row in first + second) - rows.STRAP_END
    high = max(row.gate_tracks[net] for row in first + second) + rows.STRAP_END
    strap = kdb.DBox(columns[net] - 0.01, low - 1.0, columns[net] + 0.01, high + 1.0)
    found = (layout.region("met3") & kdb.Region(strap.to_itype(tech.DBU))).bbox().to_dtype(tech.DBU)
    assert found.bottom == pytest.approx(tech.snap(low))
    assert found.top == pytest.approx(tech.snap(high))


# ---- Shielded tracks ----------------------------------------------------------

@pytest.mark.parametrize("nets, shielded, slots", [
    (["A", "G", "B"], {"G"}, ["A", "B", None, "G", None]),
    (["G"], {"G"}, [None, "G", None]),
    (["G", "A", "H"], {"G", "H"}, ["A", None, "G", None, "H", None]),
    (["A", "B"], {"G"}, ["A", "B"]),
])
def test_shielded_nets_take_the_outer_tracks(nets, shielded, slots):
    assert rows.track_slots(nets, shielded) == slots


def lone_units():
    # single fingers at the shortest length, one gate net on a drain and a gate
    return [rows.Unit("A", "nfet_01v8", 0.42, 0.15, 1, "C", "S", "X"),
            rows.Unit("A", "nfet_01v8", 1.0, 0.15, 1, "X", "S", "Y"),
            rows.Unit("A", "nfet_01v8", 0.42, 0.15, 1, "C", "Y", "X")]


def test_shielded_track_runs_from_its_first_via(build):
    layout = Cell("shielded")
    row = rows.place_row(layout, lone_units(), "VSS", shielded={"X"})
    sd, gate = row.sd_tracks["X"], row.gate_tracks["X"]
    assert sd == min(row.sd_tracks.values()) and gate == max(row.gate_tracks.values())
    assert sorted(row.shields) == pytest.approx(sorted(
        [sd - rows.TRACK_PITCH, sd + rows.TRACK_PITCH, gate - rows.TRACK_PITCH,
         gate + rows.TRACK_PITCH]))

    # the drain track starts at the first unit's drain, the gate track at the
    # middle unit's pad, and both shield lines reach past them
    (_, _, first, _), (_, _, _, pads), _ = row.placed
    assert row.starts[sd] == pytest.approx(first[1].left)
    assert row.starts[gate] == pytest.approx(tech.snap(pads[0].center().x) - rows.VIA_HALF)
    met2 = layout.region("met2")
    for y in (sd, gate):
        start = row.starts[y]
        before = kdb.DBox(start - 0.1, y - 0.01, start - 0.05, y + 0.01)
        assert (met2 & kdb.Region(before.to_itype(tech.DBU))).is_empty()
        for shield in (y - rows.TRACK_PITCH, y + rows.TRACK_PITCH):
            line = kdb.DBox(start, shield - 0.01, row.right, shield + 0.01)
            assert (kdb.Region(line.to_itype(tech.DBU)) - met2).is_empty()


def test_single_finger_strap_encloses_its_contact(build):
    layout = Cell("single")
    rows.place_row(layout, lone_units(), "VSS")
    contacts = poly_contacts(layout)
    assert contacts.count() == 3
    assert (contacts.sized(50) - layout.region("poly")).is_empty()


def test_odd_fingers_only_for_a_lone_unit(build, case):
    path = case("row_case.spice", ("XMS DS GS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2",
                                   "XMS DS GS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1"))
    _, _, devices = netlist.read(path, "row_case")
    with pytest.raises(LayoutError, match="finger count 1 is odd"):
        rows.check_device(devices["MS"], "MS")
    assert rows.check_device(devices["MS"], "MS", matched=False) == ("nfet_01v8", 4.0)
