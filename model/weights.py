# ----------------------------------------------------------------------------
# weights.py  DAC unit weights from the extracted array
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL    = "dac_array"
MIM     = "sky130_fd_pr__cap_mim_m3_1"
TOPS    = ("XP", "XN")
PAIRS   = (("BP0", "BN0"), ("BP1", "BN1"), ("BP2", "BN2"), ("BP3", "BN3"))
BOTTOMS = tuple(net for pair in PAIRS for net in pair)
SUMS    = ("SP", "SN")

# typical corner of the kit's combined continuous MIM model
SW_CAP_MIM_CA = 2.00e-15     # F/um2
SW_CAP_MIM_DW = 0.15         # um

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
MIM_PARAMETERS = ("w", "l", "m", "mf")


class WeightError(ValueError):
    """Extracted netlist that the weights cannot be read from."""


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WeightError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


# ---- Netlist ----------------------------------------------------------------

@dataclass
class Mim:
    top: str
    bottom: str
    w: float
    l: float
    m: float

    def farads(self):
        wc, lc = self.w + SW_CAP_MIM_DW, self.l + SW_CAP_MIM_DW
        return SW_CAP_MIM_CA * wc * lc * self.m


@dataclass
class Extracted:
    cell: str
    ports: list
    mims: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nets(self):
        return {m.top for m in self.mims} | {m.bottom for m in self.mims} \
            | {c[0] for c in self.capacitors} | {c[1] for c in self.capacitors}

    def capacitance(self, a, b):
        """Capacitance between two nets in fF, MIM devices and parasitics."""
        a, b = a.upper(), b.upper()
        nets = self.nets()
        for net in (a, b):
            if net not in nets:
                raise WeightError(f"net {net} is on no device or capacitor of {self.cell}")
        parts = [m.farads() for m in self.mims if {m.top, m.bottom} == {a, b}]
        parts += [c[2] for c in self.capacitors if {c[0], c[1]} == {a, b}]
        return math.fsum(parts) * 1e15


def _lines(path):
    lines = []
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WeightError(f"{path}:{index}: continuation of nothing: {line}")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([index, line])
    return lines


def _element(extracted, words, fail):
    def value(text):
        try:
            return number(text)
        except WeightError as error:
            fail(str(error))

    kind = words[0][0].upper()
    if kind == "C":
        if len(words) != 4:
            fail("a parasitic capacitor needs two nets and a value")
        extracted.capacitors.append((words[1].upper(), words[2].upper(), value(words[3])))
        return
    if kind != "X":
        fail("unknown element")

    first = next((i for i, w in enumerate(words) if "=" in w), len(words))
    positional, parameters = words[1:first], words[first:]
    if any("=" not in w for w in parameters):
        fail("parameters are followed by more nets")
    if not positional or positional[-1].lower() != MIM:
        fail("unknown element")
    if len(positional) != 3:
        fail(f"{MIM} needs two nets")
    values = {}
    for parameter in parameters:
        key, _, text = parameter.partition("=")
        if key.lower() not in MIM_PARAMETERS:
            fail(f"unknown parameter {key}")
        values[key.lower()] = value(text)
    if "w" not in values or "l" not in values:
        fail(f"{MIM} without W and L")
    top, bottom = positional[0].upper(), positional[1].upper()
    extracted.mims.append(Mim(top, bottom, values["w"], values["l"], values.get("m", 1.0)))


def read(path, cell=CELL):
    """MIM devices and parasitic capacitors of one flat extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"netlist {path} not found")
    extracted, inside = None, None
    for index, line in _lines(path):
        def fail(message):
            raise WeightError(f"{path}:{index}: {message}: {line}")

        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                fail("subcircuit inside a subcircuit")
            if len(words) < 2:
                fail("subcircuit without a name")
            inside = words[1]
            if inside.lower() == cell.lower():
                if extracted is not None:
                    fail(f"second subcircuit {cell}")
                if any("=" in w for w in words[2:]):
                    fail("subcircuit parameters are not read")
                extracted = Extracted(inside, [w.upper() for w in words[2:]])
        elif keyword == ".ends":
            if inside is None:
                fail(".ends outside a subcircuit")
            inside = None
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            fail("unknown control line")
        elif inside is None:
            fail("element outside a subcircuit")
        elif inside.lower() == cell.lower():
            _element(extracted, words, fail)
    if inside is not None:
        raise WeightError(f"netlist {path} ends inside subcircuit {inside}")
    if extracted is None:
        raise WeightError(f"netlist {path} has no subcircuit {cell}")
    return extracted


# ---- Weights ----------------------------------------------------------------

def weights(extracted, pairs=PAIRS, tops=TOPS):
    """Differential weight of each unit in fF."""
    positive, negative = tops
    return [extracted.capacitance(p, positive) + extracted.capacitance(n, negative)
            - extracted.capacitance(p, negative) - extracted.capacitance(n, positive)
            for p, n in pairs]


def spread(values):
    """Largest less smallest weight over their mean."""
    if not values:
        raise WeightError("no weights")
    mean = math.fsum(values) / len(values)
    if mean == 0:
        raise WeightError("the weights have a zero mean")
    return (max(values) - min(values)) / mean


def coupling(extracted, bottoms=BOTTOMS, sums=SUMS):
    """Capacitance of each DAC bottom plate to each summing node in aF."""
    return {(b, s): extracted.capacitance(b, s) * 1e3 for b in bottoms for s in sums}


# ---- Command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.weights",
                                     description="DAC unit weights of an extracted array.")
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit, {CELL} by default")
    parser.add_argument("--max-spread", type=float, help="largest spread that passes")
    args = parser.parse_args(argv)

    try:
        extracted = read(args.netlist, args.cell)
        values = weights(extracted)
        ratio = spread(values)
        largest = max(coupling(extracted).values())
    except WeightError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for value in values:
        print(f"weight_ff = {value:.9g}")
    print(f"weight_spread = {ratio:.6g}")
    print(f"sum_coupling_af = {largest:.6g}")
    if args.max_spread is not None and ratio > args.max_spread:
        print(f"error: weight spread {ratio:.6g} is above {args.max_spread:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
