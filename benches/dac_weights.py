# ----------------------------------------------------------------------------
# dac_weights.py  DAC unit weights by AC charge, against the reader
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dac_bench import BOTTOMS, CELL, FREQUENCY, SUMS, UNITS, BenchError  # noqa: E402
from dac_bench import inputs, opening, ports, run, value  # noqa: E402
from model import weights as reader  # noqa: E402


# ---- Simulation -------------------------------------------------------------

def deck(header, netlist, names):
    lines = opening("DAC unit weights by AC charge", header, netlist, names)

    # With +1/2 V on BPj and -1/2 V on BNj, the charge into XP less the charge
    # into XN is half of C(BPj,XP) + C(BNj,XN) - C(BPj,XN) - C(BNj,XP).
    lines += ["", ".control", "  set numdgt = 12"]
    for unit in range(UNITS):
        lines += [f"  alter vbp{unit} acmag = 0.5",
                  f"  alter vbn{unit} acmag = -0.5",
                  f"  ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"  let weight{unit} = 2e15*imag(i(vxp) - i(vxn))/(2*pi*real(frequency))",
                  f"  print weight{unit}",
                  f"  alter vbp{unit} acmag = 0",
                  f"  alter vbn{unit} acmag = 0"]

    # each bottom plate alone, its charge into each summing-node net
    for bottom in BOTTOMS:
        lines += [f"  alter v{bottom.lower()} acmag = 1",
                  f"  ac lin 1 {FREQUENCY} {FREQUENCY}"]
        for node in SUMS:
            lines += [f"  let c_{bottom.lower()}_{node.lower()} = "
                      f"1e18*imag(i(v{node.lower()}))/(2*pi*real(frequency))",
                      f"  print c_{bottom.lower()}_{node.lower()}"]
        lines.append(f"  alter v{bottom.lower()} acmag = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder):
    text, log = run(deck(header, netlist, ports(netlist)), folder, "dac_weights")
    values = [value(text, f"weight{unit}", log) for unit in range(UNITS)]
    couplings = [value(text, f"c_{bottom.lower()}_{node.lower()}", log)
                 for bottom in BOTTOMS for node in SUMS]
    return values, couplings


# ---- Report -----------------------------------------------------------------

def main():
    try:
        header, netlist, folder = inputs()
        measured, couplings = simulate(header, netlist, folder)
        for weight in measured:
            print(f"weight_ac_ff = {weight:.9g}", flush=True)

        extracted = reader.read(netlist, CELL)
        expected = reader.weights(extracted)
        for weight, reference in zip(measured, expected, strict=True):
            print(f"weight_err_pct = {100 * (weight - reference) / reference:.6g}")
        print(f"weight_spread = {reader.spread(expected):.6g}")
        largest = max(reader.coupling(extracted).values())
        print(f"sum_coupling_af = {largest:.6g}")
        print(f"sum_coupling_ac_af = {max(couplings):.6g}")
        print(f"coupling_err_af = {max(couplings) - largest:.6g}")
    except (BenchError, reader.WeightError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
