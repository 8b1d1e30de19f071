# ----------------------------------------------------------------------------
# tgate.py  Matched pairs of CMOS transmission gates
# ----------------------------------------------------------------------------

from layoutkit import netlist, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rows
from layoutkit.primitives.pair import _distinct, _dummy_check
from layoutkit.tech import LayoutError

GROUPS = {"A": ("MNA", "MPA"), "B": ("MNB", "MPB")}
DUMMIES = ("MND", "MPD")


# ---- Checks -----------------------------------------------------------------

def _roles(groups, dummies):
    groups = dict(GROUPS if groups is None else groups)
    dummies = tuple(DUMMIES if dummies is None else dummies)
    if len(groups) != 2:
        raise LayoutError(f"a transmission-gate pair has two groups, A and B, not {len(groups)}")
    rows.check_groups(list(groups))
    for letter, roles in groups.items():
        if not isinstance(roles, (tuple, list)) or len(roles) != 2:
            raise LayoutError(f"group {letter} is given as (nfet, pfet)")
        if not roles[0] or not roles[1]:
            raise LayoutError(f"group {letter} is empty: it needs an nfet and a pfet instance")
    if len(dummies) != 2 or not dummies[0] or not dummies[1]:
        raise LayoutError("dummies are given as (nfet dummy, pfet dummy)")
    _distinct([name for roles in groups.values() for name in roles] + list(dummies))
    return groups, dummies


def _type(device, name, well):
    model = tech.model_name(device.model)
    if tech.MOS[model]["well"] != well:
        kind = "a pfet" if well else "an nfet"
        raise LayoutError(f"{name} is {model}, but its place in the gate needs {kind}")


def _same_size(first, second, names, units=True):
    """Same model and unit size, and with units the same count of units."""
    def size(device):
        return (tech.model_name(device.model), device.w, device.l, device.nf,
                device.m if units else None)

    if size(first) != size(second):
        raise LayoutError(f"{names[0]} and {names[1]} differ in model or size, so the two "
                          "gates of the pair would not match")


def _signal_nets(nfet, pfet, names):
    nets = {nfet.nets["S"], nfet.nets["D"]}
    if len(nets) != 2:
        raise LayoutError(f"{names[0]} has source and drain on one net {nfet.nets['S']}")
    if {pfet.nets["S"], pfet.nets["D"]} != nets:
        raise LayoutError(f"{names[0]} and {names[1]} do not share their two signal nets "
                          f"({', '.join(sorted(nets))} against "
                          f"{', '.join(sorted({pfet.nets['S'], pfet.nets['D']}))})")


# ---- Plan -------------------------------------------------------------------

def _units(pattern, found, dummy, side):
    """Units of one row. Each pfet takes the source and drain of its nfet, so
    both rows meet the signal nets in the same order."""
    units = []
    for letter in pattern:
        if letter == "D":
            device, source, drain = dummy, dummy.nets["S"], dummy.nets["D"]
        else:
            device, nfet = found[letter][side], found[letter][0]
            source, drain = nfet.nets["S"], nfet.nets["D"]
        finger = round(device.w / device.nf, 6)
        units.append(rows.Unit(letter, tech.model_name(device.model), finger, device.l,
                               device.nf, device.nets["G"], source, drain))
    return units


def plan(netlist_path, cell, pattern, kit=tech.KIT, groups=None, dummies=None):
    """Check every input and return the pins, the nfet row and the pfet row as
    (bulk, units), drawing nothing."""
    tech.require_kit(kit)
    groups, dummies = _roles(groups, dummies)
    _, pins, devices = netlist.read(netlist_path, cell)
    found = {letter: (netlist.instance(devices, roles[0]), netlist.instance(devices, roles[1]))
             for letter, roles in groups.items()}
    dummy_n = netlist.instance(devices, dummies[0])
    dummy_p = netlist.instance(devices, dummies[1])

    # types and sizes of every device
    for letter, (nfet, pfet) in found.items():
        _type(nfet, groups[letter][0], None)
        _type(pfet, groups[letter][1], "nwell")
        rows.check_device(nfet, groups[letter][0])
        rows.check_device(pfet, groups[letter][1])
    _type(dummy_n, dummies[0], None)
    _type(dummy_p, dummies[1], "nwell")
    rows.check_device(dummy_n, dummies[0])
    rows.check_device(dummy_p, dummies[1])
    first, second = groups
    for side, dummy in ((0, dummy_n), (1, dummy_p)):
        _same_size(found[first][side], found[second][side],
                   (groups[first][side], groups[second][side]))
        _same_size(found[first][side], dummy, (groups[first][side], dummies[side]),
                   units=False)

    # signal nets, clocks and bulks
    for letter, (nfet, pfet) in found.items():
        _signal_nets(nfet, pfet, groups[letter])
    clock = {found[letter][0].nets["G"] for letter in groups}
    clock_bar = {found[letter][1].nets["G"] for letter in groups}
    if len(clock) != 1:
        raise LayoutError(f"the nfet gates of the pair sit on {', '.join(sorted(clock))}, "
                          "not on one clock net")
    if len(clock_bar) != 1:
        raise LayoutError(f"the pfet gates of the pair sit on {', '.join(sorted(clock_bar))}, "
                          "not on one inverted clock net")
    if clock == clock_bar:
        raise LayoutError(f"nfet and pfet gates share the net {clock.pop()}, so the gate "
                          "would never be fully on")
    bulk_n = {found[letter][0].nets["B"] for letter in groups} | {dummy_n.nets["B"]}
    bulk_p = {found[letter][1].nets["B"] for letter in groups} | {dummy_p.nets["B"]}
    if len(bulk_n) != 1 or len(bulk_p) != 1:
        raise LayoutError("the nfets of the pair must share one bulk net, and so must the pfets")
    bulk_n, bulk_p = bulk_n.pop(), bulk_p.pop()
    if bulk_n == bulk_p:
        raise LayoutError(f"nfets and pfets both have their bulk on {bulk_n}")
    _dummy_check(dummy_n, dummies[0], bulk_n)
    _dummy_check(dummy_p, dummies[1], bulk_p)

    # one pattern for both rows
    rows.check_pattern(pattern, {**{letter: found[letter][0].m for letter in groups},
                                 "D": dummy_n.m})
    rows.check_pattern(pattern, {**{letter: found[letter][1].m for letter in groups},
                                 "D": dummy_p.m})
    return (pins, (bulk_n, _units(pattern, found, dummy_n, 0)),
            (bulk_p, _units(pattern, found, dummy_p, 1)))


# ---- Drawing ----------------------------------------------------------------

def _place(layout, nmos, pmos, x, y):
    placed = [rows.place_row(layout, nmos[1], nmos[0], x, y)]

    # pfet row above the nfet row's clock track
    placed.append(rows.place_row(layout, pmos[1], pmos[0], x,
                                 tech.snap(placed[0].top + rows.ROW_GAP)))
    return placed


def place(layout, netlist_path, cell, pattern, x=0.0, y=0.0, kit=tech.KIT, groups=None,
          dummies=None):
    """Draw the pair into a cell with its first tap at x and the lowest track edge
    of the nfet row at y, without straps or pins."""
    _, nmos, pmos = plan(netlist_path, cell, pattern, kit, groups, dummies)
    return _place(layout, nmos, pmos, x, y)


def draw(netlist_path, cell, pattern, kit=tech.KIT, groups=None, dummies=None):
    """nfet row with its p-taps below, pfet row in its n-well with n-taps above."""
    pins, nmos, pmos = plan(netlist_path, cell, pattern, kit, groups, dummies)
    layout = Cell(cell)
    placed = _place(layout, nmos, pmos, 0.0, 0.0)
    rows.connect(layout, placed, pins)
    return layout
