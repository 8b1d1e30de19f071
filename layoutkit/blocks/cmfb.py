# ----------------------------------------------------------------------------
# cmfb.py  Switched-capacitor CMFB with its switch pairs
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from layoutkit import netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import mim_array, rings, rows, tgate
from layoutkit.tech import LayoutError

CELL = "cmfb"
CAPS = "cmfb_caps"
GROUND = "VSS"
SUPPLY = "VDD"

# Cc units A, a and Cs units B, b each centred on the one row, the P units
# mirrored by the N units about its middle. The two units of one Cc sit side
# by side, so each output's top-plate join reaches only half the row.
GROUPS = {"A": ["CCP", "CCN"], "B": ["CSP", "CSN"]}
PATTERN = ["AABbaa"]
DUMMY = "CD"


@dataclass(frozen=True)
class Block:
    left: int            # pair drawn mirrored left of the gap
    right: int           # pair right of the gap
    rise: int            # right pair off the left one, in tracks, away from the array
    straps: tuple        # strap order in the gap
    levels: dict         # channel level where each plate net meets its strap


# Pairs on top plates sit above the array, those on bottom plates below it.
# Signals leave each pair into the gap between the two, clocks and supplies
# leave on the outer side. The rises keep the feeds of the two pairs off each
# other's tracks.
TOP = Block(1, 3, 2, ("CSPT", "OUTP", "VCMO", "OUTN", "CSNT"),
            {"CSPT": 0, "CSNT": 0, "OUTP": 1, "OUTN": 1})
BOTTOM = Block(2, 4, 3, ("CSPB", "VBN", "CMC", "CSNB"), {"CMC": 0, "CSPB": 1, "CSNB": 1})

# The nfet row of a pair has its P switch at the ends and the pfet row its N
# switch, so the P and N plates have the same neighbours on their tracks.
NFET_PATTERN = "DABBAD"
PFET_PATTERN = "DBAABD"

LEVEL_GAP = 1.00         # frame edge to the first channel level
LEVEL_PITCH = 1.20
JOIN_WIDTH = 0.30        # metal across a channel level
BLOCK_GAP = 0.80         # last channel level to the nearest track
STRAP_OFFSET = 1.00      # end strap of a gap to its pair
STRAP_PITCH = 1.20       # straps in a gap
OUTER_OFFSET = 0.80      # pair end to its ground strap, and on to its supply strap
COLUMN_GAP = 0.80        # frame to the first clock column
COLUMN_PITCH = 0.80
SUPPLY_GAP = 0.80        # outermost row to the supply line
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
    for block in (TOP, BOTTOM):
        for pair in (block.left, block.right):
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
    """The MIM array without buses, the ends of its plates and its tap ring."""
    array, _, plates = mim_array.unrouted(netlist_path, CAPS, GROUPS, PATTERN, dummy=DUMMY)
    tap = None
    for net, shapes in array.pins.items():
        for _, shape in shapes:
            if net == GROUND:
                tap = shape

    # Only the cell's own ports carry pins, so the array keeps its labels alone.
    for layer in tech.PIN.values():
        array.top.shapes(array.layout.layer(*layer)).clear()
    array.pins = {}
    if tap is None:
        raise LayoutError(f"the array {CAPS} has no {GROUND} tap ring")
    return array, plates, tap


# ---- Switch pairs -----------------------------------------------------------

@dataclass
class Pair:
    cell: Cell
    rows: list           # nfet row and pfet row in the pair's own coordinates
    clocks: tuple        # gate nets of the nfet row and the pfet row
    x0: float = 0.0      # gap-side end
    y0: float = 0.0      # track edge nearest the array
    mirror: bool = False  # runs leftwards from x0
    flip: bool = False   # runs downwards from y0

    def x(self, value):
        return tech.snap(self.x0 - value if self.mirror else self.x0 + value)

    def y(self, value):
        return tech.snap(self.y0 - value if self.flip else self.y0 + value)

    @property
    def end(self):
        return max(row.right for row in self.rows)

    def outward(self, distance):
        """x at a distance past the pair's outer end."""
        return self.x(self.end + distance)


def _pair(netlist_path, name, pair, ports, rise):
    """Both rows of a pair with shielded clock tracks, drawn from the origin."""
    groups, dummies = _roles(pair)
    _, nmos, _ = tgate.plan(netlist_path, name, NFET_PATTERN, groups=groups, dummies=dummies)
    _, _, pmos = tgate.plan(netlist_path, name, PFET_PATTERN, groups=groups, dummies=dummies)
    clocks = tuple(next(unit.gate for unit in units if unit.label != "D")
                   for _, units in (nmos, pmos))
    cell = Cell(f"{name}_pair{pair}")
    low = rows.place_row(cell, nmos[1], nmos[0], 0.0, tech.snap(rise * rows.TRACK_PITCH),
                         shielded={clocks[0]})
    high = rows.place_row(cell, pmos[1], pmos[0], 0.0, tech.snap(low.top + rows.ROW_GAP),
                          shielded={clocks[1]})
    rows.label(cell, [low, high], ports)
    return Pair(cell, [low, high], clocks)


def _place(layout, pair, x0, y0, mirror, flip):
    code = {(False, False): kdb.DTrans.R0, (True, False): kdb.DTrans.M90,
            (False, True): kdb.DTrans.M0, (True, True): kdb.DTrans.R180}[mirror, flip]
    pair.x0, pair.y0, pair.mirror, pair.flip = x0, y0, mirror, flip
    holder = layout.layout.create_cell(pair.cell.name)
    holder.copy_tree(pair.cell.top)
    layout.top.insert(kdb.DCellInstArray(holder.cell_index(),
                                         kdb.DTrans(code, kdb.DVector(x0, y0))))
    layout.top.flatten(-1, True)


def _signal_tracks(pair):
    """Tracks fed from the gap as (net, y), supplies and clocks left out."""
    found = []
    for row in pair.rows:
        for net, y in list(row.sd_tracks.items()) + list(row.gate_tracks.items()):
            if net not in (GROUND, SUPPLY) and net not in pair.clocks:
                found.append((net, pair.y(y)))
    return found


# ---- Gap between a block's pairs --------------------------------------------

def _strap_columns(block, ends):
    """x of each strap in the gap, at an even pitch and centred between the
    plates of the end straps' nets."""
    first, last = block.straps[0], block.straps[-1]
    for net in (first, last):
        if len(ends.get(net, [])) != 1:
            raise LayoutError(f"plate net {net} leaves the array {len(ends.get(net, []))} "
                              "times, and the gap is centred between the single plates of "
                              "its end straps' nets")
    middle = (ends[first][0] + ends[last][0]) / 2
    offset = (len(block.straps) - 1) / 2
    return {net: tech.snap(middle + (index - offset) * STRAP_PITCH)
            for index, net in enumerate(block.straps)}


def _feeds(layout, left, right, columns):
    """Metal2 from every signal track of both pairs to its strap. Returns the
    y of the vias on each strap."""
    vias, taken = {}, []
    for pair, side in ((left, -1), (right, 1)):
        for net, y in _signal_tracks(pair):
            if net not in columns:
                raise LayoutError(f"net {net} has a track in pair {pair.cell.name} but no "
                                  "strap in the gap")
            x = columns[net]
            span = sorted((x - side * rows.STRAP_WIDTH / 2, pair.x0))
            for other, other_y, other_span in taken:
                if other != net and abs(other_y - y) < rows.TRACK_PITCH - 1e-9 and \
                        span[0] < other_span[1] + tech.SPACE["met2"] and \
                        other_span[0] < span[1] + tech.SPACE["met2"]:
                    raise LayoutError(f"the feeds of {net} and {other} meet at y = {y:g} um")
            taken.append((net, y, (span[0] - rows.VIA_HALF, span[1] + rows.VIA_HALF)))
            route.hwire(layout, "met2", y, span[0], span[1], rows.TRACK_WIDTH)
            vias.setdefault(net, []).append(y)
    for net, ys in vias.items():
        _vias(layout, columns[net], ys)
    return vias


def _vias(layout, x, ys):
    """Vias from metal2 up to a strap. Landings one track apart are bridged,
    because the gap between them is under the metal2 spacing."""
    ys = sorted(ys)
    for y in ys:
        route.via(layout, "met2", x, y)
    half = tech.CUTS["met2"][1] / 2 + tech.CUTS["met2"][3]
    for low, high in zip(ys, ys[1:]):
        if high - low < 2 * half + tech.SPACE["met2"] - 1e-9:
            layout.box("met2", x - half, low, x + half, high)


# ---- Plate routing ----------------------------------------------------------

def _top_plates(layout, block, lines, columns, frame_top):
    """Metal5 lines up to their net's level, joined there on metal4 and cut
    down to the strap. Returns the level of each net."""
    reach = tech.CUTS["met4"][1] / 2 + tech.CUTS["met4"][4]
    levels = {}
    for net, level in block.levels.items():
        y = tech.snap(frame_top + LEVEL_GAP + level * LEVEL_PITCH)
        xs = [x for x, _ in lines[net]]
        for x, start in lines[net]:
            route.vwire(layout, "met5", x, start, y + reach, mim_array.TOP_LINE)
            route.via(layout, "met4", x, y)
        _join(layout, "met4", y, xs + [columns[net]])
        route.via(layout, "met3", columns[net], y)
        levels[net] = y
    return levels


def _bottom_plates(layout, block, tracks, columns, frame_bottom):
    """Metal2 tracks down to their net's level, joined there on metal3, which
    the strap continues. Returns the level of each net."""
    levels = {}
    for net, level in block.levels.items():
        y = tech.snap(frame_bottom - LEVEL_GAP - level * LEVEL_PITCH)
        xs = []
        for track_left, track_right, stub in tracks[net]:
            x = round((track_left + track_right) / 2, 6)
            route.vwire(layout, "met2", x, y, stub + mim_array.TRACK_WIDTH / 2,
                        mim_array.TRACK_WIDTH)
            route.via(layout, "met2", x, y)
            xs.append(x)
        _join(layout, "met3", y, xs + [columns[net]])
        levels[net] = y
    return levels


def _join(layout, layer, y, xs):
    if max(xs) > min(xs):
        route.hwire(layout, layer, y, min(xs), max(xs), JOIN_WIDTH)


# ---- Blocks -----------------------------------------------------------------

def _block(layout, netlist_path, name, block, ends, ports, frame, above):
    """A block's two pairs beside its gap and their feeds. Returns the pairs,
    the x of every strap and the y of the vias on it."""
    columns = _strap_columns(block, ends)
    left = _pair(netlist_path, name, block.left, ports, 0)
    right = _pair(netlist_path, name, block.right, ports, block.rise)

    deepest = max(block.levels.values())
    if above:
        edge = tech.snap(frame[3] + LEVEL_GAP + deepest * LEVEL_PITCH + JOIN_WIDTH / 2
                         + BLOCK_GAP)
    else:
        edge = tech.snap(frame[1] - LEVEL_GAP - deepest * LEVEL_PITCH - JOIN_WIDTH / 2
                         - BLOCK_GAP)
    _place(layout, left, tech.snap(columns[block.straps[0]] - STRAP_OFFSET), edge, True,
           not above)
    _place(layout, right, tech.snap(columns[block.straps[-1]] + STRAP_OFFSET), edge, False,
           not above)
    vias = _feeds(layout, left, right, columns)
    return left, right, columns, vias


def _straps(layout, columns, vias, levels, spans):
    """Each gap strap over its vias and on to its channel level."""
    for net, x in columns.items():
        points = vias.get(net, []) + ([levels[net]] if net in levels else [])
        if not points:
            raise LayoutError(f"strap {net} meets no track")
        low = tech.snap(min(points) - rows.STRAP_END)
        high = tech.snap(max(points) + rows.STRAP_END)
        route.vwire(layout, "met3", x, low, high, rows.STRAP_WIDTH)
        spans[net] = (x, low, high)


# ---- Outer side -------------------------------------------------------------

def _grounds(layout, pair):
    """Supply tracks and shield lines of a pair out to its ground and supply
    straps. Returns both straps as x and the end nearest the array."""
    straps = {GROUND: [pair.outward(OUTER_OFFSET), []],
              SUPPLY: [pair.outward(2 * OUTER_OFFSET), []]}
    for row in pair.rows:
        for net, y in list(row.sd_tracks.items()) + list(row.gate_tracks.items()):
            if net in straps:
                straps[net][1].append(pair.y(y))
        straps[GROUND][1] += [pair.y(y) for y in row.shields]
    edge = pair.x(pair.end)
    outwards = -1 if pair.flip else 1
    found = {}
    for net, (x, ys) in straps.items():
        for y in ys:
            route.hwire(layout, "met2", y, edge, x, rows.TRACK_WIDTH)
        _vias(layout, x, ys)
        near = min(ys, key=lambda y: outwards * y)
        found[net] = (x, tech.snap(near - outwards * rows.STRAP_END))
    return found


def _clock_feeds(layout, pair, columns, found):
    """Each clock track out past the pair's end to its column, its y added
    to those found for the clock."""
    for row, clock in zip(pair.rows, pair.clocks):
        y = pair.y(row.gate_tracks[clock])
        x = columns[clock]
        route.hwire(layout, "met2", y, pair.x(row.ends[clock]), x, rows.TRACK_WIDTH)
        route.via(layout, "met2", x, y)
        found.setdefault(clock, []).append(y)


def _clock_columns(frame, top_left, top_right, bottom_left, bottom_right):
    """x of every clock column: the left pairs' clocks left of the array, the
    right pairs' right of it, a supply column outermost on each side."""
    columns = {}
    for upper, lower, side, edge in ((top_left, bottom_left, -1, frame[0]),
                                     (top_right, bottom_right, 1, frame[2])):
        if upper.clocks != lower.clocks:
            raise LayoutError(f"the pairs on one side have clocks {', '.join(upper.clocks)} "
                              f"and {', '.join(lower.clocks)}, and one column serves both")
        for index, clock in enumerate(upper.clocks):
            columns[clock] = tech.snap(edge + side * (COLUMN_GAP + index * COLUMN_PITCH))
        columns[SUPPLY, side] = tech.snap(
            edge + side * (COLUMN_GAP + len(upper.clocks) * COLUMN_PITCH))
    return columns


def _supply(layout, pairs, straps, columns, frame):
    """Supply lines on metal4 beyond both blocks, joined by the two supply
    columns, with each pair's supply strap cut up to its line. Returns the y
    of the upper line."""
    far = [pair.y(max(row.top for row in pair.rows)) for pair in pairs]
    high = tech.snap(max(far) + SUPPLY_GAP)
    low = tech.snap(min(far) - SUPPLY_GAP)
    for y in (high, low):
        route.hwire(layout, "met4", y, columns[SUPPLY, -1], columns[SUPPLY, 1], JOIN_WIDTH)
    for side in (-1, 1):
        x = columns[SUPPLY, side]
        route.vwire(layout, "met3", x, low, high, rows.STRAP_WIDTH)
        route.via(layout, "met3", x, high)
        route.via(layout, "met3", x, low)
    for pair, strap in zip(pairs, straps):
        x, near = strap[SUPPLY]
        y = low if pair.flip else high
        route.vwire(layout, "met3", x, near, y, rows.STRAP_WIDTH)
        route.via(layout, "met3", x, y)
    return high


# ---- Drawing ----------------------------------------------------------------

def draw(netlist_path, name=CELL):
    """The MIM array in the middle, the top-plate pairs above it and the
    bottom-plate pairs below, clock columns on both sides, all in one p-tap
    ring with the ports on its top and bottom."""
    netlist_path = Path(netlist_path)
    ports = _check(netlist_path, name)
    array, plates, tap = _array(netlist_path)
    frame = plates.frame
    inner = Cell(name + "_core")
    inner.merge(array)

    # switch blocks and their plate channels
    line_ends = {net: [x for x, _ in found] for net, found in plates.lines.items()}
    track_ends = {net: [round((a + b) / 2, 6) for a, b, _ in found]
                  for net, found in plates.tracks.items()}
    top_left, top_right, top_columns, top_vias = _block(
        inner, netlist_path, name, TOP, line_ends, ports, frame, True)
    bottom_left, bottom_right, bottom_columns, bottom_vias = _block(
        inner, netlist_path, name, BOTTOM, track_ends, ports, frame, False)
    pairs = [top_left, top_right, bottom_left, bottom_right]
    spans = {}
    levels = _top_plates(inner, TOP, plates.lines, top_columns, frame[3])
    _straps(inner, top_columns, top_vias, levels, spans)
    levels = _bottom_plates(inner, BOTTOM, plates.tracks, bottom_columns, frame[1])
    _straps(inner, bottom_columns, bottom_vias, levels, spans)

    # grounds, supplies and clocks on the outer sides
    straps = [_grounds(inner, pair) for pair in pairs]
    columns = _clock_columns(frame, *pairs)
    clocks = {}
    for pair in pairs:
        _clock_feeds(inner, pair, columns, clocks)
    for clock, ys in clocks.items():
        route.vwire(inner, "met3", columns[clock], min(ys) - rows.STRAP_END,
                    max(ys) + rows.STRAP_END, rows.STRAP_WIDTH)
    supply = (columns[SUPPLY, 1], _supply(inner, pairs, straps, columns, frame))

    layout = rings.substrate_ring(inner, name, GROUND)
    _ground(layout, pairs, straps)
    _tie(layout, tap)
    _ports(layout, ports, spans, columns, clocks, supply)
    unpinned = [port for port in ports if port not in layout.pins]
    if unpinned:
        raise LayoutError(f"ports {', '.join(unpinned)} got no pin")
    return layout


def _ground(layout, pairs, straps):
    """Each pair's ground strap out to the ring's side beyond it."""
    edge = layout.extent()
    inset = tech.IMPLANT_ENCLOSURE + rings.TAP_WIDTH / 2
    for pair, strap in zip(pairs, straps):
        x, near = strap[GROUND]
        y = tech.snap(edge.bottom + inset if pair.flip else edge.top - inset)
        route.vwire(layout, "met3", x, near, y, rows.STRAP_WIDTH)
        route.stack(layout, x, y, "met1", "met3")


def _tie(layout, tap):
    """The array's tap ring tied across to the ring's left side in metal1."""
    edge = layout.extent()
    ring_x = tech.snap(edge.left + tech.IMPLANT_ENCLOSURE + rings.TAP_WIDTH / 2)
    middle = tech.snap(tap.center().y)
    layout.box("met1", ring_x, tech.snap(middle - TIE_HEIGHT / 2), tap.right,
               tech.snap(middle + TIE_HEIGHT / 2))


def _ports(layout, ports, spans, columns, clocks, supply):
    """Gap straps run on to the nearer edge, clock columns to the bottom and
    the right supply column to the top, each with its pin there."""
    edge = layout.extent()
    middle = edge.center().y
    half = rows.STRAP_WIDTH / 2
    for net in ports:
        if net == GROUND:
            continue
        if net in spans:
            x, low, high = spans[net]
            up = (low + high) / 2 >= middle
        elif net in clocks:
            x, low, high, up = columns[net], min(clocks[net]), None, False
        elif net == SUPPLY:
            (x, low), high, up = supply, None, True
        else:
            raise LayoutError(f"port {net} has no strap")
        if up:
            route.vwire(layout, "met3", x, low, edge.top, rows.STRAP_WIDTH)
            layout.pin(net, "met3", x - half, edge.top - PIN_LENGTH, x + half, edge.top)
        else:
            route.vwire(layout, "met3", x, edge.bottom, high if high is not None else low,
                        rows.STRAP_WIDTH)
            layout.pin(net, "met3", x - half, edge.bottom, x + half, edge.bottom + PIN_LENGTH)
