# ----------------------------------------------------------------------------
# test_tgate.py  Transmission-gate pairs and their on-resistance bench
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, written
from layoutkit import tech
from layoutkit.cell import Cell
from layoutkit.checks import centroid
from layoutkit.primitives import rows, tgate
from layoutkit.tech import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CASE = "tgate_case.spice"
PAIR = CASES / CASE


def refuse(build, message, call, *args, **options):
    with pytest.raises(LayoutError, match=message):
        call(*args, **options)
    assert written(build) == []


# ---- Plan -------------------------------------------------------------------

def test_plan_accepts_the_case(build):
    pins, (bulk_n, nmos), (bulk_p, pmos) = tgate.plan(PAIR, "tgate_case", "DABBAD")
    assert pins == ["INA", "OUTA", "INB", "OUTB", "CLK", "CLKB", "VDD", "VSS"]
    assert (bulk_n, bulk_p) == ("VSS", "VDD")
    assert "".join(u.label for u in nmos) == "".join(u.label for u in pmos) == "DABBAD"
    assert {u.gate for u in nmos if u.label != "D"} == {"CLK"}
    assert {u.gate for u in pmos if u.label != "D"} == {"CLKB"}
    assert nmos[1].w == 0.42 and pmos[1].w == 0.84 and pmos[1].nf == 2

    # MPA is drawn with its source and drain the other way round, and takes
    # those of MNA, so both rows meet the signal nets in one order
    assert [(u.source, u.drain) for u in pmos[1:5]] == [(u.source, u.drain) for u in nmos[1:5]]
    assert (pmos[1].source, pmos[1].drain) == ("INA", "OUTA")
    assert rows.source_drain_nets(pmos, "VDD")[1:] == rows.source_drain_nets(nmos, "VSS")[1:]
    assert written(build) == []


def test_plan_accepts_the_pfet_at_its_minimum(build, case):
    # the case's nfets already sit at 0.42 um fingers and 0.15 um length
    path = case(CASE, *[(f"{name} L=0.15 W=1.68", f"{name} L=0.15 W=0.84")
                        for name in ("OUTA VDD sky130_fd_pr__pfet_01v8",
                                     "INB VDD sky130_fd_pr__pfet_01v8",
                                     "VDD VDD sky130_fd_pr__pfet_01v8")])
    _, _, (_, pmos) = tgate.plan(path, "tgate_case", "DABBAD")
    assert {(u.w, u.l) for u in pmos} == {(0.42, 0.15)}
    assert written(build) == []


def test_plan_accepts_a_net_shared_by_both_gates(build, case):
    # the refresh capacitors of a CMFB meet one VCMO from both halves
    path = case(CASE, ("XMNB OUTB CLK INB", "XMNB OUTB CLK INA"),
                ("XMPB OUTB CLKB INB", "XMPB OUTB CLKB INA"))
    tgate.plan(path, "tgate_case", "DABBAD")


def test_plan_takes_dummies_by_the_pattern(build, case):
    # four units a side between two dummies
    names = ("INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
             "OUTA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68",
             "INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
             "INB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68")
    path = case(CASE, *[(f"{name} nf=2 m=2", f"{name} nf=2 m=4") for name in names])
    _, (_, nmos), (_, pmos) = tgate.plan(path, "tgate_case", "DABBAABBAD")
    assert len(nmos) == len(pmos) == 10


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
     "XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.843", "off the 0.005 um grid"),
    ("XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.15",
     "XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.152", "off the 0.005 um grid"),
    ("XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2",
     "XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.82 nf=2",
     "finger width = 0.41 um is under"),
    ("XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet_01v8 L=0.15",
     "XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet_01v8 L=0.145",
     "MPA length = 0.145 um is under the kit's minimum of 0.15 um"),
    ("XMNB OUTB CLK INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2",
     "XMNB OUTB CLK INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=3", "finger count 3 is odd"),
])
def test_refuses_sizes(build, case, old, new, message):
    refuse(build, message, tgate.draw, case(CASE, (old, new)), "tgate_case", "DABBAD")


@pytest.mark.parametrize("old, new, message", [
    # A and B unequal in width, length, fingers and units, in both orders
    ("XMNB OUTB CLK INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
     "XMNB OUTB CLK INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.88", "MNA and MNB differ"),
    ("XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
     "XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.88", "MNA and MNB differ"),
    ("XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.15",
     "XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.2", "MPA and MPB differ"),
    ("XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=2",
     "XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=4",
     "MPA and MPB differ"),
    ("XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=2",
     "XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=4",
     "MPA and MPB differ"),
    ("XMND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
     "XMND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68", "MNA and MND differ"),
])
def test_refuses_unequal_gates(build, case, old, new, message):
    refuse(build, message, tgate.draw, case(CASE, (old, new)), "tgate_case", "DABBAD")


@pytest.mark.parametrize("old, new, message", [
    ("XMPA INA CLKB OUTA", "XMPA INA CLKB OUTB", "MNA and MPA do not share their two signal nets"),
    ("XMPB OUTB CLKB INB", "XMPB OUTA CLKB INB", "MNB and MPB do not share their two signal nets"),
    ("XMNA OUTA CLK INA", "XMNA OUTA CLK OUTA", "MNA has source and drain on one net"),
    ("XMNB OUTB CLK INB", "XMNB OUTB CLKB INB", "nfet gates of the pair sit on CLK, CLKB"),
    ("XMPA INA CLKB OUTA", "XMPA INA CLK OUTA", "pfet gates of the pair sit on CLK, CLKB"),
    ("XMND VSS VSS VSS VSS", "XMND VSS CLK VSS VSS", "dummy MND"),
    ("XMPD VDD VDD VDD VDD", "XMPD VDD VDD OUTA VDD", "dummy MPD"),
    ("XMNB OUTB CLK INB VSS", "XMNB OUTB CLK INB VDD", "nfets of the pair must share one bulk"),
    ("XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet", "XMPA INA CLKB OUTA VDD sky130_fd_pr__nfet",
     "MPA is nfet_01v8, but its place in the gate needs a pfet"),
    ("XMNB OUTB CLK INB VSS sky130_fd_pr__nfet", "XMNB OUTB CLK INB VSS sky130_fd_pr__pfet",
     "MNB is pfet_01v8, but its place in the gate needs an nfet"),
    ("XMND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=2",
     "XMND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=0", "multiplier 0"),
    ("XMPB OUTB CLKB INB VDD", "XMPX OUTB CLKB INB VDD", "no instance MPB"),
])
def test_refuses_connections(build, case, old, new, message):
    refuse(build, message, tgate.draw, case(CASE, (old, new)), "tgate_case", "DABBAD")


def test_refuses_clocks_on_one_net(build, case):
    path = case(CASE, ("CLKB OUTA", "CLK OUTA"), ("OUTB CLKB INB", "OUTB CLK INB"))
    refuse(build, "nfet and pfet gates share the net CLK", tgate.draw, path, "tgate_case",
           "DABBAD")


@pytest.mark.parametrize("pattern, message", [
    ("", "empty"),
    ("DAABBD", "not common-centroid"),
    ("DABBAXD", "only A, B and D"),
    ("ABBA", "dummy at each end"),
    ("DABAD", "units B, the netlist gives 2"),
    ("DAABAABD", "units A, the netlist gives 2"),
])
def test_refuses_patterns(build, pattern, message):
    refuse(build, message, tgate.draw, PAIR, "tgate_case", pattern)


@pytest.mark.parametrize("groups, message", [
    ({"A": ("MNA", "MPA"), "B": ("MNB", "")}, "group B is empty"),
    ({"A": ("", "MPA"), "B": ("MNB", "MPB")}, "group A is empty"),
    ({"A": ("MNA", "MPA")}, "two groups, A and B, not 1"),
    ({"A": ("MNA", "MPA"), "B": ("MNB", "MPB"), "C": ("MND", "MPD")}, "not 3"),
    ({"A": ("MNA", "MPA"), "B": ("MNA", "MPB")}, "named twice"),
    ({"A": ("MNA", "MPA"), "D": ("MNB", "MPB")}, "other than D"),
])
def test_refuses_groups(build, groups, message):
    refuse(build, message, tgate.draw, PAIR, "tgate_case", "DABBAD", groups=groups)


def test_refuses_other_kit(build):
    refuse(build, "kit 'nokit' is not supported", tgate.draw, PAIR, "tgate_case", "DABBAD",
           kit="nokit")
    refuse(build, "kit 'nokit' is not supported", tgate.place, Cell("placed"), PAIR,
           "tgate_case", "DABBAD", kit="nokit")


def test_refuses_missing_netlist(build, tmp_path):
    refuse(build, "not found", tgate.draw, tmp_path / "none.spice", "tgate_case", "DABBAD")


# ---- Drawing ----------------------------------------------------------------

def test_draw_stacks_the_pfet_row_over_the_nfet_row(build, tmp_path):
    layout = tgate.draw(PAIR, "tgate_case", "DABBAD")
    nmos, pmos = tgate.place(Cell("placed"), PAIR, "tgate_case", "DABBAD")
    assert pmos.bottom == pytest.approx(nmos.top + rows.ROW_GAP)
    assert set(nmos.gate_tracks) == {"VSS", "CLK"} and set(pmos.gate_tracks) == {"VDD", "CLKB"}
    assert set(layout.pins) == {"INA", "OUTA", "INB", "OUTB", "CLK", "CLKB", "VDD", "VSS"}

    # one n-well over the pfet row, with its n-tap columns inside
    [well] = [p.bbox().to_dtype(tech.DBU) for p in layout.region("nwell").each()]
    assert well.bottom > nmos.top
    ntap = layout.region("tap") & layout.region("nsdm")
    ptap = layout.region("tap") & layout.region("psdm")
    assert ntap.count() == 2 and ptap.count() == 2
    assert ntap.bbox().to_dtype(tech.DBU).bottom > well.bottom
    assert ptap.bbox().to_dtype(tech.DBU).top < nmos.top

    # the two gates of each row share one centroid
    path = layout.write(tmp_path / "tgate_case.gds")
    assert centroid.check(path) < 0.001


# ---- On-resistance bench ----------------------------------------------------

CELLS = ("tg_ref", "tg_top", "tg_cmfb")
FIGURES = [f"ron_{kind}_{cell}_{unit}" for cell in CELLS
           for kind, unit in (("max", "kohm"), ("mismatch", "pct"))]


@pytest.fixture(scope="module")
def deck():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["make", "-s", "build/benches/tg_ron.spice"], cwd=ROOT, check=True,
                   capture_output=True)
    text = (ROOT / "build" / "benches" / "tg_ron.spice").read_text()
    cells = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert sorted(cells) == sorted(CELLS), cells

    # signoff drops the deck's own cells and supplies vdd
    return re.sub(r"(?ms)^\.subckt .*?^\.ends\n", "", text)


def stand_in(name, gate_a, gate_b):
    """A cell whose gates are resistors given in ohms as functions of V, the input."""
    lines = [f".subckt {name} INA OUTA INB OUTB CLK CLKB VDD VSS"]
    for label, gate in (("A", gate_a), ("B", gate_b)):
        if gate is not None:
            lines.append(f"B{label} IN{label} OUT{label} I = (v(IN{label}) - v(OUT{label}))"
                         f"/({gate.replace('V', f'v(IN{label})')})")
    return "\n".join(lines + [".ends"])


def run(deck, tmp_path, **gates):
    cells = [stand_in(name, *gates.get(name, ("10k", "10k"))) for name in CELLS if
             gates.get(name, ()) is not None]
    text = deck.replace("\n.end\n", "\n.param vdd = 1.8\n" + "\n".join(cells) + "\n.end\n")
    path = tmp_path / "tg_ron.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"(?m)^(ron_\w+) = (\S+)$", done.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return done, figures


@pytest.mark.parametrize("gate_a, gate_b, mismatch", [
    ("10k", "12k", -200 * 2 / 22),
    ("12k", "10k", 200 * 2 / 22),
])
def test_bench_takes_the_larger_gate(deck, tmp_path, gate_a, gate_b, mismatch):
    done, figures = run(deck, tmp_path, tg_ref=(gate_a, gate_b), tg_top=(gate_a, gate_b),
                        tg_cmfb=(gate_a, gate_b))
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(figures) == sorted(FIGURES)
    for cell in CELLS:
        assert figures[f"ron_max_{cell}_kohm"] == pytest.approx(12, rel=1e-6)
        assert figures[f"ron_mismatch_{cell}_pct"] == pytest.approx(mismatch, rel=1e-6)


PEAK = "10k + 5k*exp(-((V - {centre})/0.02)^2)"


@pytest.mark.parametrize("first", ["A", "B"])
def test_bench_takes_the_peak_inside_the_range(deck, tmp_path, first):
    # a 15k peak in the middle of each range, on one gate, against a flat 12k
    gates = {}
    for cell, centre in (("tg_ref", 0.9), ("tg_top", 0.5), ("tg_cmfb", 1.0)):
        peak = PEAK.format(centre=centre)
        gates[cell] = (peak, "12k") if first == "A" else ("12k", peak)
    done, figures = run(deck, tmp_path, **gates)
    assert done.returncode == 0, done.stdout + done.stderr
    for cell in CELLS:
        assert figures[f"ron_max_{cell}_kohm"] == pytest.approx(15, rel=1e-3)


def test_bench_sweeps_each_range(deck, tmp_path):
    # a peak just outside a range is not seen, one just inside is
    gates = {"tg_ref": (PEAK.format(centre=1.45), PEAK.format(centre=0.5)),
             "tg_top": (PEAK.format(centre=0.3), PEAK.format(centre=0.54)),
             "tg_cmfb": (PEAK.format(centre=0.4), "10k")}
    done, figures = run(deck, tmp_path, **gates)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["ron_max_tg_ref_kohm"] == pytest.approx(15, rel=1e-3)
    assert figures["ron_max_tg_top_kohm"] == pytest.approx(15, rel=1e-3)
    assert figures["ron_max_tg_cmfb_kohm"] == pytest.approx(10 + 5 * math.exp(-6.25), rel=1e-6)


def test_bench_reads_mismatch_at_its_level(deck, tmp_path):
    # gate A rises with the signal, so the mismatch names the level it was read at
    rising = ("10k*(1 + V)", "10k")
    done, figures = run(deck, tmp_path, tg_ref=rising, tg_top=rising, tg_cmfb=rising)
    assert done.returncode == 0, done.stdout + done.stderr
    for cell, level in (("tg_ref", 0.45), ("tg_top", 0.45), ("tg_cmfb", 0.6)):
        expected = 200 * level / (2 + level)
        assert figures[f"ron_mismatch_{cell}_pct"] == pytest.approx(expected, rel=1e-4)


def test_bench_prints_nothing_for_an_open_gate(deck, tmp_path):
    done, figures = run(deck, tmp_path, tg_cmfb=("10k", None))
    assert "Error" in done.stdout + done.stderr
    assert "ron_max_tg_cmfb_kohm" not in figures
    assert "ron_mismatch_tg_cmfb_pct" not in figures
    assert figures["ron_max_tg_top_kohm"] == pytest.approx(10, rel=1e-6)


def test_bench_fails_without_a_cell(deck, tmp_path):
    done, figures = run(deck, tmp_path, tg_top=None)
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert figures == {}

