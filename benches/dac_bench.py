# ----------------------------------------------------------------------------
# dac_bench.py  Inputs, ports and ngspice runs of the DAC benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

CELL      = "dac_array"
UNITS     = 4
FREQUENCY = "1meg"
MINUTES   = 10
TOPS      = ("XP", "XN")
BOTTOMS   = tuple(f"B{half}{unit}" for half in "PN" for unit in range(UNITS))
SUMS      = ("SP", "SN")
NEEDED    = (*TOPS, *SUMS, *BOTTOMS)
ERRORS    = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such command|unable to open|"
                       r"undefined parameter|too (few|many) parameters|is not a valid|no such vector|"
                       r"is not available|singular matrix", re.I | re.M)


class BenchError(Exception):
    """A run whose figures can't be trusted."""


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

def opening(title, header, netlist, names):
    """Deck lines up to the control block: the array with a 0 V source on every port."""
    nodes = [name.lower() for name in names]
    lines = [f"* {title}",
             f'.include "{header.resolve()}"',
             f'.include "{netlist.resolve()}"',
             "",
             f"xdut {' '.join(nodes)} {CELL}"]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes]

    # A floating piece of an extracted netlist leaves the operating point
    # singular, so every node gets a leak far above any plate's impedance.
    lines.append(".option rshunt = 1e15")
    return lines


def run(text, folder, name):
    """Runs one deck in the folder, its log's text and path, or fails on any error."""
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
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
    return text, log


def value(text, name, log):
    """The one finite number that ngspice printed under a name."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+?),?\s*$", text)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {name} {len(found)} times, see {log}")
    try:
        number = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is {found[0]}, see {log}") from None
    if not math.isfinite(number):
        raise BenchError(f"{name} is {found[0]}, see {log}")
    return number
