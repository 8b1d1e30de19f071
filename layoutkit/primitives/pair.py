# ----------------------------------------------------------------------------
# pair.py  Interdigitated pairs and rows of matched groups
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


def _same_model(first, second, names):
    if tech.model_name(first.model) != tech.model_name(second.model):
        raise LayoutError(f"{names[0]} and {names[1]} differ in model, and one row holds "
                          "one device model")


def _distinct(names):
    seen = set()
    for name in names:
        if name.upper() in seen:
            raise LayoutError(f"instance {name} is named twice in one primitive")
        seen.add(name.upper())


def plan(netlist_path, cell, pattern, kit=tech.KIT, a="MA", b="MB", dummy="MD",
         groups=None, matched=True):
    """Check every input and return the units of the row, drawing nothing."""
    tech.require_kit(kit)
    groups = dict(groups) if groups is not None else {"A": a, "B": b}
    rows.check_groups(list(groups))
    _distinct(list(groups.values()) + [dummy])
    _, pins, devices = netlist.read(netlist_path, cell)
    found = {letter: netlist.instance(devices, name) for letter, name in groups.items()}
    device_d = netlist.instance(devices, dummy)
    for letter, device in found.items():
        rows.check_device(device, groups[letter])
    rows.check_device(device_d, dummy)

    # sizes, one bulk and shorted dummies
    first = next(iter(groups))
    reference = found[first]
    compare = _same_size if matched else _same_model
    for letter, device in found.items():
        if letter != first:
            compare(reference, device, (groups[first], groups[letter]))
    compare(reference, device_d, (groups[first], dummy))
    bulk = reference.nets["B"]
    for letter, device in found.items():
        if device.nets["B"] != bulk:
            raise LayoutError(f"{groups[first]} and {groups[letter]} must share one bulk net")
    _dummy_check(device_d, dummy, bulk)
    counts = {letter: device.m for letter, device in found.items()}
    rows.check_pattern(pattern, {**counts, "D": device_d.m})

    units = []
    for letter in pattern:
        device = device_d if letter == "D" else found[letter]
        model = tech.model_name(device.model)
        finger = round(device.w / device.nf, 6)
        units.append(rows.Unit(letter, model, finger, device.l, device.nf,
                               device.nets["G"], device.nets["S"], device.nets["D"]))
    return pins, bulk, units


def place(layout, netlist_path, cell, pattern, x=0.0, y=0.0, kit=tech.KIT, a="MA", b="MB",
          dummy="MD", groups=None, matched=True):
    """Draw the row into a cell with its first tap at x and its lowest track edge
    at y, without straps or pins."""
    _, bulk, units = plan(netlist_path, cell, pattern, kit, a, b, dummy, groups, matched)
    return [rows.place_row(layout, units, bulk, x, y)]


def draw(netlist_path, cell, pattern, kit=tech.KIT, a="MA", b="MB", dummy="MD",
         groups=None, matched=True):
    """One row of groups with a dummy at each end, tracks below and above."""
    pins, bulk, units = plan(netlist_path, cell, pattern, kit, a, b, dummy, groups, matched)
    layout = Cell(cell)
    placed = [rows.place_row(layout, units, bulk)]
    rows.connect(layout, placed, pins)
    return layout
