# ----------------------------------------------------------------------------
# test_bootstrap_coupling.py  Coupling reader on hand-made extracted netlists
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import bootstrap_coupling as reader  # noqa: E402
from bootstrap_coupling import CouplingError  # noqa: E402

NETLIST = CASES / "coupling_case.spice"


def test_sums_match_a_hand_calculation():
    found = reader.couplings(NETLIST)

    # B0: 20 aF + 5 aF on two pieces of the gate, VSS: 1.5 fF + 0.5 fF, TOP 0.25 fF;
    # the gate's own pieces and TOP to VSS do not count
    assert found == pytest.approx({"b0": 25.0, "vss": 2000.0, "top": 250.0})
    text = reader.lines(found)
    assert "gate_b0_af = 25.000" in text and "gate_b1_af = 0.000" in text
    assert "gate_top_af = 250.000" in text and "gate_total_af = 2275.000" in text


@pytest.mark.parametrize("change, message", [
    ("Cw2 gate__a_1t0 VSS__label0 1.5f", "Cw2 gate__a_1t0 VSS__label0 1.5q"),
    ("Cw5 top__w_1 VSS 3f", "Cw5 top__w_1 VSS"),
    (".subckt bootstrap", ".subckt other"),
    (" PH1D VDD", " VDD"),
])
def test_garbled_netlist_fails(case, change, message):
    with pytest.raises(CouplingError):
        reader.couplings(case("coupling_case.spice", (change, message)))


def test_gate_without_capacitors_fails(case):
    netlist = case("coupling_case.spice", ("gate__", "g__"))
    with pytest.raises(CouplingError, match="no capacitor"):
        reader.couplings(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="not found"):
        reader.couplings(tmp_path / "none.spice")


def test_command_needs_its_netlist():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bootstrap_coupling.py")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1 and done.stdout.startswith("FAIL")
