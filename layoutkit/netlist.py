# ----------------------------------------------------------------------------
# netlist.py  Device sizes from xschem netlists
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from layoutkit.tech import LayoutError

TERMINALS = {"nfet": "DGSB", "pfet": "DGSB", "cap_mim": "CB", "res": "ABS"}
PARAMETERS = ("W", "L", "NF", "M", "MF")


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    nf: int
    m: int


def _terminals(model):
    for prefix, names in TERMINALS.items():
        if model.lower().removeprefix("sky130_fd_pr__").startswith(prefix):
            return names
    return None


class _KitDevices(kdb.NetlistSpiceReaderDelegate):
    """Reads calls of the kit's subcircuits as devices with their sizes."""

    def wants_subcircuit(self, name):
        return name.lower().startswith("sky130_fd_pr__")

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X":
            return super().element(circuit, element, name, model, value, nets, params)
        terminals = _terminals(model)
        if terminals is None or len(nets) != len(terminals):
            raise LayoutError(f"instance {name} of {model} has {len(nets)} terminals")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = kdb.DeviceClass()
            device_class.name = model
            for terminal in terminals:
                device_class.add_terminal(kdb.DeviceTerminalDefinition(terminal))
            for parameter in PARAMETERS:
                device_class.add_parameter(kdb.DeviceParameterDefinition(parameter, "", 1.0))
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(terminals, nets):
            device.connect_terminal(terminal, net)
        for key, number in params.items():
            if device_class.has_parameter(key):
                device.set_parameter(key, number)
        return True


# ---- Reading ----------------------------------------------------------------

def read(path, cell=None):
    """Devices of one subcircuit of an xschem netlist, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} not found")
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(_KitDevices()))
    except RuntimeError as error:
        raise LayoutError(f"netlist {path} cannot be read: {error}") from error

    circuits = list(netlist.each_circuit_top_down())
    if cell is not None:
        circuits = [c for c in circuits if c.name.lower() == cell.lower()]
    if not circuits:
        raise LayoutError(f"netlist {path} has no subcircuit {cell or ''}".rstrip())
    circuit = circuits[0]

    devices = {}
    for device in circuit.each_device():
        model = device.device_class().name.lower().removeprefix("sky130_fd_pr__")
        terminals = device.device_class().terminal_definitions()
        nets = {t.name: device.net_for_terminal(t.id()).name for t in terminals}
        multiplier = device.parameter("M")
        devices[device.name.upper()] = Device(
            name=device.name.upper(), model=model, nets=nets,
            w=round(device.parameter("W"), 6), l=round(device.parameter("L"), 6),
            nf=int(round(device.parameter("NF"))), m=int(round(multiplier)))
    pins = [pin.name() for pin in circuit.each_pin()]
    return circuit.name, pins, devices


def instance(devices, name):
    try:
        return devices[name.upper()]
    except KeyError:
        raise LayoutError(f"the netlist has no instance {name}") from None
