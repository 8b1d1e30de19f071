# ----------------------------------------------------------------------------
# mirror.py  Current mirrors, plain or cascoded
# ----------------------------------------------------------------------------

from layoutkit import netlist, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rows
from layoutkit.primitives.pair import _distinct, _dummy_check, _same_size
from layoutkit.tech import LayoutError

NAMES = {"ref": "MR", "out": "MO", "cascode_ref": "MCR", "cascode_out": "MCO",
         "dummy": "MD", "cascode_dummy": "MDC"}


def _roles(names, groups, dummies):
    """Groups and dummies from the role names or as given."""
    if groups is not None and names is not None:
        raise LayoutError("a mirror takes its instances from groups or from names, not both")
    if groups is None:
        names = {**NAMES, **(names or {})}
        groups = {"A": (names["ref"], names["cascode_ref"]),
                  "B": (names["out"], names["cascode_out"])}
        dummies = dummies or (names["dummy"], names["cascode_dummy"])
    groups = dict(groups)
    rows.check_groups(list(groups))
    for letter, roles in groups.items():
        if not isinstance(roles, (tuple, list)) or len(roles) != 2 or not roles[0]:
            raise LayoutError(f"group {letter} is given as (device, cascode or None)")
    if "A" not in groups:
        raise LayoutError("a mirror needs group A, its reference")
    cascoded = [letter for letter, (_, cascode) in groups.items() if cascode]
    if cascoded and len(cascoded) != len(groups):
        raise LayoutError("either every group of the mirror has a cascode or none has")
    if dummies is None:
        dummies = (NAMES["dummy"], NAMES["cascode_dummy"] if cascoded else None)
    dummies = tuple(dummies)
    if len(dummies) != 2 or not dummies[0]:
        raise LayoutError("dummies are given as (dummy, cascode dummy or None)")
    if cascoded and not dummies[1]:
        raise LayoutError("the cascode row needs a dummy of its own")
    if not cascoded and dummies[1]:
        raise LayoutError(f"dummy {dummies[1]} has no cascode row to stand in")
    instances = [name for roles in groups.values() for name in roles if name]
    _distinct(instances + [name for name in dummies if name])
    return groups, dummies, bool(cascoded)


def _row_units(pattern, found, dummy):
    units = []
    for letter in pattern:
        device = dummy if letter == "D" else found[letter]
        finger = round(device.w / device.nf, 6)
        units.append(rows.Unit(letter, tech.model_name(device.model), finger, device.l,
                               device.nf, device.nets["G"], device.nets["S"], device.nets["D"]))
    return units


def plan(netlist_path, cell, pattern, kit=tech.KIT, names=None, groups=None, dummies=None):
    """Check every input and return the units of both rows, drawing nothing.
    The upper row is empty when no group has a cascode."""
    tech.require_kit(kit)
    groups, dummies, cascoded = _roles(names, groups, dummies)
    _, pins, devices = netlist.read(netlist_path, cell)
    lower = {letter: netlist.instance(devices, pair[0]) for letter, pair in groups.items()}
    lower_dummy = netlist.instance(devices, dummies[0])
    upper, upper_dummy = {}, None
    if cascoded:
        upper = {letter: netlist.instance(devices, pair[1]) for letter, pair in groups.items()}
        upper_dummy = netlist.instance(devices, dummies[1])
    for letter in groups:
        rows.check_device(lower[letter], groups[letter][0])
        if cascoded:
            rows.check_device(upper[letter], groups[letter][1])
    rows.check_device(lower_dummy, dummies[0])
    if cascoded:
        rows.check_device(upper_dummy, dummies[1])

    # one size for each row, one well and one bulk for both
    for letter in groups:
        _same_size(lower["A"], lower[letter], (groups["A"][0], groups[letter][0]))
    _same_size(lower["A"], lower_dummy, (groups["A"][0], dummies[0]))
    if cascoded:
        for letter in groups:
            _same_size(upper["A"], upper[letter], (groups["A"][1], groups[letter][1]))
        _same_size(upper["A"], upper_dummy, (groups["A"][1], dummies[1]))
        model = tech.model_name(lower["A"].model)
        cascode_model = tech.model_name(upper["A"].model)
        if tech.MOS[model]["well"] != tech.MOS[cascode_model]["well"]:
            raise LayoutError(f"cascodes of {cascode_model} cannot stand on mirror devices "
                              f"of {model}, because every device of the mirror must be "
                              "of one type")
    everything = list(lower.values()) + list(upper.values()) + [lower_dummy]
    everything += [upper_dummy] if cascoded else []
    bulk = lower["A"].nets["B"]
    if any(d.nets["B"] != bulk for d in everything):
        raise LayoutError("every device of the mirror must share one bulk net")
    _dummy_check(lower_dummy, dummies[0], bulk)
    if cascoded:
        _dummy_check(upper_dummy, dummies[1], bulk)
        if any(upper[letter].m != lower[letter].m for letter in groups):
            raise LayoutError("each cascode needs as many units as the device below it")

    rows.check_pattern(pattern, {**{k: d.m for k, d in lower.items()}, "D": lower_dummy.m})
    if not cascoded:
        return pins, bulk, _row_units(pattern, lower, lower_dummy), []
    rows.check_pattern(pattern, {**{k: d.m for k, d in upper.items()}, "D": upper_dummy.m})
    return (pins, bulk, _row_units(pattern, lower, lower_dummy),
            _row_units(pattern, upper, upper_dummy))


def place(layout, netlist_path, cell, pattern, x=0.0, y=0.0, kit=tech.KIT, names=None,
          groups=None, dummies=None):
    """Draw the mirror into a cell with its first tap at x and the lowest track
    edge of its lower row at y, without straps or pins."""
    _, bulk, lower, upper = plan(netlist_path, cell, pattern, kit, names, groups, dummies)
    return _place(layout, bulk, lower, upper, x, y)


def _place(layout, bulk, lower, upper, x, y):
    placed = [rows.place_row(layout, lower, bulk, x, y)]

    # the cascode row starts one gap above the first row's gate tracks
    if upper:
        placed.append(rows.place_row(layout, upper, bulk, x,
                                     tech.snap(placed[0].top + rows.ROW_GAP)))
    return placed


def draw(netlist_path, cell, pattern, kit=tech.KIT, names=None, groups=None, dummies=None):
    """Mirror devices in the row next to the rail, cascodes in the row beyond it."""
    pins, bulk, lower, upper = plan(netlist_path, cell, pattern, kit, names, groups, dummies)
    layout = Cell(cell)
    placed = _place(layout, bulk, lower, upper, 0.0, 0.0)
    rows.connect(layout, placed, pins)
    return layout
