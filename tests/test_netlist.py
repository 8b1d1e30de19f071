# ----------------------------------------------------------------------------
# test_netlist.py  Device sizes read from xschem netlists
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from layoutkit import netlist
from layoutkit.tech import LayoutError


def test_sizes_by_instance_name():
    name, pins, devices = netlist.read(CASES / "pair_case.spice", "pair_case")
    assert name.lower() == "pair_case"
    assert pins == ["DA", "DB", "GA", "GB", "S", "VSS"]
    device = netlist.instance(devices, "MA")
    assert (device.model, device.w, device.l, device.nf, device.m) == ("nfet_01v8", 4.0, 0.5, 2, 2)
    assert device.nets == {"D": "DA", "G": "GA", "S": "S", "B": "VSS"}


def test_missing_instance_fails():
    _, _, devices = netlist.read(CASES / "pair_case.spice", "pair_case")
    with pytest.raises(LayoutError, match="no instance MX"):
        netlist.instance(devices, "MX")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="not found"):
        netlist.read(tmp_path / "none.spice")


def test_missing_subcircuit_fails():
    with pytest.raises(LayoutError, match="no subcircuit"):
        netlist.read(CASES / "pair_case.spice", "other")


def test_garbled_line_fails(case):
    path = case("pair_case.spice", ("XMB DB GB S VSS", "XMB DB GB"))
    with pytest.raises(LayoutError):
        netlist.read(path, "pair_case")
