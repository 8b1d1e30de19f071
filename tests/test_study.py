# ----------------------------------------------------------------------------
# test_study.py  Scheme choice and resize thresholds of the study
# ----------------------------------------------------------------------------

import math

import pytest

from model import modulator, study

STEPS = [0.01, 0.02, 0.05, 0.10, 0.20]


def table(first, second):
    """Monte Carlo table in which only fixed and dwa differ at the limit."""
    rows = {}
    for scheme in study.SCHEMES:
        rows[f"{scheme} limit"] = {"yield": 0.0, "p99": 100.0}
    rows["fixed limit"] = first
    rows["dwa limit"] = second
    return rows


# ---- Choice -----------------------------------------------------------------

@pytest.mark.parametrize("first, second, chosen", [
    ({"yield": 0.99, "p99": 0.5}, {"yield": 1.0, "p99": 0.9}, "dwa"),
    ({"yield": 1.0, "p99": 0.9}, {"yield": 0.99, "p99": 0.5}, "fixed"),
    ({"yield": 1.0, "p99": 0.4}, {"yield": 1.0, "p99": 0.3}, "dwa"),
    ({"yield": 1.0, "p99": 0.3}, {"yield": 1.0, "p99": 0.4}, "fixed"),
])
def test_choice_takes_yield_then_p99(first, second, chosen):
    assert study.choose(table(first, second)) == chosen


# ---- Resize thresholds ------------------------------------------------------

def test_thresholds_of_a_rising_error():
    found = study.thresholds([0.3, 0.6, 1.01, 1.5, 2.0], STEPS)
    assert found == {"tolerated": 0.02, "breaks_twice": 0.20}


def test_a_dip_after_the_first_failure_is_not_tolerated():
    # the error is not monotonic in the resize, so the first failure counts
    found = study.thresholds([0.3, 1.2, 0.8, 2.5, 1.9], STEPS)
    assert found == {"tolerated": 0.01, "breaks_twice": 0.10}


def test_the_bound_itself_holds():
    found = study.thresholds([0.3, 0.5, 0.9, 1.0, 1.0], STEPS)
    assert found == {"tolerated": 0.20, "breaks_twice": None}


def test_just_under_twice_never_breaks():
    found = study.thresholds([0.3, 0.5, 0.9, 1.001, 1.999], STEPS)
    assert found == {"tolerated": 0.05, "breaks_twice": None}


def test_a_failure_at_the_first_step_tolerates_nothing():
    assert study.thresholds([1.2, 1.3, 1.4, 1.5, 2.1], STEPS)["tolerated"] == 0.0


@pytest.mark.parametrize("ratios", [[0.3, math.nan, 1.0, 1.0, 1.0], [0.3, 0.5], []])
def test_garbled_ratios_fail(ratios):
    with pytest.raises(ValueError):
        study.thresholds(ratios, STEPS)


# ---- Loops ------------------------------------------------------------------

def test_thesis_feedin_is_the_default_of_its_gains():
    # b = c1 into the first integrator and 1 into the quantizer
    thesis = modulator.Loop(**study.THESIS)
    plain = modulator.Loop(gains=thesis.gains, feedforward=thesis.feedforward)
    assert thesis.feedin == plain.feedin == (0.9, 0.0, 0.0, 1.0)
    assert thesis.signal() == thesis.total()
