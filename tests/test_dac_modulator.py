# ----------------------------------------------------------------------------
# test_dac_modulator.py  Modulator bench on the DAC array
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import command_bench, printed
from model import dac as dacs
from model import modulator, study

CASE = "dac_cross_case.spice"
CROSS = "CX1 BP1 XN 2f\n"
FIGURES = ("error_ratio", "worst_input_vref", "largest_step", "pair_spread")

# one unit, 8.15 um by 8.15 um at 2 fF/um2
UNIT_FF = 2 * 8.15 ** 2


def bench(setting, **changes):
    return command_bench("benches/dac_modulator.py", setting, **changes)


def chosen(dac):
    loop, settings = study.chosen()
    return modulator.evaluate(loop, dac, settings)["error_ratio"]


def spread(dac):
    pairs = dac.positive + dac.negative
    return (pairs.max() - pairs.min()) / pairs.mean()


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {name: printed(done.stdout, name) for name in FIGURES}
    assert all(len(values) == 1 for values in found.values()), done.stdout
    return {name: values[0] for name, values in found.items()}


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_NETLIST", "missing.spice", "SIGNOFF_NETLIST names no file"),
])
def test_broken_environment_fails(setting, tmp_path, variable, value, message):
    done = bench(setting, **{variable: value and str(tmp_path / value)})
    assert done.returncode != 0
    assert message in done.stderr
    assert "error_ratio" not in done.stdout


@pytest.mark.parametrize("old, new, message", [
    ("BN1 BN2 BN3 VSS\n", "BN1 BN3 VSS\n", "no port BN2"),
    ("XCP2 XP BP2 sky130_fd_pr__cap_mim_m3_1", "XCP2 XP BP2 sky130_fd_pr__cap_mim_m3_9", "ngspice failed"),
    ("XCP2 XP BP2", "XCP2 XN BP2", "a unit capacitor is not positive"),
])
def test_broken_netlist_fails(setting, case, old, new, message):
    done = bench(setting, SIGNOFF_NETLIST=str(case(CASE, (old, new))))
    assert done.returncode != 0
    assert message in done.stderr
    assert "error_ratio" not in done.stdout


# ---- Conversion error -------------------------------------------------------

def test_ideal_units_give_the_models_own_figure(setting, case):
    done = bench(setting, SIGNOFF_NETLIST=str(case(CASE, (CROSS, ""))))
    found = figures(done)
    assert found["error_ratio"] == pytest.approx(chosen(dacs.ideal()), abs=1e-6)
    assert found["error_ratio"] == pytest.approx(0.31, abs=1e-6)
    assert found["pair_spread"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("added, half, unit", [
    ("CX2 BP0 XP 2f\n", "positive", 0),
    ("CX2 BP3 XP 2f\n", "positive", 3),
    ("CX2 XN BN2 2f\n", "negative", 2),
])
def test_changed_units_give_the_model_on_that_dac(setting, case, added, half, unit):
    done = bench(setting, SIGNOFF_NETLIST=str(case(CASE, (CROSS, CROSS + added))))
    found = figures(done)

    # the case's CX1 takes 2 fF off positive unit 1, the added one puts 2 fF on
    dac = dacs.Dac(np.full(4, UNIT_FF), np.full(4, UNIT_FF), np.zeros(4), np.zeros(4))
    dac.positive[1] -= 2
    getattr(dac, half)[unit] += 2
    assert found["error_ratio"] == pytest.approx(chosen(dac), abs=1e-6)
    assert found["pair_spread"] == pytest.approx(spread(dac), rel=1e-8)
    assert found["pair_spread"] == pytest.approx(4 / (2 * UNIT_FF), rel=1e-8)


def test_coupling_enters_from_the_worst_previous_code(setting, case):
    coupled = CROSS + "CS1 BP0 SP 10a\nCS2 SN BN3 6a\n"
    done = bench(setting, SIGNOFF_NETLIST=str(case(CASE, (CROSS, coupled))))
    found = figures(done)

    dac = dacs.Dac(np.full(4, UNIT_FF), np.full(4, UNIT_FF), np.zeros(4), np.zeros(4))
    dac.positive[1] -= 2
    dac.coupling_positive[0] = 0.010
    dac.coupling_negative[3] = 0.006
    assert found["error_ratio"] == pytest.approx(chosen(dac), abs=1e-6)
    assert found["error_ratio"] > chosen(dacs.Dac(dac.positive, dac.negative, np.zeros(4), np.zeros(4)))
