# ----------------------------------------------------------------------------
# test_bootstrap_bench.py  Deck and figures of the bootstrap voltage bench
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import bootstrap_voltage as bench  # noqa: E402
from dac_bench import BenchError  # noqa: E402
from layoutkit.checks.voltages import Report  # noqa: E402

DECK = """** testbench title
.param vmax = 1.98
xhigh_p in b0 b1 b2 b3 ph1d vdd 0 bootstrap
.control
  write bootstrap_voltage.raw
.endc
.subckt bootstrap IN B0 B1 B2 B3 PH1D VDD VSS
XM1 B0 IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.end
"""


def write(tmp_path, text):
    path = tmp_path / "deck.spice"
    path.write_text(text)
    return path


# ---- Deck -------------------------------------------------------------------

def test_deck_takes_the_cell_from_the_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cell.spice"
    text = bench.deck(header, netlist, write(tmp_path, DECK))
    lines = text.splitlines()
    assert lines[0] == "** testbench title"
    assert lines[1:3] == [f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"']
    assert ".subckt" not in text.lower() and "XM1" not in text
    assert "xhigh_p in b0" in text and text.rstrip().endswith(".end")


@pytest.mark.parametrize("change", [
    (".subckt bootstrap", ".subckt other"),
    (".end\n", ".end\n.subckt bootstrap A\n.ends\n"),
    ("write bootstrap_voltage.raw", "write other.raw"),
])
def test_deck_refuses_a_wrong_testbench(tmp_path, change):
    with pytest.raises(BenchError):
        bench.deck(tmp_path / "h", tmp_path / "n", write(tmp_path, DECK.replace(*change)))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="make benches"):
        bench.deck(tmp_path / "h", tmp_path / "n", tmp_path / "none.spice")


# ---- Figures ----------------------------------------------------------------

def report(vgs, over):
    return Report("bootstrap", worst={"worst_vgs_v": vgs, "worst_forward_v": -vgs},
                  over_limit=over)


def switch(vgd):
    return {"vgs": 1.6, "vgd": vgd, "vds": 0.4}


@pytest.mark.parametrize("first, second", [(1.7, 2.1), (2.1, 1.7)])
def test_worst_over_the_cases_in_either_order(first, second):
    reports = {"xhigh_p": report(first, 0), "xlow_n": report(second, 1)}
    worst = {"xhigh_p": switch(first - 0.2), "xlow_n": switch(second - 0.2)}
    text = bench.lines(reports, {"gate_high_p_v": 3.0}, worst, 5)
    assert "worst_vgs_v = 2.100000" in text
    assert "worst_forward_v = -1.700000" in text
    assert "high_p_worst_vgs_v = %.6f" % first in text
    assert "over_limit = 1" in text and "gate_high_p_v = 3.000000" in text
    assert "switch_vgd_v = 1.900000" in text and "switch_vgs_v = 1.600000" in text
    assert "high_p_switch_vgd_v = %.6f" % (first - 0.2) in text
    assert "switch_devices = 5" in text


# ---- Input switches ---------------------------------------------------------

def test_input_switches_found_by_their_nets(case):
    extracted = case("switch_select_case.spice", ("scase", "bootstrap"))
    schematic = case("bootstrap_case.spice", ("bootstrap_case", "bootstrap"),
                     ("XMS2 B2 GATE IN", "XMS2 B2 PH1D IN"),
                     ("XMS3 B3 GATE IN", "XMS3 B3 PH1D IN"),
                     ("XMNT BOTTOM GATE IN", "XMNT BOTTOM PH1D IN"))
    assert bench.switches(extracted, schematic) == ["X0", "X1"]


def test_fewer_input_switches_than_the_schematic_fail(case):
    extracted = case("switch_select_case.spice", ("scase", "bootstrap"))
    schematic = case("bootstrap_case.spice", ("bootstrap_case", "bootstrap"))
    with pytest.raises(BenchError, match="found 2 input switches, the schematic has 5"):
        bench.switches(extracted, schematic)


def test_missing_schematic_fails(case, tmp_path):
    extracted = case("switch_select_case.spice", ("scase", "bootstrap"))
    with pytest.raises(BenchError, match="not found"):
        bench.switches(extracted, tmp_path / "none.spice")
