# ----------------------------------------------------------------------------
# bootstrap_voltage.py  Device voltages of the bootstrap at VDD = 1.98 V
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dac_bench import BenchError, inputs, run, value  # noqa: E402
from layoutkit.checks import voltages  # noqa: E402

CELL      = "bootstrap"
DECK      = ROOT / "build" / "benches" / "bootstrap_voltage.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "bootstrap.spice"
RAW       = "bootstrap_voltage.raw"

# The input switches and MNT do not switch between the rails: their gate is
# the boosted gate and their channel starts at the input.
SWITCH_GATE    = "GATE"
SWITCH_CHANNEL = "IN"
SWITCHES       = "input switches"

# instance of each case in the testbench: range end and previous reference
CASES = ("xhigh_p", "xhigh_n", "xlow_p", "xlow_n")
GATES = tuple(f"gate_{case[1:]}_v" for case in CASES)

# largest Vds of two inverters alone on the same clock, beside the cell
PRINTED = (*GATES, "inverter_vds_v")


# ---- Deck -------------------------------------------------------------------

def deck(header, netlist, source=DECK):
    """The testbench deck with the cell taken from the netlist under test."""
    if not source.is_file():
        raise BenchError(f"{source} not found, run make benches")
    text = source.read_text()
    title, _, body = text.partition("\n")

    # xschem's copy of the cell is dropped, the netlist under test stands for it
    body, count = re.subn(rf"(?ims)^\.subckt[ \t]+{CELL}\b.*?^\.ends\b[^\n]*\n", "", body)
    if count != 1:
        raise BenchError(f"{source} holds {count} copies of {CELL}, one expected")
    if f"write {RAW}" not in body:
        raise BenchError(f"{source} writes no {RAW}")
    return "\n".join([title, f'.include "{header.resolve()}"',
                      f'.include "{netlist.resolve()}"', body])


# ---- Check ------------------------------------------------------------------

def switches(netlist, schematic=SCHEMATIC):
    """Names of the input switches in the netlist under test, no fewer than the
    schematic has."""
    try:
        _, devices = voltages.read_netlist(netlist, CELL, prefix="")
        _, drawn = voltages.read_netlist(schematic, CELL, prefix="")
        found = voltages.select(devices, SWITCH_GATE, SWITCH_CHANNEL)
        voltages.require(found, voltages.count(voltages.select(drawn, SWITCH_GATE,
                                                                SWITCH_CHANNEL)), SWITCHES)
    except voltages.VoltageError as error:
        raise BenchError(str(error)) from None
    return [device.name for device in found]


def measure(header, netlist, folder):
    """Worst figures over the four cases, each case's own, and the boosted gates."""
    selected = switches(netlist)
    text, log = run(deck(header, netlist), folder, "bootstrap_voltage")
    gates = {name: value(text, name, log) for name in PRINTED}
    path = folder / "bootstrap_voltage.sp"
    try:
        plots = voltages.read_raw(folder / RAW)
        reports = {case: voltages.check(folder / RAW, netlist, CELL, case, bench=path,
                                        plots=plots)
                   for case in CASES}
        worst = {case: voltages.worst_of(report, selected) for case, report in reports.items()}
    except voltages.VoltageError as error:
        raise BenchError(str(error)) from None
    return reports, gates, worst, len(selected)


def lines(reports, gates, switch_worst, switch_count):
    """Each case's figures, then the worst of each over the cases, the input
    switches' own last."""
    text = []
    for case, report in reports.items():
        for device, name, figure, bound in report.over:
            text.append(f"# {case}: {device} {name} {figure:.6f} V past {bound:g} V")
        for name, figure in report.worst.items():
            text.append(f"{case[1:]}_{name} = {figure:.6f}")
        for name, figure in switch_worst[case].items():
            text.append(f"{case[1:]}_switch_{name}_v = {figure:.6f}")
    for name in next(iter(reports.values())).worst:
        text.append(f"{name} = {max(report.worst[name] for report in reports.values()):.6f}")
    text.append(f"over_limit = {sum(report.over_limit for report in reports.values())}")
    text += [f"{name} = {figure:.6f}" for name, figure in gates.items()]
    for name in next(iter(switch_worst.values())):
        text.append(f"switch_{name}_v = "
                    f"{max(worst[name] for worst in switch_worst.values()):.6f}")
    text.append(f"switch_devices = {switch_count}")
    return text


def main():
    try:
        header, netlist, folder = inputs()
        reports, gates, worst, count = measure(header, netlist, folder)
    except BenchError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines(reports, gates, worst, count)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
