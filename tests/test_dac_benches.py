# ----------------------------------------------------------------------------
# test_dac_benches.py  AC weight bench of the DAC array
# ----------------------------------------------------------------------------

import pytest

from conftest import command_bench, printed

CASE = "dac_cross_case.spice"


def bench(setting, **changes):
    return command_bench("benches/dac_weights.py", setting, **changes)


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_NETLIST", "missing.spice", "SIGNOFF_NETLIST names no file"),
    ("SIGNOFF_DIR", "missing", "SIGNOFF_DIR names no folder"),
])
def test_broken_environment_fails(setting, tmp_path, variable, value, message):
    done = bench(setting, **{variable: value and str(tmp_path / value)})
    assert done.returncode != 0
    assert message in done.stderr
    assert "weight_ac_ff" not in done.stdout


@pytest.mark.parametrize("old, new, message", [
    ("BN1 BN2 BN3 VSS\n", "BN1 BN3 VSS\n", "no port BN2"),
    ("XCP2 XP BP2 sky130_fd_pr__cap_mim_m3_1", "XCP2 XP BP2 sky130_fd_pr__cap_mim_m3_9", "ngspice failed"),
])
def test_broken_netlist_fails(setting, case, old, new, message):
    done = bench(setting, SIGNOFF_NETLIST=str(case(CASE, (old, new))))
    assert done.returncode != 0
    assert message in done.stderr


# ---- Weights ----------------------------------------------------------------

def test_cross_coupling_lowers_its_unit(setting):
    done = bench(setting)
    assert done.returncode == 0, done.stderr
    weights = printed(done.stdout, "weight_ac_ff")
    assert len(weights) == 4

    # one unit on each half, 8.15 um by 8.15 um at 2 fF/um2
    assert weights[0] == pytest.approx(2 * 2 * 8.15 ** 2, abs=1e-6)
    assert weights[1] == pytest.approx(weights[0] - 2, abs=1e-6)
    assert weights[2] == pytest.approx(weights[0], abs=1e-6)
    assert weights[3] == pytest.approx(weights[0], abs=1e-6)

    # the reader counts each MIM as the kit's typical model does
    assert printed(done.stdout, "weight_err_pct") == pytest.approx([0] * 4, abs=1e-4)


# ---- Summing-node coupling --------------------------------------------------

@pytest.mark.parametrize("first, second", [("3f", "2f"), ("2f", "3f")])
def test_coupling_takes_the_largest(setting, case, first, second):
    netlist = case(CASE, ("CX1 BP1 XN 2f\n", f"CX1 BP1 XN 2f\nCS1 BP0 SP {first}\n"
                                             f"CS2 SN BN3 {second}\n"))
    done = bench(setting, SIGNOFF_NETLIST=str(netlist))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "sum_coupling_af") == pytest.approx([3000], abs=1e-6)
    assert printed(done.stdout, "sum_coupling_ac_af") == pytest.approx([3000], abs=1e-3)
    assert printed(done.stdout, "coupling_err_af") == pytest.approx([0], abs=1e-3)


def test_coupling_through_a_floating_net_is_seen_by_ac_only(setting, case):
    # 4 fF from BP0 to a floating piece and 4 fF from it to SP give 2 fF
    netlist = case(CASE, ("CX1 BP1 XN 2f\n", "CX1 BP1 XN 2f\nCF1 BP0 a_1_2# 4f\n"
                                             "CF2 a_1_2# SP 4f\n"))
    done = bench(setting, SIGNOFF_NETLIST=str(netlist))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "sum_coupling_ac_af") == pytest.approx([2000], rel=1e-3)
    assert printed(done.stdout, "coupling_err_af") == pytest.approx([2000], rel=1e-3)
