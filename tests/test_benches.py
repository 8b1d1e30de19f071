# ----------------------------------------------------------------------------
# test_benches.py  Gain bench of the OTA and the rows it feeds
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "ota_ac.spice"
WORK = ROOT / "build" / "tests"
ROW = "ota_input_common_mode"

# level-shifted feedback lines of the deck, and plain feedback from the outputs
SHIFTED = ["Efbp fbp vicm outn cmx 1", "Efbn fbn vicm outp cmx 1"]
PLAIN = ["Efbp fbp 0 outn 0 1", "Efbn fbn 0 outp 0 1"]

@pytest.fixture(scope="module")
def deck():
    subprocess.run(["make", "-s", "build/benches/ota_ac.spice", "build/netlist/ota.spice"],
                   cwd=ROOT, check=True, capture_output=True)
    text = DECK.read_text()
    for line in SHIFTED:
        assert line in text, f"the gain bench no longer holds {line!r}"
    return text


def judge(name, text, row=ROW, change=None):
    """Run the gain bench copy at tt on the schematic and return the row's line.

    A change rewrites the OTA's schematic netlist, which the bench reads in
    place of the subcircuits netlisted into its deck.
    """
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / f"{name}.spice"
    copy.write_text(text)
    config = (ROOT / "signoff" / "integrator.toml").read_text()
    assert 'deck = "build/benches/ota_ac.spice"' in config
    config = config.replace('deck = "build/benches/ota_ac.spice"',
                            f'deck = "{copy.relative_to(ROOT)}"')
    if change:
        folder = WORK / name
        folder.mkdir(exist_ok=True)
        for netlist in (ROOT / "build" / "netlist").glob("*.spice"):
            (folder / netlist.name).write_text(netlist.read_text())
        ota = folder / "ota.spice"
        ota.write_text(change(ota.read_text()))
        line = 'schematic = "build/netlist/{cell}.spice"'
        assert line in config
        config = config.replace(line, f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')
    path = WORK / f"{name}.toml"
    path.write_text(config)
    done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), "ota_ac",
                           "--schematic", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    rows = [line for line in done.stdout.splitlines() if line.startswith(f"row {row},")]
    assert len(rows) == 1, done.stdout + done.stderr
    return rows[0]


def figure(row, unit):
    match = re.search(rf": (-?[0-9.e+-]+) {unit} ", row)
    assert match, row
    return float(match.group(1))


def error_mv(row):
    return figure(row, "mV")


def test_level_shift_holds_vicm(deck):
    row = judge("ota_ac_shifted", deck)
    assert ", met " in row
    assert abs(error_mv(row)) < 1


def test_plain_feedback_fails_the_row(deck):
    text = deck
    for old, new in zip(SHIFTED, PLAIN):
        text = text.replace(old, new)
    row = judge("ota_ac_plain", text)
    assert ", missed " in row
    # the outputs sit at VCMO = 0.855 V, so the inputs follow them there
    assert error_mv(row) == pytest.approx(405, abs=20)


# ---- Gain sense and unity-gain frequency ------------------------------------

# the input pair's gates, as the schematic draws them and crossed
GATES = ["XMIP FN INP TAIL TAIL", "XMIN FP INN TAIL TAIL"]
CROSSED = ["XMIP FN INN TAIL TAIL", "XMIN FP INP TAIL TAIL"]

# the tail source and its cascode
TAIL = ["XMPT XPT VBP VDD VDD ", "XMPTC TAIL VBCP XPT VDD "]


def cross_gates(text):
    for old, new in zip(GATES, CROSSED):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def halve_tail(text):
    lines = text.splitlines()
    for device in TAIL:
        [line] = [line for line in lines if line.startswith(device)]
        assert line.endswith(" m=8"), line
        lines[lines.index(line)] = line.removesuffix(" m=8") + " m=4"
    return "\n".join(lines) + "\n"


def test_gain_sense_on_both_senses(deck):
    row = judge("ota_ac_sense", deck, "ota_gain_sense")
    assert ", met " in row
    assert abs(figure(row, "deg")) < 1

    row = judge("ota_ac_crossed", deck, "ota_gain_sense", cross_gates)
    assert ", missed " in row
    assert abs(figure(row, "deg")) == pytest.approx(180, abs=1)


def test_unity_gain_row_on_half_the_tail(deck):
    whole = figure(judge("ota_ac_tail", deck, "ota_unity_gain"), "MHz")
    row = judge("ota_ac_half_tail", deck, "ota_unity_gain", halve_tail)
    half = figure(row, "MHz")
    assert ", missed " in row
    # the input pair's gm goes with the square root of its current
    assert half / whole == pytest.approx(2 ** -0.5, abs=0.1)
