# ----------------------------------------------------------------------------
# test_weights.py  DAC weights read from extracted netlists
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from model import weights
from model.weights import WeightError

ROOT = Path(__file__).resolve().parents[1]
NAME = "dac_weights_case.spice"
CASE = CASES / NAME

# one 8 um by 8 um unit at the typical corner, in fF
SIDE = 8 + 0.15
UNIT = 2.00e-15 * SIDE * SIDE * 1e15


def kit_value(path, name):
    """Typical value of a combined model parameter, {typical+corner_factor*0.0}."""
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^+}}]+)\+corner_factor\*([^}}]+)\}}",
                      text, re.MULTILINE)
    assert match, f"{name} is not in {path}"
    assert weights.number(match[2]) == 0, f"{name} moves with the corner in {path}"
    return weights.number(match[1])


# ---- Reading ----------------------------------------------------------------

def test_weights_match_hand_calculation():
    extracted = weights.read(CASE)
    expected = [2 * UNIT + 6.02 + 6.00 - 0.05,
                2 * UNIT + 6.05 + 6.03,
                2 * UNIT + 5.98 + 5.99 - 0.12,
                2 * UNIT + 6.01 + 6.02]
    assert weights.weights(extracted) == pytest.approx(expected, rel=1e-9)
    assert extracted.capacitance("SP", "FP") == pytest.approx(5 * UNIT, rel=1e-9)


def test_cross_coupling_lowers_its_unit(case):
    path = case(NAME, ("C15 XP VSS 12.3f", "C15 XP VSS 12.3f\nC16 XN BP1 0.4f"))
    before = weights.weights(weights.read(CASE))
    after = weights.weights(weights.read(path))
    assert after[1] == pytest.approx(before[1] - 0.4, rel=1e-9)
    assert [after[j] for j in (0, 2, 3)] == [before[j] for j in (0, 2, 3)]


def test_missing_net_fails(case):
    path = case(NAME, ("BN1 BN2 BN3", "BN1 BN3"), ("XN BN2 sky", "XN a_40_8# sky"),
                ("C6 XN BN2", "C6 XN a_40_8#"), ("C11 SN BN2", "C11 SN a_40_8#"))
    extracted = weights.read(path)
    with pytest.raises(WeightError, match="net BN2"):
        weights.weights(extracted)


@pytest.mark.parametrize("old, new", [
    ("C0 BP0 XP 6.02f", "C0 BP0 XP"),
    ("C1 XP BP1 6.05e-15", "C1 XP BP1 6.05q"),
    ("X1 XP BP1 sky130_fd_pr__cap_mim_m3_1 l=8 w=8", "X1 XP BP1 sky130_fd_pr__cap_mim_m3_1 l=8"),
    ("X2 XP BP2", "X2 XP"),
])
def test_garbled_line_fails(case, old, new):
    with pytest.raises(WeightError, match=re.escape(new)):
        weights.read(case(NAME, (old, new)))


@pytest.mark.parametrize("line", [
    "R0 XP a_12_34# 12.5",
    ".option scale=0.01u",
    "X20 XP BP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1",
])
def test_unknown_element_fails(case, line):
    path = case(NAME, ("C15 XP VSS 12.3f", f"C15 XP VSS 12.3f\n{line}"))
    with pytest.raises(WeightError, match=re.escape(line)):
        weights.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WeightError, match="not found"):
        weights.read(tmp_path / "none.spice")


def test_missing_subcircuit_fails():
    with pytest.raises(WeightError, match="no subcircuit other"):
        weights.read(CASE, "other")


# ---- Figures ----------------------------------------------------------------

def test_spread_ignores_order():
    values = [132.84525, 132.8453, 132.84521, 132.845255]
    expected = (132.8453 - 132.84521) / (sum(values) / 4)
    assert weights.spread(values) == pytest.approx(expected, rel=1e-9)
    assert weights.spread(values) == weights.spread(values[::-1])


@pytest.mark.parametrize("first, second", [("0.31f", "0.47f"), ("0.47f", "0.31f")])
def test_coupling_picks_largest(case, first, second):
    path = case(NAME, ("C10 BP1 SP 0.31f", f"C10 BP1 SP {first}"),
                ("C11 SN BN2 0.47f", f"C11 SN BN2 {second}"))
    figures = weights.coupling(weights.read(path))
    assert figures[("BP0", "SP")] == 0
    assert figures[("BP3", "SN")] == pytest.approx(120, rel=1e-9)
    assert max(figures.values()) == pytest.approx(470, rel=1e-9)


# ---- Command line -----------------------------------------------------------

def test_command_line_rows():
    run = subprocess.run([sys.executable, "-m", "model.weights", str(CASE)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["weight_ff"] * 4 + ["weight_spread", "sum_coupling_af"]
    assert run.stdout.splitlines()[-1] == "sum_coupling_af = 470"


def test_max_spread_limit(capsys):
    ratio = weights.spread(weights.weights(weights.read(CASE)))
    assert weights.main([str(CASE), "--max-spread", repr(ratio * (1 - 1e-4))]) == 1
    assert weights.main([str(CASE), "--max-spread", repr(ratio * (1 + 1e-4))]) == 0
    assert "weight_spread" in capsys.readouterr().out


def test_reading_error_exits_nonzero(tmp_path):
    assert weights.main([str(tmp_path / "none.spice")]) != 0


# ---- Kit --------------------------------------------------------------------

def test_constants_agree_with_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    continuous = combined / "continuous"
    nominal = continuous / "parameters_cap_nom.spice"
    assert kit_value(nominal, "sw_cap_mim_ca") == pytest.approx(weights.SW_CAP_MIM_CA, rel=1e-12)
    assert kit_value(nominal, "sw_cap_mim_dw") * 1e6 == pytest.approx(weights.SW_CAP_MIM_DW, rel=1e-12)

    # the typical section must take the nominal capacitor parameters
    library = combined / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", library.read_text())
    assert section, f"{library} has no tt section"
    assert ".include continuous/parameters_cap_nom.spice" in section[1].splitlines()

    # one capacitor of area only, so the reader adds no perimeter term
    models = continuous / "models_capacitors.spice"
    assert models.is_file(), f"{models} is missing"
    model = re.search(rf"(?ms)^\.subckt\s+{weights.MIM}\b(.*?)^\.ends", models.read_text())
    assert model, f"{models} has no {weights.MIM}"
    text = re.sub(r"\s+", " ", re.sub(r"\n\+", " ", model[1]))
    for part in (".param wc = {w+sw_cap_mim_dw*1e6}", "lc = {l+sw_cap_mim_dw*1e6}",
                 "carea = {sw_cap_mim_ca*wc*lc*(1+"):
        assert part in text, f"the kit's MIM model no longer has {part!r}"
    elements = [line.split() for line in model[1].splitlines()[1:]
                if line.strip() and line.strip()[0] not in ".+*"]
    assert elements == [["c1", "c0", "c1", "c", "=", "{carea}"]], \
        f"the kit's MIM model holds more than its area capacitor: {elements}"
