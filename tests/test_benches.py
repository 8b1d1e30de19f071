# ----------------------------------------------------------------------------
# test_benches.py  Gain bench holds the OTA inputs at VCMI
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


def judge(name, text):
    """Run the gain bench copy at tt on the schematic and return the row's line."""
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / f"{name}.spice"
    copy.write_text(text)
    config = (ROOT / "signoff" / "integrator.toml").read_text()
    assert 'deck = "build/benches/ota_ac.spice"' in config
    config = config.replace('deck = "build/benches/ota_ac.spice"',
                            f'deck = "{copy.relative_to(ROOT)}"')
    path = WORK / f"{name}.toml"
    path.write_text(config)
    done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), "ota_ac",
                           "--schematic", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    rows = [line for line in done.stdout.splitlines() if line.startswith(f"row {ROW},")]
    assert len(rows) == 1, done.stdout + done.stderr
    return rows[0]


def error_mv(row):
    match = re.search(r": (-?[0-9.e+-]+) mV", row)
    assert match, row
    return float(match.group(1))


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
    # the outputs sit at VCMO = 0.9 V, so the inputs follow them there
    assert error_mv(row) == pytest.approx(450, abs=20)
