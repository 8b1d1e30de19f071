# ----------------------------------------------------------------------------
# dac_modulator.py  Chosen modulator on the extracted DAC array
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dac_bench import BOTTOMS, CELL, FREQUENCY, TOPS, BenchError  # noqa: E402
from dac_bench import inputs, opening, ports, run, value  # noqa: E402
from model import dac as dacs  # noqa: E402
from model import modulator, study  # noqa: E402
from model import weights as reader  # noqa: E402

FIGURES = ("error_ratio", "worst_input_vref", "largest_step")


# ---- Simulation -------------------------------------------------------------

def deck(header, netlist, names):
    lines = opening("DAC unit capacitances by AC charge", header, netlist, names)

    # With 1 V on one top-plate net, the charge into each grounded bottom
    # plate is its capacitance to that net, mismatch included.
    lines += ["", ".control", "  set numdgt = 12"]
    for top in TOPS:
        lines += [f"  alter v{top.lower()} acmag = 1",
                  f"  ac lin 1 {FREQUENCY} {FREQUENCY}"]
        for bottom in BOTTOMS:
            name = f"c_{bottom}_{top}".lower()
            lines += [f"  let {name} = 1e15*imag(i(v{bottom.lower()}))/(2*pi*real(frequency))",
                      f"  print {name}"]
        lines.append(f"  alter v{top.lower()} acmag = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder):
    """Capacitance in fF of every bottom plate to each top-plate net."""
    text, log = run(deck(header, netlist, ports(netlist)), folder, "dac_modulator")
    return {(bottom, top): value(text, f"c_{bottom}_{top}".lower(), log)
            for top in TOPS for bottom in BOTTOMS}


def array(measured, extracted):
    """Dac of the measured units, with the reader's summing-node coupling.

    The parasitic capacitors carry no mismatch, so the coupling is read from
    the netlist, while every unit comes from the AC run of this sample.
    """
    def capacitance(bottom, net):
        if net in TOPS:
            if (bottom, net) not in measured:
                raise BenchError(f"no AC capacitance from {bottom} to {net}")
            return measured[bottom, net]
        return extracted.capacitance(bottom, net)
    return dacs.assemble(capacitance)


# ---- Report -----------------------------------------------------------------

def main():
    try:
        header, netlist, folder = inputs()
        measured = simulate(header, netlist, folder)
        dac = array(measured, reader.read(netlist, CELL))

        loop, settings = study.chosen()
        found = modulator.evaluate(loop, dac, settings)
        figures = {name: found[name] for name in FIGURES}
        figures["pair_spread"] = reader.spread(list(dac.positive + dac.negative))
        for name, number in figures.items():
            if not math.isfinite(number):
                raise BenchError(f"{name} is {number}")
        for name, number in figures.items():
            print(f"{name} = {number:.9g}")
    except (BenchError, reader.WeightError, dacs.DacError, modulator.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
