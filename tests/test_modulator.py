# ----------------------------------------------------------------------------
# test_modulator.py  Incremental modulator model against hand calculations
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from conftest import CASES
from model import dac as dacs
from model import modulator, selection, weights
from model.dac import Dac, DacError
from model.modulator import Loop, Settings, convert, evaluate, judge, main, worst

UNITS = CASES / "dac_units_case.toml"
NETLIST = CASES / "dac_weights_case.spice"
IDEAL = math.inf


# ---- Hand calculations ------------------------------------------------------

def test_bound_matches_hand_calculation():
    # 6 / (100 * 99 * 98) and 2 / (100 * 99)
    assert Loop().bound() == pytest.approx(6 / 970200, rel=1e-12)
    assert Loop().bound() == pytest.approx(6.1842919e-6, rel=1e-7)
    assert Loop(order=2).bound() == pytest.approx(2.0202020e-4, rel=1e-7)


def test_short_conversion_matches_hand_calculation():
    """Four cycles of u = 0.22 Vref with an ideal OTA.

    cycle  y          d     x1 after  x2 after  x3 after
    0       0.22      0      0.11      0         0
    1       0.55      0.5   -0.03      0.11      0
    2       0.295     0.5   -0.17      0.08      0.055
    3      -0.12875   0     -0.06     -0.09      0.095

    The CoI weights C(3 - n, 2) are 3, 1, 0, 0 over C(4, 3) = 4, so
    D = 0.5 / 4 = 0.125 and U - D = x3 / (k1 k2 k3 4) = 0.095. The residue
    step reads 0.095 / 0.25 / 1.2 = 0.317 as 0.5 and adds 0.5 * 1.2 / 4.
    """
    plain = convert(Loop(cycles=4, gain_db=IDEAL, residue=False), dacs.ideal(), [0.22])
    assert plain.output[0] == pytest.approx(0.125, abs=1e-12)
    residue = convert(Loop(cycles=4, gain_db=IDEAL), dacs.ideal(), [0.22])
    assert residue.output[0] == pytest.approx(0.275, abs=1e-12)
    assert residue.residue_input == pytest.approx(0.095 / 0.25 / 1.2, rel=1e-9)


def test_second_integrator_feedin_matches_hand_calculation():
    """The same four cycles with b = (0.5, 0.4, 0, 1), 0.4 u into x2.

    cycle  y          d     x1 after  x2 after  x3 after
    0       0.22      0      0.11      0.088     0
    1       0.682     0.5   -0.03      0.286     0.044
    2       0.592     0.5   -0.17      0.344     0.187
    3       0.36625   0.5   -0.31      0.262     0.359

    The input's weight is C(4, 3) + 0.4 / 0.5 C(4, 2) = 4 + 4.8 = 8.8, so
    D = 0.5 / 8.8, and u 8.8 = 0.5 + x3 / 0.25. The residue step reads
    0.359 / 0.25 / 1.2 = 1.197 as 1 and adds 1.2 / 8.8.
    """
    loop = Loop(cycles=4, gain_db=IDEAL, residue=False, feedin=(0.5, 0.4, 0.0, 1.0))
    assert loop.signal() == pytest.approx(8.8, rel=1e-12)
    plain = convert(loop, dacs.ideal(), [0.22])
    assert plain.output[0] == pytest.approx(0.5 / 8.8, abs=1e-12)
    assert plain.quantizer_input == pytest.approx(0.682, abs=1e-12)
    residue = convert(Loop(cycles=4, gain_db=IDEAL, feedin=(0.5, 0.4, 0.0, 1.0)), dacs.ideal(), [0.22])
    assert residue.output[0] == pytest.approx(1.7 / 8.8, abs=1e-12)
    assert residue.residue_input == pytest.approx(0.359 / 0.25 / 1.2, rel=1e-9)


@pytest.mark.parametrize("unit", [3, 0])
def test_one_unit_off_in_fixed_order(unit):
    """One pair weight off by delta at u = 0.75 Vref, codes 3 and 4 only.

    Code 4 puts every unit positive, a level of exactly 1 after the weights
    are scaled to their mean. Code 3's level is (w0 + w1 + w2 - w3) / 4, and
    the loop spends the weighted share (1 - u) / (1 - level) on it, so the
    error is that share times the level's own error, within the 0.3 of the
    bound that the residue step leaves.
    """
    delta, u = 1e-4, 0.75
    weight = np.ones(4)
    weight[unit] += delta
    model = Dac(weight, weight, np.zeros(4), np.zeros(4))
    loop = Loop(gain_db=IDEAL)
    run = convert(loop, model, [u])
    assert np.all(run.usage[:3, 0] == loop.total()), "a code below 3 was used"

    scaled = weight / weight.mean()
    level = (scaled[0] + scaled[1] + scaled[2] - scaled[3]) / 4
    expected = (1 - u) / (1 - level) * (level - 0.5)
    assert abs(expected) > 0.9 * loop.bound()
    assert abs((u - run.output[0]) - expected) <= 0.3 * loop.bound() * (1 + 1e-9)


def test_calibration_finds_unit_errors_without_noise():
    loop = Loop()
    model = dacs.draw(1e-3, 7)
    found = modulator.calibrate(loop, model, noise=0.0)
    # four conversions, each within 0.3 of the bound
    assert np.abs(found - (model.pair() - 1)).max() < 4 * 0.3 * loop.bound() * 1.01


# ---- Worst and least --------------------------------------------------------

@pytest.mark.parametrize("errors", [(1e-6, -3e-6), (-3e-6, 1e-6)])
def test_worst_input_in_either_order(errors):
    inputs = (0.1, 0.2) if errors[0] == 1e-6 else (0.2, 0.1)
    assert worst(np.array(inputs), np.array(errors)) == (3e-6, 0.2)


@pytest.mark.parametrize("values, chosen", [
    ([[3.0], [1.0], [2.0], [1.0]], [False, True, False, True]),
    ([[1.0], [3.0], [1.0], [2.0]], [True, False, True, False]),
    ([[0.0], [0.0], [0.0], [0.0]], [True, True, False, False]),
])
def test_lowest_counters_ties_to_lowest_index(values, chosen):
    assert selection.lowest(np.array([2.0]), np.array(values))[:, 0].tolist() == chosen


# ---- Limits -----------------------------------------------------------------

@pytest.mark.parametrize("ratio, failed", [(1.0 + 1e-9, True), (1.0 - 1e-9, False)])
def test_ratio_limit_judged(ratio, failed):
    assert bool(judge({"error_ratio": ratio, "largest_step": 0.7}, max_ratio=1.0)) is failed


@pytest.mark.parametrize("coupling, code", [("10.8", 1), ("10.5", 0)])
def test_ratio_limit_on_command_line(coupling, code, capsys):
    # 10.8 aF gives 1.008 of the bound, 10.5 aF gives 0.984
    arguments = ["--coupling-af", coupling, "--previous", "0", "--no-sine", "--max-ratio", "1.0"]
    assert main(arguments) == code
    assert "error_ratio = " in capsys.readouterr().out


def test_largest_step_limit(capsys):
    step = evaluate(Loop(), dacs.ideal())["largest_step"]
    assert 0.6 < step < 0.75
    assert main(["--no-sine", "--max-step", repr(step * (1 - 1e-6))]) == 1
    assert "largest_step" in capsys.readouterr().err
    assert main(["--no-sine", "--max-step", repr(step * (1 + 1e-6))]) == 0


@pytest.mark.parametrize("order, feedin", [(3, "0.5,0,1"), (3, "0.5,0,0,0,1"), (2, "0.5,0,0,1")])
def test_feedin_of_wrong_length_fails(order, feedin, capsys):
    with pytest.raises(modulator.ModelError, match="feed-in gains"):
        Loop(order=order, feedin=[float(b) for b in feedin.split(",")])
    assert main(["--order", str(order), "--feedin", feedin, "--no-sine"]) == 2
    assert f"needs {order + 1} feed-in gains" in capsys.readouterr().err


@pytest.mark.parametrize("feedin, message", [
    ("0.5,zero,0,1", "not a list of numbers"),
    ("0.5,,0,1", "not a list of numbers"),
    ("0.5;0;0;1", "not a list of numbers"),
    ("0.5,nan,0,1", "must be finite"),
])
def test_garbled_feedin_on_command_line_fails(feedin, message, capsys):
    try:
        code = main(["--feedin", feedin, "--no-sine"])
    except SystemExit as refusal:
        code = refusal.code
    assert code == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert "error_ratio" not in captured.out


def test_sparse_grid_refused(capsys):
    assert main(["--points", "2001", "--no-sine"]) == 2
    assert "20001" in capsys.readouterr().err


# ---- Weight files -----------------------------------------------------------

def test_weight_file_read():
    model = dacs.read(UNITS)
    assert model.positive.tolist() == [133.20, 133.25, 133.18, 133.22]
    assert model.coupling_negative.tolist() == [0.003, 0.004, 0.004, 0.005]
    assert model.pair().mean() == pytest.approx(1.0, rel=1e-12)


def test_netlist_read_by_half():
    model = dacs.read(NETLIST)
    unit = 2.00e-15 * 8.15 * 8.15 * 1e15
    assert model.positive[2] == pytest.approx(unit + 5.98 - 0.12, rel=1e-9)
    assert model.negative[0] == pytest.approx(unit + 6.00 - 0.05, rel=1e-9)
    assert model.coupling_positive.tolist() == pytest.approx([0, 0.31, 0, -0.12], abs=1e-12)
    assert model.coupling_negative.tolist() == pytest.approx([0, 0, 0.47, 0], abs=1e-12)
    pairs = weights.weights(weights.read(NETLIST))
    assert (model.positive + model.negative).tolist() == pytest.approx(pairs, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("133.25, 133.18,", "133.25 133.18,", "Unclosed array"),
    ("133.25, 133.18,", "133.18,", "3 values, not 4"),
    ("133.25, 133.18,", "nan, 133.18,", "not finite"),
    ("0.003, 0.004, 0.004", "0.003, inf, 0.004", "not finite"),
    ("133.25, 133.18,", "'133.25', 133.18,", "not a number"),
    ("[negative]", "[negativ]", "no [negative] table"),
    ("coupling = [0.004", "couplings = [0.004", "unknown keys"),
])
def test_garbled_weight_file_fails(case, old, new, message, capsys):
    path = case(UNITS.name, (old, new))
    with pytest.raises(DacError, match=re.escape(message)):
        dacs.read(path)
    assert main(["--weights", str(path), "--no-sine"]) == 2
    assert message in capsys.readouterr().err


def test_missing_weight_file_fails(tmp_path, capsys):
    assert main(["--weights", str(tmp_path / "none.toml"), "--no-sine"]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_netlist_fails(case):
    with pytest.raises(DacError, match="6.05q"):
        dacs.read(case(NETLIST.name, ("C1 XP BP1 6.05e-15", "C1 XP BP1 6.05q")))


def test_unit_count_must_match_levels():
    with pytest.raises(modulator.ModelError, match="the DAC has 4"):
        convert(Loop(levels=4), dacs.ideal(), [0.1])


# ---- Settings ---------------------------------------------------------------

def test_grids_hold_both_offsets():
    figures = evaluate(Loop(gain_db=IDEAL), dacs.ideal(), Settings(span=0.8))
    assert figures["error_ratio"] == max(figures["error_ratio_main"], figures["error_ratio_offset"])
    assert figures["error_ratio"] == pytest.approx(0.30, abs=1e-6)
