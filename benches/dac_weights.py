# ----------------------------------------------------------------------------
# dac_weights.py  DAC unit weights by AC charge, against the reader
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import weights as reader  # noqa: E402

CELL      = "dac_array"
UNITS     = 4
FREQUENCY = "1meg"
MINUTES   = 10
BOTTOMS   = tuple(f"B{half}{unit}" for half in "PN" for unit in range(UNITS))
SUMS      = ("SP", "SN")
NEEDED    = ("XP", "XN", *SUMS, *BOTTOMS)
ERRORS    = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such command|unable to open|"
                       r"undefined parameter|too (few|many) parameters|is not a valid|no such vector|"
                       r"is not available|singular matrix", re.I | re.M)


class BenchError(Exception):
    """A run whose weights can't be trusted."""


# ---- Inputs -----------------------------------------------------------------

def inputs():
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name, "").strip()
        if not value:
            raise BenchError(f"{name} is not set")
        found[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    if not found["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names no folder: {found['SIGNOFF_DIR']}")
    return found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"]


def ports(netlist):
    """Ports of the array in the netlist's own order, every needed one present."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist.read_text(errors="replace"))
    lines = re.findall(rf"(?im)^[ \t]*\.subckt[ \t]+{CELL}[ \t]+(.*)$", text)
    if len(lines) != 1:
        raise BenchError(f"{netlist} defines {CELL} {len(lines)} times")
    names = [word for word in lines[0].split() if "=" not in word]
    upper = [name.upper() for name in names]
    if missing := [net for net in NEEDED if net not in upper]:
        raise BenchError(f"{CELL} in {netlist} has no port {', '.join(missing)}")
    if len(set(upper)) != len(upper):
        raise BenchError(f"{CELL} in {netlist} names a port twice")
    return names


# ---- Simulation -------------------------------------------------------------

def deck(header, netlist, names):
    nodes = [name.lower() for name in names]
    lines = ["* DAC unit weights by AC charge",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             f"xdut {' '.join(nodes)} {CELL}"]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes]

    # A floating piece of an extracted netlist leaves the operating point
    # singular, so every node gets a leak far above any plate's impedance.
    lines.append(".option rshunt = 1e15")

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
    path, log = folder / "dac_weights.sp", folder / "dac_weights.log"
    path.write_text(deck(header.resolve(), netlist.resolve(), ports(netlist)))
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, env=environment, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {MINUTES} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode or (error := ERRORS.search(text)):
        reason = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}), see {log}")

    values = []
    for unit in range(UNITS):
        found = re.findall(rf"(?m)^weight{unit}\s*=\s*(\S+?),?\s*$", text)
        if len(found) != 1:
            raise BenchError(f"ngspice printed weight{unit} {len(found)} times, see {log}")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"weight{unit} is {found[0]}, see {log}")
        values.append(value)

    couplings = []
    for bottom in BOTTOMS:
        for node in SUMS:
            name = f"c_{bottom.lower()}_{node.lower()}"
            found = re.findall(rf"(?m)^{name}\s*=\s*(\S+?),?\s*$", text)
            if len(found) != 1 or not math.isfinite(float(found[0])):
                raise BenchError(f"ngspice printed {name} {len(found)} times, see {log}")
            couplings.append(float(found[0]))
    return values, couplings


# ---- Report -----------------------------------------------------------------

def main():
    try:
        header, netlist, folder = inputs()
        measured, couplings = simulate(header, netlist, folder)
        for value in measured:
            print(f"weight_ac_ff = {value:.9g}", flush=True)

        extracted = reader.read(netlist, CELL)
        expected = reader.weights(extracted)
        for value, reference in zip(measured, expected, strict=True):
            print(f"weight_err_pct = {100 * (value - reference) / reference:.6g}")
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
