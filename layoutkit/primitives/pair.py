# ----------------------------------------------------------------------------
# pair.py  Interdigitated differential pairs
# ----------------------------------------------------------------------------

from layoutkit import netlist, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rows
from layoutkit.tech import LayoutError


def _dummy_check(device, name, bulk):
    nets = set(device.nets.values())
    if nets != {bulk}:
        raise LayoutError(f"dummy {name} must have every terminal on the bulk net {bulk}")


def _same_size(first, second, names):
    if (first.model, first.w, first.l, first.nf) != (second.model, second.w, second.l, second.nf):
        raise LayoutError(f"{names[0]} and {names[1]} differ in model or size, so they "
                          "cannot be drawn as one matched row")


def plan(netlist_path, cell, pattern, kit=tech.KIT, a="MA", b="MB", dummy="MD"):
    """Check every input and return the units of the row, drawing nothing."""
    tech.require_kit(kit)
    _, pins, devices = netlist.read(netlist_path, cell)
    device_a = netlist.instance(devices, a)
    device_b = netlist.instance(devices, b)
    device_d = netlist.instance(devices, dummy)
    model, finger = rows.check_device(device_a, a)
    rows.check_device(device_b, b)
    rows.check_device(device_d, dummy)
    _same_size(device_a, device_b, (a, b))
    _same_size(device_a, device_d, (a, dummy))
    bulk = device_a.nets["B"]
    if device_b.nets["B"] != bulk:
        raise LayoutError(f"{a} and {b} must share one bulk net")
    _dummy_check(device_d, dummy, bulk)
    rows.check_pattern(pattern, {"A": device_a.m, "B": device_b.m, "D": device_d.m})

    units = []
    for letter in pattern:
        device = {"A": device_a, "B": device_b, "D": device_d}[letter]
        units.append(rows.Unit(letter, model, finger, device.l, device.nf,
                               device.nets["G"], device.nets["S"], device.nets["D"]))
    return pins, bulk, units


def draw(netlist_path, cell, pattern, kit=tech.KIT, a="MA", b="MB", dummy="MD"):
    """One row of A and B units with a dummy at each end, tracks below and above."""
    pins, bulk, units = plan(netlist_path, cell, pattern, kit, a, b, dummy)
    layout = Cell(cell)
    row = rows.draw_row(layout, units, bulk, 0.0)
    rows.connect(layout, [row], pins)
    return layout
