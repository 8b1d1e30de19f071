# ----------------------------------------------------------------------------
# test_voltages.py  Device voltage check on hand-made waveforms
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from layoutkit.checks import voltages
from layoutkit.checks.voltages import VoltageError

NETLIST = CASES / "voltage_case.spice"

PAST = "1.981000000000000e+00"
UNDER = "1.979000000000000e+00"


def run(raw, netlist=NETLIST, **options):
    return voltages.check(raw, netlist, "vcase", "xdut", 1.98, **options)


def swap(first, second):
    return [(first, "@"), (second, first), ("@", second)]


# ---- Figures ----------------------------------------------------------------

def test_figures_match_a_hand_calculation():
    report = run(CASES / "voltage_case.raw")

    # XM1 in the first condition at 0 s: G1 = 1.8 V, D = A = 0.2 V
    assert report.devices["XM1"]["vgd"] == pytest.approx(1.8 - 0.2)

    # XM2 source junction in the second condition at 1 ns: VDD 1.98 V over B 0.4 V
    assert report.devices["XM2"]["junction_source"] == pytest.approx(1.98 - 0.4)

    # least reverse voltage: XM1 drain A at 0.1 V over VSS, second condition at 1 ns
    assert report.devices["XM1"]["junction_forward"] == pytest.approx(-0.1)
    assert report.figures() == pytest.approx({
        "worst_vgs_v": 1.6, "worst_vgd_v": 1.6, "worst_vds_v": 1.4,
        "worst_vgb_off_v": 0.0, "worst_junction_v": 1.6, "worst_forward_v": -0.1,
        "over_limit": 0})


def test_pair_just_past_the_limit_fails(case):
    report = run(CASES / "voltage_past_case.raw")
    assert report.over_limit == 1
    assert report.over[0][:2] == ("XM1", "vgs")

    report = run(case("voltage_past_case.raw", (PAST, UNDER)))
    assert report.over_limit == 0
    assert report.worst["worst_vgs_v"] == pytest.approx(1.979)


@pytest.mark.parametrize("order", ["as written", "points swapped", "devices swapped"])
def test_worst_found_in_either_order(case, order):
    first_gate = "1.700000000000000e+00"
    replacements = {
        "as written": [],
        "points swapped": swap(first_gate, "1.500000000000000e+00"),
        "devices swapped": swap(first_gate, "1.600000000000000e+00"),
    }[order]
    report = run(case("voltage_order_case.raw", *replacements))
    assert report.worst["worst_vgs_v"] == pytest.approx(1.7)
    holder = "XM2" if order == "devices swapped" else "XM1"
    assert report.devices[holder]["vgs"] == pytest.approx(1.7)


def test_gate_to_bulk_counts_only_while_off(case):
    report = run(CASES / "voltage_bulk_case.raw")
    assert report.devices["XM1"]["vgs"] == pytest.approx(1.9)
    assert report.devices["XM1"]["vgb_off"] == pytest.approx(0.0)
    assert report.over_limit == 0

    # gate at 2.0 V below source and drain at 2.2 V
    off = case("voltage_bulk_case.raw", ("3.100000000000000e+00", "2.000000000000000e+00"),
               ("1.200000000000000e+00", "2.200000000000000e+00"))
    report = run(off)
    assert report.devices["XM1"]["vgb_off"] == pytest.approx(2.0)

    # MID at 2.2 V also puts the drain of XM2 0.4 V past its n-well at VDD
    assert report.over == [("XM1", "vgb_off", pytest.approx(2.0), 1.98),
                           ("XM2", "junction_forward", pytest.approx(0.4), 0.0)]


def test_junction_past_its_own_limit():
    report = run(CASES / "voltage_case.raw", junction_limit=1.59)
    assert sorted(item[:2] for item in report.over) == [("XM2", "junction_drain")]


@pytest.mark.parametrize("drain, over", [("-1.000000000000000e-03", 1),
                                         ("1.000000000000000e-03", 0)])
def test_forward_junction_around_zero(case, drain, over):
    # A of the second condition at 1 ns, the drain of XM1 over VSS
    point = "\t1.000000000000000e-01\n\t4.000000000000000e-01"
    report = run(case("voltage_case.raw", (point, point.replace("1.000000000000000e-01", drain))))
    assert report.devices["XM1"]["junction_forward"] == pytest.approx(-float(drain))
    assert report.over_limit == over


def test_ports_from_the_testbench(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("* bench\nxdut a b g1 g2\n+ vdd 0 vcase\n")
    report = run(CASES / "voltage_case.raw", bench=bench)
    assert report.worst["worst_vgs_v"] == pytest.approx(1.6)


# ---- Selection by nets ------------------------------------------------------

SELECTION = CASES / "switch_select_case.spice"


def selected(netlist=SELECTION, gate="GATE", channel="IN"):
    _, devices = voltages.read_netlist(netlist, "scase", prefix="")
    return voltages.select(devices, gate, channel)


def test_selection_takes_the_pieces_of_each_net():
    # X0 and X1 only: X2 has no channel on IN, X3 and X4 no gate on GATE
    # (gateb is another net), X5 no channel on IN
    assert [device.name for device in selected()] == ["X0", "X1"]
    assert [device.name for device in selected(channel="inner")] == ["X5"]


def test_selection_inside_a_subcircuit(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(SELECTION.read_text() + ".subckt pair A VSS\n"
                       "XA A A A A VDD VSS scase\n.ends\n")
    _, devices = voltages.read_netlist(netlist, "pair", prefix="")
    names = [device.name for device in voltages.select(devices, "xa.gate", "a")]
    assert names == ["XA.X0", "XA.X1"]


def test_selection_counts_parallel_devices(case):
    netlist = case("switch_select_case.spice", ("B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                                "B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=3"))
    assert voltages.count(selected(netlist)) == 4


@pytest.mark.parametrize("multiplier", ["m=two", "m=1.5", "m=0"])
def test_garbled_multiplier_fails(case, multiplier):
    netlist = case("switch_select_case.spice", ("B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                                f"B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                                                f"{multiplier}"))
    with pytest.raises(VoltageError, match="multiplier"):
        selected(netlist)


def test_fewer_devices_than_the_schematic_fail():
    found = selected()
    voltages.require(found, 2, "input switches")
    with pytest.raises(VoltageError, match="found 2 input switches, the schematic has 3"):
        voltages.require(found, 3, "input switches")


def test_a_selection_the_schematic_lacks_fails():
    with pytest.raises(VoltageError, match="schematic holds no"):
        voltages.require([], 0, "input switches")


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_worst_of_the_selection_in_either_order(first, second):
    figures = {"vgs": first, "vgd": second, "vds": 0.2}
    report = voltages.Report("scase", devices={
        "X0": figures, "X1": {"vgs": second, "vgd": first, "vds": 0.3},
        "X2": {"vgs": 2.5, "vgd": 2.5, "vds": 2.5}})
    assert voltages.worst_of(report, ["X0", "X1"]) == {"vgs": 1.9, "vgd": 1.9, "vds": 0.3}


def test_worst_of_a_device_not_measured_fails():
    report = voltages.Report("scase", devices={"X0": {"vgs": 1.0, "vgd": 1.0, "vds": 1.0}})
    with pytest.raises(VoltageError, match="X9"):
        voltages.worst_of(report, ["X0", "X9"])
    with pytest.raises(VoltageError, match="no device"):
        voltages.worst_of(report, [])


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t9.000000000000000e-01", "\t9.0e-0x"),
    ("Flags: real", "Flags: complex"),
    ("\t7\tv(xdut.mid)\tvoltage\n", ""),
    ("Values:", "Valeurs:"),
])
def test_garbled_raw_fails(case, change):
    with pytest.raises(VoltageError):
        run(case("voltage_order_case.raw", change))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(VoltageError, match="not found"):
        run(tmp_path / "none.raw")


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text("\n".join((CASES / "voltage_case.raw").read_text().splitlines()[:-3]))
    with pytest.raises(VoltageError, match="numbers"):
        run(raw)


def test_terminal_not_in_the_raw_file_fails(case):
    netlist = case("voltage_case.spice", ("XM2 MID G2 B VDD", "XM2 MID G2 B VPP"))
    with pytest.raises(VoltageError, match="XM2 terminal B net xdut.vpp"):
        run(CASES / "voltage_case.raw", netlist)


@pytest.mark.parametrize("change", [
    ("XC1 A VSS", "D1 A VSS"),
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__pnp_05v5_W0p68L0p68"),
    ("XM1 A G1 MID VSS", "XM1 A G1 MID"),
    (".ends", ".include other.spice\n.ends"),
])
def test_unparsed_netlist_line_fails(case, change):
    with pytest.raises(VoltageError):
        run(CASES / "voltage_case.raw", case("voltage_case.spice", change))


def test_no_mos_device_fails(case):
    netlist = case("voltage_case.spice", ("XM1 ", "* XM1 "), ("XM2 ", "* XM2 "))
    with pytest.raises(VoltageError, match="no MOS device"):
        run(CASES / "voltage_case.raw", netlist)


# ---- Command ----------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "layoutkit.checks.voltages", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_each_worst_once():
    result = command(CASES / "voltage_case.raw", NETLIST, "--cell", "vcase")
    assert result.returncode == 0, result.stdout + result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ["worst_vgs_v", "worst_vgd_v", "worst_vds_v", "worst_vgb_off_v",
                 "worst_junction_v", "worst_forward_v", "over_limit"]:
        assert names.count(name) == 1
    assert "over_limit = 0" in result.stdout


def test_command_exit_codes(tmp_path):
    assert command(CASES / "voltage_past_case.raw", NETLIST).returncode == 1
    assert command(CASES / "voltage_past_case.raw", NETLIST, "--limit", "2.0").returncode == 0
    missing = command(tmp_path / "none.raw", NETLIST)
    assert missing.returncode == 2 and missing.stdout.startswith("FAIL")
