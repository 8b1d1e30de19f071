# ----------------------------------------------------------------------------
# voltages.py  Terminal and junction voltages of every device
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Vgs, Vgd, Vds and gate-to-bulk of a 1.8 V device at VDD = 1.98 V
LIMIT = 1.98

# The kit models the 1.8 V devices' source and drain junctions with the
# parameters of sky130_fd_pr__diode_pw2nd_05v5 and _pd2nw_05v5 (their cj scales
# with the nfet_01v8 and pfet_01v8 junction factors), diodes rated 5.5 V by
# name. The models break down at 11.7 V (nfet_01v8), 11.9 V (lvt) and 12.69 V.
JUNCTION_LIMIT = 5.5

# Every junction stays reverse-biased (Section 4.3 of the plan), so the
# largest forward voltage of any junction may not pass 0 V.
FORWARD_LIMIT = 0.0

# A channel counts as off while the gate is less than this far past both
# source and drain. It lies below the 100 nA W/L threshold of nfet_01v8,
# nfet_01v8_lvt and pfet_01v8 at every corner from -40 to 125 C (lowest
# 0.44 V, pfet_01v8 at ff and 125 C), so a gate counted as on has at least a
# weakly inverted channel that holds the oxide at Vgs and Vgd.
OFF_BELOW = 0.3

# channel type of each MOS model, nfet bulk on the p side
MOS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}

# kit devices without a terminal rule of their own here
IGNORED = ("cap_mim_m3_1", "res_high_po")

# element letters that extraction adds as wiring parasitics
PARASITICS = ("C", "R")

FIGURES = ("vgs", "vgd", "vds", "vgb_off", "junction_drain", "junction_source",
           "junction_forward")
WORST = {"vgs": "worst_vgs_v", "vgd": "worst_vgd_v", "vds": "worst_vds_v",
         "vgb_off": "worst_vgb_off_v", "junction_drain": "worst_junction_v",
         "junction_source": "worst_junction_v", "junction_forward": "worst_forward_v"}
GROUND = ("0", "gnd")

HEADERS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points",
           "Dimensions", "Option", "Offset")


class VoltageError(RuntimeError):
    """A waveform or netlist that cannot be checked."""


# ---- Raw file ---------------------------------------------------------------

@dataclass
class Plot:
    name: str
    variables: list
    kinds: list
    values: np.ndarray


def _header(line):
    key, _, value = line.partition(":")
    return key.strip(), value.strip()


def read_raw(path):
    """Every plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"raw file {path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise VoltageError(f"raw file {path} is not ASCII (set filetype=ascii)") from None

    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        where = f"raw file {path}, line {index + 1}"
        header = {}
        while index < len(lines) and not lines[index].startswith(("Variables:", "Binary:")):
            key, value = _header(lines[index])
            if key not in HEADERS or not lines[index].strip():
                raise VoltageError(f"{where}: unexpected line {lines[index]!r}")
            header[key] = value
            index += 1
        if index == len(lines):
            raise VoltageError(f"{where}: plot has no Variables section")
        if lines[index].startswith("Binary:"):
            raise VoltageError(f"raw file {path} is binary (set filetype=ascii)")
        flags = header.get("Flags", "").split()
        if "complex" in flags or "real" not in flags:
            raise VoltageError(f"{where}: plot {header.get('Plotname')!r} is not real "
                               f"(flags {' '.join(flags)!r})")
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise VoltageError(f"{where}: variable or point count missing") from None
        if count < 1 or points < 1:
            raise VoltageError(f"{where}: plot holds no data")

        # variables
        index += 1
        names, kinds = [], []
        for number in range(count):
            fields = lines[index].split() if index < len(lines) else []
            if len(fields) < 3 or fields[0] != str(number):
                raise VoltageError(f"raw file {path}, line {index + 1}: "
                                   f"variable {number} expected")
            names.append(fields[1].lower())
            kinds.append(fields[2].lower())
            index += 1
        if index == len(lines) or lines[index].strip() != "Values:":
            raise VoltageError(f"raw file {path}, line {index + 1}: Values section expected")

        # values, index token then one number per variable
        index += 1
        start = index
        while index < len(lines) and not lines[index][:1].isalpha():
            index += 1
        tokens = " ".join(lines[start:index]).split()
        if len(tokens) != points * (count + 1):
            raise VoltageError(f"raw file {path}, line {start}: {len(tokens)} numbers "
                               f"for {points} points of {count} variables")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise VoltageError(f"raw file {path}, line {start}: values are not numbers") \
                from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise VoltageError(f"raw file {path}, line {start}: points out of sequence")
        if not np.all(np.isfinite(table)):
            raise VoltageError(f"raw file {path}, line {start}: values hold nan or inf")
        plots.append(Plot(header.get("Plotname", ""), names, kinds, table[:, 1:]))
    if not plots:
        raise VoltageError(f"raw file {path} holds no plot")
    return plots


# ---- Netlist ----------------------------------------------------------------

@dataclass
class Mos:
    name: str
    model: str
    channel: str
    nets: dict
    own: dict = field(default_factory=dict)
    count: int = 1


def own_name(net):
    """A net as the cell names it, the pieces of an extracted net (GATE__a_1t0)
    under the net's own name."""
    return net.lower().split("__", 1)[0]


def _cards(path):
    """Logical lines with their line numbers, continuations joined and comments cut."""
    cards = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        for mark in (" $", ";"):
            line = line.split(mark, 1)[0]
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise VoltageError(f"netlist {path}, line {number}: continuation of nothing")
            cards[-1][1].extend(text[1:].split())
            continue
        cards.append((number, text.split()))
    return cards


def _subcircuits(path):
    subcircuits, current = {}, None
    for number, words in _cards(path):
        where = f"netlist {path}, line {number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise VoltageError(f"{where}: misplaced .subckt")
            ports = [w for w in words[2:] if "=" not in w]
            current = subcircuits[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise VoltageError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise VoltageError(f"{where}: line outside a subcircuit: {' '.join(words)}")
        else:
            current[1].append((number, words))
    if current is not None:
        raise VoltageError(f"netlist {path}: last subcircuit has no .ends")
    return subcircuits


def _flatten(path, subcircuits, cell, mapping, prefix, devices, owner="", depth=0,
             owned=None):
    if depth > 20:
        raise VoltageError(f"netlist {path}: subcircuits call themselves")
    ports, cards = subcircuits[cell]
    owned = owned if owned is not None else {port.lower(): own_name(port) for port in ports}

    def net(name):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        return name if name in GROUND else prefix + name

    def own(name):
        name = own_name(name)
        if name in owned:
            return owned[name]
        return owner.lower() + name

    for number, words in cards:
        where = f"netlist {path}, line {number}"
        letter = words[0][0].upper()
        if letter in PARASITICS:
            continue
        if letter != "X":
            raise VoltageError(f"{where}: element {words[0]} is not a kit device")
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise VoltageError(f"{where}: {words[0]} has no model")
        *terminals, model = plain
        name = owner + words[0]
        kind = model.lower().removeprefix("sky130_fd_pr__")
        if kind in MOS:
            if len(terminals) != 4:
                raise VoltageError(f"{where}: {words[0]} has {len(terminals)} terminals, "
                                   "not D G S B")
            nets = dict(zip("DGSB", (net(t) for t in terminals)))
            own_nets = dict(zip("DGSB", (own(t) for t in terminals)))
            devices.append(Mos(name, kind, MOS[kind], nets, own_nets,
                               _multiplier(words, where)))
        elif kind in IGNORED:
            continue
        elif model.lower() in subcircuits:
            inner_ports = subcircuits[model.lower()][0]
            if len(inner_ports) != len(terminals):
                raise VoltageError(f"{where}: {words[0]} has {len(terminals)} terminals "
                                   f"for {len(inner_ports)} ports of {model}")
            inner = {p.lower(): net(t) for p, t in zip(inner_ports, terminals)}
            inner_owned = {p.lower(): own(t) for p, t in zip(inner_ports, terminals)}
            _flatten(path, subcircuits, model.lower(), inner,
                     f"{prefix}{words[0].lower()}.", devices, name + ".", depth + 1,
                     inner_owned)
        else:
            raise VoltageError(f"{where}: {words[0]} is a {model}, which has no rule here")


def _multiplier(words, where):
    """Parallel devices of one card, from m= (1 where it is not given)."""
    for word in words[1:]:
        key, _, text = word.partition("=")
        if key.lower() in ("m", "mult"):
            try:
                count = float(text)
            except ValueError:
                raise VoltageError(f"{where}: {words[0]} has multiplier {text!r}") from None
            if count != int(count) or count < 1:
                raise VoltageError(f"{where}: {words[0]} has multiplier {text!r}")
            return int(count)
    return 1


def read_netlist(path, cell=None, prefix="xdut", bench=None):
    """MOS devices of one cell, flattened, with nets as the raw file names them.

    Internal nets take the instance prefix. A port takes the net on it in the
    testbench's instance line, or its own name when no testbench is given.
    """
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"netlist {path} not found")
    try:
        subcircuits = _subcircuits(path)
    except UnicodeDecodeError:
        raise VoltageError(f"netlist {path} is not text") from None
    if not subcircuits:
        raise VoltageError(f"netlist {path} has no subcircuit")
    if cell is None:
        called = {[w for w in words if "=" not in w][-1].lower()
                  for _, cards in subcircuits.values() for _, words in cards}
        tops = [name for name in subcircuits if name not in called]
        if len(tops) != 1:
            raise VoltageError(f"netlist {path} has {len(tops)} top subcircuits, "
                               "name the cell")
        cell = tops[0]
    cell = cell.lower()
    if cell not in subcircuits:
        raise VoltageError(f"netlist {path} has no subcircuit {cell}")

    ports = [port.lower() for port in subcircuits[cell][0]]
    nets = ports
    if bench is not None:
        nets = [net.lower() for net in bench_ports(bench, prefix, cell)]
        if len(nets) != len(ports):
            raise VoltageError(f"testbench {bench}: {prefix} has {len(nets)} nets for "
                               f"{len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    devices = []
    _flatten(path, subcircuits, cell, mapping, f"{prefix}." if prefix else "", devices)
    if not devices:
        raise VoltageError(f"netlist {path}: {cell} holds no MOS device")
    return cell, devices


def bench_ports(path, prefix, cell):
    """Testbench nets on the cell's ports, from the instance line of the testbench."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"testbench {path} not found")
    for number, words in _cards(path):
        if words[0].lower() == prefix.lower():
            plain = [w for w in words[1:] if "=" not in w]
            if not plain or plain[-1].lower() != cell.lower():
                raise VoltageError(f"testbench {path}, line {number}: {prefix} is not "
                                   f"an instance of {cell}")
            return plain[:-1]
    raise VoltageError(f"testbench {path} has no instance {prefix}")


# ---- Figures ----------------------------------------------------------------

@dataclass
class Report:
    cell: str
    devices: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    over_limit: int = 0
    over: list = field(default_factory=list)

    def figures(self):
        """Worst figures and the count past the limits, as the command prints them."""
        return {**self.worst, "over_limit": self.over_limit}


def _column(plot, net):
    if net in GROUND:
        return np.zeros(len(plot.values))
    for name in (f"v({net})", net):
        if name in plot.variables:
            position = plot.variables.index(name)
            if plot.kinds[position] != "voltage":
                raise VoltageError(f"{name} in plot {plot.name!r} is a {plot.kinds[position]}")
            return plot.values[:, position]
    return None


def measure(device, plots, off_below=OFF_BELOW):
    """Largest figures of one device over every point of every plot."""
    figures = dict.fromkeys(FIGURES, -np.inf)
    for plot in plots:
        volts = {}
        for terminal, net in device.nets.items():
            column = _column(plot, net)
            if column is None:
                raise VoltageError(f"{device.name} terminal {terminal} net {net} is not in "
                                   f"plot {plot.name!r}")
            volts[terminal] = column
        drain, gate, source, bulk = (volts[t] for t in "DGSB")

        # sign so that positive turns the channel on and reverses a junction
        sign = 1.0 if device.channel == "n" else -1.0
        gate_source = sign * (gate - source)
        gate_drain = sign * (gate - drain)
        off = (gate_source < off_below) & (gate_drain < off_below)
        candidates = {
            "vgs": np.abs(gate - source),
            "vgd": np.abs(gate - drain),
            "vds": np.abs(drain - source),
            "vgb_off": np.abs(gate - bulk)[off],
            "junction_drain": sign * (drain - bulk),
            "junction_source": sign * (source - bulk),
            "junction_forward": np.maximum(sign * (bulk - drain), sign * (bulk - source)),
        }
        for name, values in candidates.items():
            if values.size:
                figures[name] = max(figures[name], float(values.max()))
    return {name: (None if value == -np.inf else value) for name, value in figures.items()}


def check(raw_path, netlist_path, cell=None, prefix="xdut", limit=LIMIT,
          junction_limit=JUNCTION_LIMIT, off_below=OFF_BELOW, bench=None,
          forward_limit=FORWARD_LIMIT, plots=None):
    """Worst terminal and junction voltages of a cell's devices in a simulation.

    Plots already read from the raw file may be passed in, so that one file
    serves several instances.
    """
    if plots is None:
        plots = read_raw(raw_path)
    cell, devices = read_netlist(netlist_path, cell, prefix, bench)

    report = Report(cell)
    for device in devices:
        figures = measure(device, plots, off_below)
        report.devices[device.name] = figures
        for name, value in figures.items():
            if value is None:
                continue
            worst = WORST[name]
            report.worst[worst] = max(report.worst.get(worst, -np.inf), value)
            bound = {"junction_drain": junction_limit, "junction_source": junction_limit,
                     "junction_forward": forward_limit}.get(name, limit)
            if value > bound:
                report.over.append((device.name, name, value, bound))
    missing = [worst for worst in dict.fromkeys(WORST.values()) if worst not in report.worst]
    if missing:
        raise VoltageError(f"no device of {cell} is ever off, so {missing[0]} "
                           "cannot be judged")
    report.worst = {worst: report.worst[worst] for worst in dict.fromkeys(WORST.values())}
    report.over_limit = len(report.over)
    return report


# ---- Selection --------------------------------------------------------------

def select(devices, gate, channel):
    """Devices whose gate is on net gate and whose source or drain is on net
    channel, both as the cell names them."""
    gate, channel = own_name(gate), own_name(channel)
    return [device for device in devices
            if device.own["G"] == gate and channel in (device.own["S"], device.own["D"])]


def count(devices):
    return sum(device.count for device in devices)


def require(found, expected, what):
    """Fails when the netlist under test holds fewer selected devices than the
    schematic."""
    if expected < 1:
        raise VoltageError(f"the schematic holds no {what}")
    if count(found) < expected:
        raise VoltageError(f"found {count(found)} {what}, the schematic has {expected}")


def worst_of(report, names, figures=("vgs", "vgd", "vds")):
    """Largest of each figure over the named devices of a report."""
    if not names:
        raise VoltageError("no device selected")
    worst = {}
    for name in names:
        if name not in report.devices:
            raise VoltageError(f"{name} is not a device of {report.cell}")
        for figure in figures:
            value = report.devices[name][figure]
            if value is None:
                raise VoltageError(f"{name} has no {figure}")
            worst[figure] = max(worst.get(figure, -np.inf), value)
    return worst


def lines(report):
    text = []
    for device, figures in report.devices.items():
        label = device.replace(".", "_")
        for name, value in figures.items():
            shown = "none" if value is None else f"{value:.6f}"
            text.append(f"{name}_v_{label} = {shown}")
    for device, name, value, bound in report.over:
        text.append(f"# over: {device} {name} {value:.6f} V past {bound:g} V")
    for name, value in report.worst.items():
        text.append(f"{name} = {value:.6f}")
    text.append(f"over_limit = {report.over_limit}")
    return text


# ---- Command ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Largest Vgs, Vgd, Vds, gate-to-bulk while off and junction reverse "
                    "voltage of every MOS device of a cell in an ngspice ASCII raw file. "
                    "Exits 1 when a figure is past its limit, 2 when it cannot check.")
    parser.add_argument("raw", help="ngspice ASCII raw file, one or more plots")
    parser.add_argument("netlist", help="SPICE netlist of the cell")
    parser.add_argument("--cell", help="subcircuit to check (default: the top one)")
    parser.add_argument("--prefix", default="xdut", help="instance of the cell in the bench")
    parser.add_argument("--bench", help="testbench netlist, for the nets on the cell's ports")
    parser.add_argument("--limit", type=float, default=LIMIT)
    parser.add_argument("--junction-limit", type=float, default=JUNCTION_LIMIT)
    parser.add_argument("--forward-limit", type=float, default=FORWARD_LIMIT)
    parser.add_argument("--off-below", type=float, default=OFF_BELOW)
    args = parser.parse_args(argv)
    try:
        report = check(args.raw, args.netlist, args.cell, args.prefix, args.limit,
                       args.junction_limit, args.off_below, args.bench, args.forward_limit)
    except (VoltageError, OSError) as error:
        print(f"FAIL {error}")
        return 2
    for line in lines(report):
        print(line)
    return 1 if report.over_limit else 0


if __name__ == "__main__":
    sys.exit(main())
