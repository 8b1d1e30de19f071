# ----------------------------------------------------------------------------
# bootstrap_coupling.py  Extracted coupling from the boosted gate to each net
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.weights import WeightError, number  # noqa: E402

CELL  = "bootstrap"
GATE  = "gate"
PORTS = ("IN", "B0", "B1", "B2", "B3", "PH1D", "VDD", "VSS")


class CouplingError(Exception):
    """A netlist whose couplings can't be read."""


def net(node):
    """The net of an extracted node: Magic names the pieces NET__suffix."""
    return node.split("__")[0].lower()


def farads(text, where):
    try:
        value = number(text)
    except WeightError:
        raise CouplingError(f"{where}: capacitance {text!r} is not a number") from None
    if value < 0:
        raise CouplingError(f"{where}: capacitance {text!r} is negative")
    return value


def couplings(path, cell=CELL):
    """Capacitance in aF from the gate net to every other net of the cell."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"netlist {path} not found")
    lines = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace")).splitlines()
    inside, ports, found = False, None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [net(word) for word in words[2:] if "=" not in word]
            continue
        if inside and keyword.startswith(".ends"):
            break
        if inside and keyword[0] == "c":
            if len(words) < 4:
                raise CouplingError(f"{path}, line {number}: capacitor without a value")
            first, second = net(words[1]), net(words[2])
            if GATE not in (first, second) or first == second:
                continue
            other = second if first == GATE else first
            found[other] = found.get(other, 0.0) + farads(words[3], f"{path}, line {number}")
    if ports is None:
        raise CouplingError(f"{path} has no subcircuit {cell}")
    if missing := [port for port in PORTS if port.lower() not in ports]:
        raise CouplingError(f"{cell} in {path} has no port {', '.join(missing)}")
    if not found:
        raise CouplingError(f"{cell} in {path} has no capacitor on its {GATE} net")
    return {other: value * 1e18 for other, value in found.items()}


def lines(found):
    """Each port's coupling, the internal nets' and the total."""
    text = [f"gate_{port.lower()}_af = {found.get(port.lower(), 0.0):.3f}" for port in PORTS]
    inner = {other: value for other, value in found.items()
             if other not in {port.lower() for port in PORTS}}
    text += [f"gate_{other}_af = {value:.3f}" for other, value in sorted(inner.items())]
    text.append(f"gate_total_af = {sum(found.values()):.3f}")
    return text


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "").strip()
    try:
        if not netlist:
            raise CouplingError("SIGNOFF_NETLIST is not set")
        print("\n".join(lines(couplings(netlist))))
    except CouplingError as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
