# ----------------------------------------------------------------------------
# test_cmfb_bench.py  Common-mode bench of the OTA with its CMFB
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "cmfb_cm.spice"
WORK = ROOT / "build" / "tests"

# the differential steps of the deck, and the same in the other order
STEPS = ["1.001u {swing/2} 2u {swing/2} 2.001u {-swing/2} 3u {-swing/2}",
         "1.001u {-swing/2} 2u {-swing/2} 2.001u {swing/2} 3u {swing/2}"]


@pytest.fixture(scope="module")
def deck():
    subprocess.run(["make", "-s", "build/benches/cmfb_cm.spice", "build/netlist/cmfb.spice",
                    "build/netlist/ota.spice"], cwd=ROOT, check=True, capture_output=True)
    return DECK.read_text()


def simulate(name, text, change=None):
    """Run a copy of the bench at tt on the schematics and return its log."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cmfb_cm.spice"
    copy.write_text(text)
    for netlist in (ROOT / "build" / "netlist").glob("*.spice"):
        (folder / netlist.name).write_text(netlist.read_text())
    if change:
        cmfb = folder / "cmfb.spice"
        cmfb.write_text(change(cmfb.read_text()))
    config = (ROOT / "signoff" / "integrator.toml").read_text()
    for old, new in (('deck = "build/benches/cmfb_cm.spice"', f'deck = "{copy.relative_to(ROOT)}"'),
                     ('schematic = "build/netlist/{cell}.spice"',
                      f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')):
        assert old in config
        config = config.replace(old, new)
    path = WORK / f"{name}.toml"
    path.write_text(config)
    done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), "cmfb_cm",
                           "--schematic", "--corner", "tt", "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = ROOT / "build" / "signoff" / f"{name}.sim.cmfb_cm" / "spec" / "cmfb_cm" / "tt" / "run.log"
    assert log.is_file(), done.stdout + done.stderr
    return done.stdout, log.read_text()


def value(log, name):
    found = re.findall(rf"^{name} += +(-?[0-9.]+e[-+][0-9]+)", log, re.M)
    assert found, name
    return [float(item) for item in found]


def sign_changes(series):
    return sum(1 for first, second in zip(series, series[1:]) if first * second < 0)


def check_step_figures(log):
    """cm_decay and cm_sign_changes agree with the ten printed readings."""
    steps = value(log, "cm_step")
    assert len(steps) == 10
    assert value(log, "cm_decay")[-1] == pytest.approx(abs(steps[-1]) / 0.1, rel=1e-6)
    assert value(log, "cm_sign_changes")[-1] == sign_changes(steps)
    return steps


def test_worst_common_mode_in_either_order(deck):
    for name, text in (("cmfb_cm_order", deck), ("cmfb_cm_reversed", deck.replace(*STEPS))):
        assert STEPS[0] in deck and deck.count(STEPS[0]) == 1
        _, log = simulate(name, text)
        errors = [value(log, f"cm_{point}_mv")[-1] for point in ("zero", "high", "low")]
        assert value(log, "cm_error_mv")[-1] == max(errors, key=abs)
        check_step_figures(log)


def quarter_cs(text):
    """Cc of four units against Cs of one, the case that IR-02 shows failing."""
    for name in ("XCCP OUTP CMC", "XCCN OUTN CMC"):
        [line] = [line for line in text.splitlines() if line.startswith(name)]
        assert line.endswith(" m=2")
        text = text.replace(line, line.removesuffix(" m=2") + " m=4")
    return text


def test_quarter_cs_misses_stability(deck):
    stdout, log = simulate("cmfb_cm_quarter", deck, quarter_cs)
    steps = check_step_figures(log)
    assert "row cmfb_stability, missed" in stdout
    # the step decays by Cc/(Cc + Cs) = 0.8 a cycle, against 2/3 as drawn
    differences = [second - first for first, second in zip(steps, steps[1:])]
    ratios = [second / first for first, second in zip(differences, differences[1:4])]
    assert sum(ratios) / len(ratios) == pytest.approx(0.8, abs=0.05)
