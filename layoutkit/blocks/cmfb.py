# ----------------------------------------------------------------------------
# cmfb.py  Switched-capacitor CMFB with its switch pairs
# ----------------------------------------------------------------------------

from pathlib import Path

from layoutkit import netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import mim_array, rings, rows, tgate
from layoutkit.tech import LayoutError

CELL = "cmfb"
CAPS = "cmfb_caps"
GROUND = "VSS"

# Cc units A, a and Cs units B, b each centred on the one row
GROUPS = {"A": ["CCP", "CCN"], "B": ["CSP", "CSN"]}
PATTERN = ["ABaabA"]
DUMMY = "CD"

# Switch pairs from the bottom. The pairs on bottom plates sit low, next to
# the array's metal3 buses, and those on top plates high, next to its metal4
# buses.
PAIRS = [4, 2, 1, 3]
SWITCH_PATTERN = "DABBAD"

CHANNEL_GAP = 0.80       # array edge to the outermost strap
TURN_INSET = 0.50        # array edge to the via3 of a bottom-plate bus
PIN_LENGTH = 1.00
TIE_HEIGHT = 4.00        # metal1 from the outer ring to the array's tap ring


# ---- Plan -------------------------------------------------------------------

def _roles(pair):
    groups = {"A": (f"MN{pair}A", f"MP{pair}A"), "B": (f"MN{pair}B", f"MP{pair}B")}
    return groups, (f"MN{pair}D", f"MP{pair}D")


def _check(netlist_path, name):
    """Ports and devices of the cell, every device placed by some pair."""
    _, ports, devices = netlist.read(netlist_path, name)
    placed = set()
    for pair in PAIRS:
        groups, dummies = _roles(pair)
        placed |= {instance for roles in groups.values() for instance in roles}
        placed |= set(dummies)
    extra = sorted(set(devices) - placed)
    if extra:
        raise LayoutError(f"the netlist has devices that the layout does not place: "
                          f"{', '.join(extra)}")
    return ports


# ---- Capacitor array --------------------------------------------------------

def _array(netlist_path):
    """The MIM array with its pins turned into labels, and its buses by net
    as (layer, y, width, left end)."""
    array = mim_array.draw(netlist_path, CAPS, GROUPS, PATTERN, dummy=DUMMY)
    buses, tap = {}, None
    for net, shapes in array.pins.items():
        for layer, shape in shapes:
            if net == GROUND:
                tap = shape
            else:
                buses[net] = (layer, shape.center().y, shape.height(), shape.left)

    # Only the cell's own ports carry pins, so the array keeps its labels alone.
    for layer in tech.PIN.values():
        array.top.shapes(array.layout.layer(*layer)).clear()
    array.pins = {}
    if tap is None:
        raise LayoutError(f"the array {CAPS} has no {GROUND} tap ring")
    return array, buses, tap


# ---- Switches ---------------------------------------------------------------

def _switches(netlist_path, name):
    """The four pairs stacked with their straps on the left."""
    cell = Cell(name + "_switches")
    placed, y = [], 0.0
    for pair in PAIRS:
        groups, dummies = _roles(pair)
        new = tgate.place(cell, netlist_path, name, SWITCH_PATTERN, y=y, groups=groups,
                          dummies=dummies)
        placed += new
        y = tech.snap(new[-1].top + rows.ROW_GAP)
    columns = rows.connect(cell, placed, [])
    return cell, placed, columns


def _spans(placed, columns):
    """Lowest and highest track of every strapped net."""
    spans = {}
    for row in placed:
        for net, y in {**row.sd_tracks, **row.gate_tracks}.items():
            if net in columns:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
    return spans


# ---- Plate routing ----------------------------------------------------------

def _plates(cell, buses, columns, spans, array_right):
    """Each bus runs on past the array to its net's strap, the metal3 buses
    of the bottom plates turning up to metal4 first, so no bus crosses a strap."""
    for net, (layer, y, width, left) in buses.items():
        if net not in columns:
            raise LayoutError(f"plate net {net} reaches no switch")
        x = columns[net]
        start = left
        if layer == "met3":
            turn = tech.snap(array_right - TURN_INSET)
            route.hwire(cell, "met3", y, left, turn, width)
            route.via(cell, "met3", turn, y)
            start = turn
        route.hwire(cell, "met4", y, start, x, width)
        _, size, space, below, above = tech.CUTS["met3"]
        cuts = max(1, route.cut_count(width, size, space, max(below, above)))
        route.via(cell, "met3", x, y, rows=cuts)
        low, high = spans[net]
        route.vwire(cell, "met3", x, min(low, y), max(high, y), rows.STRAP_WIDTH)
        spans[net] = (min(low, y), max(high, y))


# ---- Drawing ----------------------------------------------------------------

def draw(netlist_path, name=CELL):
    """The MIM array on the left, the switch pairs on its right with their
    straps between, all in one p-tap ring with the ports on its top and bottom."""
    netlist_path = Path(netlist_path)
    ports = _check(netlist_path, name)
    array, buses, tap = _array(netlist_path)
    switches, placed, columns = _switches(netlist_path, name)

    # switches right of the array, centred on it
    box, other = array.extent(), switches.extent()
    dx = tech.snap(box.right + CHANNEL_GAP - other.left)
    dy = tech.snap(box.center().y - other.center().y)
    inner = Cell(name + "_core")
    inner.merge(array)
    inner.merge(switches, dx, dy)
    placed = [rows.moved(row, dx, dy) for row in placed]
    columns = {net: tech.snap(x + dx) for net, x in columns.items()}
    spans = _spans(placed, columns)

    _plates(inner, buses, columns, spans, box.right)
    rows.label(inner, placed, ports)

    layout = rings.substrate_ring(inner, name, GROUND)
    _ground(layout, tap, columns, spans)
    _ports(layout, ports, columns, spans)
    unpinned = [port for port in ports if port not in layout.pins]
    if unpinned:
        raise LayoutError(f"ports {', '.join(unpinned)} got no pin")
    return layout


def _ground(layout, tap, columns, spans):
    """The ground strap down onto the ring's bottom side, and the array's tap
    ring tied across to the ring's left side in metal1."""
    edge = layout.extent()
    ring_y = tech.snap(edge.bottom + tech.IMPLANT_ENCLOSURE + rings.TAP_WIDTH / 2)
    x = columns[GROUND]
    route.vwire(layout, "met3", x, ring_y, spans[GROUND][1], rows.STRAP_WIDTH)
    route.stack(layout, x, ring_y, "met1", "met3")

    ring_x = tech.snap(edge.left + tech.IMPLANT_ENCLOSURE + rings.TAP_WIDTH / 2)
    middle = tech.snap(tap.center().y)
    layout.box("met1", ring_x, tech.snap(middle - TIE_HEIGHT / 2), tap.right,
               tech.snap(middle + TIE_HEIGHT / 2))


def _ports(layout, ports, columns, spans):
    """Every strapped port runs up or down to the nearer edge, with its pin there."""
    edge = layout.extent()
    middle = edge.center().y
    for net in ports:
        if net == GROUND:
            continue
        if net not in columns:
            raise LayoutError(f"port {net} has no strap")
        x = columns[net]
        low, high = spans[net]
        half = rows.STRAP_WIDTH / 2
        if (low + high) / 2 >= middle:
            route.vwire(layout, "met3", x, low, edge.top, rows.STRAP_WIDTH)
            layout.pin(net, "met3", x - half, edge.top - PIN_LENGTH, x + half, edge.top)
        else:
            route.vwire(layout, "met3", x, edge.bottom, high, rows.STRAP_WIDTH)
            layout.pin(net, "met3", x - half, edge.bottom, x + half, edge.bottom + PIN_LENGTH)
