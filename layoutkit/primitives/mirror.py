# ----------------------------------------------------------------------------
# mirror.py  Cascode current mirrors
# ----------------------------------------------------------------------------

from layoutkit import netlist, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rows
from layoutkit.primitives.pair import _dummy_check, _same_size
from layoutkit.tech import LayoutError

NAMES = {"ref": "MR", "out": "MO", "cascode_ref": "MCR", "cascode_out": "MCO",
         "dummy": "MD", "cascode_dummy": "MDC"}


def plan(netlist_path, cell, pattern, kit=tech.KIT, names=None):
    """Check every input and return the units of both rows, drawing nothing."""
    names = {**NAMES, **(names or {})}
    tech.require_kit(kit)
    _, pins, devices = netlist.read(netlist_path, cell)
    found = {role: netlist.instance(devices, name) for role, name in names.items()}
    for role, device in found.items():
        rows.check_device(device, names[role])
    model = tech.model_name(found["ref"].model)
    if any(tech.model_name(d.model) != model for d in found.values()):
        raise LayoutError("every device of the mirror must be of one model")
    _same_size(found["ref"], found["out"], (names["ref"], names["out"]))
    _same_size(found["ref"], found["dummy"], (names["ref"], names["dummy"]))
    _same_size(found["cascode_ref"], found["cascode_out"],
               (names["cascode_ref"], names["cascode_out"]))
    _same_size(found["cascode_ref"], found["cascode_dummy"],
               (names["cascode_ref"], names["cascode_dummy"]))
    bulk = found["ref"].nets["B"]
    if any(d.nets["B"] != bulk for d in found.values()):
        raise LayoutError("every device of the mirror must share one bulk net")
    _dummy_check(found["dummy"], names["dummy"], bulk)
    _dummy_check(found["cascode_dummy"], names["cascode_dummy"], bulk)
    if found["cascode_ref"].m != found["ref"].m or found["cascode_out"].m != found["out"].m:
        raise LayoutError("each cascode needs as many units as the device below it")
    rows.check_pattern(pattern, {"A": found["ref"].m, "B": found["out"].m,
                                 "D": found["dummy"].m})
    rows.check_pattern(pattern, {"A": found["cascode_ref"].m, "B": found["cascode_out"].m,
                                 "D": found["cascode_dummy"].m})

    def row_units(ref, out, dummy):
        units = []
        for letter in pattern:
            device = {"A": found[ref], "B": found[out], "D": found[dummy]}[letter]
            finger = round(device.w / device.nf, 6)
            units.append(rows.Unit(letter, model, finger, device.l, device.nf,
                                   device.nets["G"], device.nets["S"], device.nets["D"]))
        return units

    lower = row_units("ref", "out", "dummy")
    upper = row_units("cascode_ref", "cascode_out", "cascode_dummy")
    return pins, bulk, lower, upper


def draw(netlist_path, cell, pattern, kit=tech.KIT, names=None):
    """Mirror devices in the row next to the rail, cascodes in the row beyond it."""
    pins, bulk, lower, upper = plan(netlist_path, cell, pattern, kit, names)
    layout = Cell(cell)
    first = rows.draw_row(layout, lower, bulk, 0.0)

    # the cascode row starts one gap above the first row's gate tracks
    probe = Cell(cell + "_probe")
    trial = rows.draw_row(probe, upper, bulk, 0.0)
    y = tech.snap(first.top + rows.ROW_GAP - trial.bottom)
    second = rows.draw_row(layout, upper, bulk, y)
    rows.connect(layout, [first, second], pins)
    return layout
