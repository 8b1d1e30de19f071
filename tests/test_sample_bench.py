# ----------------------------------------------------------------------------
# test_sample_bench.py  Control code of the bootstrap sample bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, printed

DECK    = ROOT / "build" / "benches" / "bootstrap_sample.spice"
FIGURES = ("sample_err_uv", "sample_offset_uv", "sample_resolution_uv")
LIMITS  = {row["figure"].split(".")[1]: row["max"]
           for row in tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["spec"]
           if row["figure"].startswith("bootstrap_sample.")}


@pytest.fixture(scope="module")
def bench():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["make", "-s", "build/benches/bootstrap_sample.spice"],
                   cwd=ROOT, check=True, capture_output=True)
    text = DECK.read_text()
    assert ".control" in text and "tran $&tstep" in text
    return re.sub(r"(?ms)^\.subckt bootstrap .*?^\.ends\n", "", text)


def run(bench, tmp_path, changes=(), **levels):
    """The bench's deck on the ideal cell of sample_case.spice, with its
    levels in volts, and the figures it printed."""
    cell = (CASES / "sample_case.spice").read_text()
    for name, level in levels.items():
        line = re.search(rf"(?m)^\.param {name} +=.*$", cell)
        assert line, name
        cell = cell.replace(line[0], f".param {name} = {level!r}")
    text = bench.replace("\n.end", "\n" + cell + "\n.end")
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    deck = tmp_path / "sample.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {name: printed(log, name) for name in FIGURES}
    return {name: values[0] for name, values in figures.items() if len(values) == 1}, log


# ---- Figures ----------------------------------------------------------------

def test_figures_keep_every_digit(bench, tmp_path):
    # 0.4 uV on 1.215 V is lost to the 7 digits of a meas result
    figures, log = run(bench, tmp_path, short0=0.4e-6, long1=0.1e-6)
    assert figures["sample_err_uv"] == pytest.approx(0.8, abs=1e-6), log
    assert figures["sample_offset_uv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["sample_resolution_uv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_worst_unit_in_either_order(bench, tmp_path, first, second):
    figures, _ = run(bench, tmp_path, short0=2 * first, short1=2 * second,
                     long0=first, long1=second, drift0=first, drift1=-second)
    for name in FIGURES:
        assert figures[name] == pytest.approx(2e6 * max(first, second), abs=1e-6), name


@pytest.mark.parametrize("high, low", [(1, 0), (0, 1)])
def test_worst_range_end_in_either_order(bench, tmp_path, high, low):
    figures, _ = run(bench, tmp_path, high=high, low=low,
                     short0=0.2e-6, long0=0.5e-6, drift0=0.1e-6)
    assert figures == pytest.approx({"sample_err_uv": 0.6, "sample_offset_uv": 1.0,
                                     "sample_resolution_uv": 0.2}, abs=1e-6)


# ---- Limits -----------------------------------------------------------------

@pytest.mark.parametrize("level, name", [
    ("short0", "sample_err_uv"), ("long1", "sample_offset_uv"),
    ("drift1", "sample_resolution_uv")])
@pytest.mark.parametrize("margin", [-0.001, 0.001])
def test_just_past_a_limit_fails(bench, tmp_path, level, name, margin):
    figures, _ = run(bench, tmp_path, **{level: (LIMITS[name] + margin) / 2e6})
    assert (figures[name] > LIMITS[name]) == (margin > 0)


# ---- Failed readings --------------------------------------------------------

def test_missing_node_prints_no_figure(bench, tmp_path):
    netlist, control = bench.split(".control", 1)
    renamed = netlist.replace("short_high_p0", "moved_p0") + ".control" + control
    figures, log = run(renamed, tmp_path)
    assert figures == {}
    assert "Error: only 33 and 33 of 34 nodes read" in log


def test_run_ending_before_the_instant_prints_no_figure(bench, tmp_path):
    stop = ".csparam stop         = {start + long + delay}"
    figures, log = run(bench, tmp_path, [(stop, stop.replace("+ delay", "- delay"))])
    assert figures == {}
    assert "Error: only 16 and 16 of 34 nodes read" in log
