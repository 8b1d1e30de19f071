# ----------------------------------------------------------------------------
# resistor.py  Rows of matched high-resistance poly segments
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from layoutkit import magic, netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rings, rows
from layoutkit.tech import LayoutError

MODEL = "res_high_po"
LMIN = 0.50              # shortest body of the kit's generator
SEGMENT_GAP = 0.48       # poly to poly between segments, as the generator arrays them
TAP_GAP = 0.48           # poly to the p-tap columns
TAP_WIDTH = rows.TAP_WIDTH
DUMMY = "D"


@dataclass
class Segment:
    label: str
    name: str
    w: float
    l: float
    bottom: str
    top: str
    flipped: bool = False    # first terminal at the top


# ---- Checks -----------------------------------------------------------------

def _check_size(device, name):
    if device.model != MODEL:
        raise LayoutError(f"{name} is a {device.model}, not a {MODEL}")
    tech.check_size(f"{name} width", device.w, min(magic.HIGH_PO))
    tech.check_size(f"{name} length", device.l, LMIN)
    magic.resistor_generator(MODEL, device.w)


def _check_groups(groups):
    if not groups:
        raise LayoutError("no resistor is given")
    seen = set()
    for letter, names in groups.items():
        if not isinstance(letter, str) or len(letter) != 1 or not letter.isalpha():
            raise LayoutError(f"resistor label {letter!r} must be one letter")
        if letter.upper() == DUMMY:
            raise LayoutError(f"resistor label {letter!r} is taken by the dummies")
        if not names:
            raise LayoutError(f"resistor {letter} has no segments")
        for name in names:
            if name.upper() in seen:
                raise LayoutError(f"segment {name} is given twice")
            seen.add(name.upper())


def _check_pattern(pattern, counts):
    if not pattern:
        raise LayoutError("the pattern is empty")
    unknown = set(pattern) - set(counts)
    if unknown:
        raise LayoutError(f"pattern {pattern!r} holds {''.join(sorted(unknown))}, "
                          f"which is no resistor nor {DUMMY}")
    if pattern[0] != DUMMY or pattern[-1] != DUMMY:
        raise LayoutError(f"pattern {pattern!r} needs a dummy at each end")
    for label, count in counts.items():
        if pattern.count(label) != count:
            raise LayoutError(f"pattern {pattern!r} has {pattern.count(label)} segments "
                              f"{label}, the netlist gives {count}")

    # every segment stands at one pitch, so places are indices
    places = {}
    for index, label in enumerate(pattern):
        if label != DUMMY:
            places.setdefault(label, []).append(index)
    centres = {label: sum(found) / len(found) for label, found in places.items()}
    if max(centres.values()) - min(centres.values()) > 1e-9:
        listed = ", ".join(f"{label} at {centre:g}" for label, centre in centres.items())
        raise LayoutError(f"pattern {pattern!r} is not common-centroid: {listed}")


def series_order(letter, devices):
    """Segments of one resistor from one end of the string to the other."""
    uses = {}
    for device in devices:
        if device.nets["A"] == device.nets["B"]:
            raise LayoutError(f"segment {device.name} of resistor {letter} is shorted")
        for net in (device.nets["A"], device.nets["B"]):
            uses.setdefault(net, []).append(device)
    ends = [net for net, found in uses.items() if len(found) == 1]
    crowded = [net for net, found in uses.items() if len(found) > 2]
    if len(devices) == 1:
        return [devices[0]], []
    if crowded or len(ends) != 2:
        raise LayoutError(f"segments of resistor {letter} are not one series string")

    # walk from the end met first in the given order
    first = min(ends, key=lambda net: devices.index(uses[net][0]))
    order, joints, net = [], [], first
    current = uses[net][0]
    while current is not None:
        order.append(current)
        net = current.nets["B"] if current.nets["A"] == net else current.nets["A"]
        following = [d for d in uses[net] if d is not current]
        current = following[0] if following else None
        if current is not None:
            joints.append(net)
    if len(order) != len(devices):
        raise LayoutError(f"segments of resistor {letter} are not one series string")
    return order, joints


def _snake(letter, order, joints):
    """Ends of each segment, with every even joint above the row and every odd one below."""
    segments = []
    for index, device in enumerate(order):
        before = joints[index - 1] if index > 0 else None
        after = joints[index] if index < len(joints) else None
        nets = (device.nets["A"], device.nets["B"])
        if after is not None and index % 2 == 0:
            top = after
        elif before is not None and (index - 1) % 2 == 0:
            top = before
        else:
            top = next(net for net in reversed(nets) if net not in (before, after))
        bottom = nets[1] if nets[0] == top else nets[0]
        segments.append(Segment(letter, device.name, device.w, device.l, bottom, top,
                                flipped=top == device.nets["A"]))
    return segments


def plan(netlist_path, cell, pattern, groups, dummy, kit=tech.KIT):
    """Check every input and return the ports, body net and segments, drawing nothing."""
    tech.require_kit(kit)
    _, pins, devices = netlist.read(netlist_path, cell)
    _check_groups(groups)
    dummies = [dummy] if isinstance(dummy, str) else list(dummy)
    if not dummies:
        raise LayoutError("the row needs its dummy segments")

    # sizes and body
    found = {letter: [netlist.instance(devices, name) for name in names]
             for letter, names in groups.items()}
    found_dummies = [netlist.instance(devices, name) for name in dummies]
    members = [d for group in found.values() for d in group]
    everything = members + found_dummies
    for device in everything:
        _check_size(device, device.name)
    for letter, group in found.items():
        for device in group:
            if device.m != 1:
                raise LayoutError(f"{device.name}: multiplier {device.m} must be 1, because "
                                  "each segment of a string is one instance")
            if (device.w, device.l) != (group[0].w, group[0].l):
                raise LayoutError(f"segments {group[0].name} and {device.name} of resistor "
                                  f"{letter} differ in W or L")
    first = everything[0]
    for device in everything:
        if (device.w, device.l) != (first.w, first.l):
            raise LayoutError(f"segments {first.name} and {device.name} differ in W or L, and "
                              "every segment of a row, dummies too, must be equal so that the "
                              "strings match segment for segment")
    body = members[0].nets["S"]
    for device in found_dummies:
        if set(device.nets.values()) != {body}:
            raise LayoutError(f"dummy {device.name} must have every terminal on the "
                              f"body net {body}")
        if device.m < 1:
            raise LayoutError(f"dummy {device.name}: multiplier {device.m} must be at least 1")
    strays = [d.name for d in members if d.nets["S"] != body]
    if strays:
        raise LayoutError(f"{', '.join(strays)} must have the body net {body} of the row")

    counts = {letter: len(names) for letter, names in groups.items()}
    counts[DUMMY] = sum(d.m for d in found_dummies)
    _check_pattern(pattern, counts)

    # series order and snake
    strings = {}
    for letter, group in found.items():
        strings[letter] = _snake(letter, *series_order(letter, group))
    spare = [Segment(DUMMY, d.name, d.w, d.l, body, body) for d in found_dummies
             for _ in range(d.m)]
    taken = {letter: iter(items) for letter, items in strings.items()}
    taken[DUMMY] = iter(spare)
    segments = [next(taken[letter]) for letter in pattern]

    # ports: string ends, the body and any joint that leaves the row
    names = {d.name for d in everything}
    outside = {net for d in devices.values() if d.name not in names for net in d.nets.values()}
    ports = []
    for letter, items in strings.items():
        uses = [net for s in items for net in (s.bottom, s.top)]
        for net in uses:
            if (uses.count(net) == 1 or net in outside or net in pins) and net not in ports:
                ports.append(net)
    if body not in ports:
        ports.append(body)
    return ports, body, segments


def taps(segments):
    """Joints inside each string, in row order: nets met by two ends of one letter."""
    found = []
    for label in dict.fromkeys(s.label for s in segments if s.label != DUMMY):
        ends = [net for s in segments if s.label == label for net in (s.bottom, s.top)]
        found += [net for net in dict.fromkeys(ends) if ends.count(net) > 1 and net not in found]
    return found


# ---- Segment geometry -------------------------------------------------------

def segment_cell(cell, segment):
    """The generator's segment without a guard ring: poly, end pads, implant and
    resistor marker."""
    gds = magic.resistor(MODEL, segment.w, l=segment.l, m=1, nx=1, guard=0)
    child = cell.read_cell(gds)
    poly = kdb.Region(child.begin_shapes_rec(cell.layer("poly"))).bbox().to_dtype(tech.DBU)
    implant = kdb.Region(child.begin_shapes_rec(cell.layer("psdm"))).bbox().to_dtype(tech.DBU)
    pads = [p.bbox().to_dtype(tech.DBU)
            for p in kdb.Region(child.begin_shapes_rec(cell.layer("met1"))).merged().each()]
    pads.sort(key=lambda box: box.center().y)
    if len(pads) != 2 or pads[0].top >= pads[1].bottom:
        raise LayoutError(f"generated {MODEL} has {len(pads)} end pads, not two")
    marker = kdb.Region(child.begin_shapes_rec(cell.layer("rpm"))).bbox().to_dtype(tech.DBU)
    if marker.empty():
        raise LayoutError(f"generated {MODEL} has no rpm marker")
    return child, poly, pads[0], pads[1], implant, marker


# ---- Rows -------------------------------------------------------------------

def draw_row(cell, segments, body, x=0.0, y=0.0):
    """Segments left to right, centred on y, between p-tap columns from x on."""
    row = rows.Row(units=segments, bulk=body, model=MODEL)
    placed = row.placed
    implants, markers = [], []

    # segments at one pitch between the tap columns
    drawn = {}
    x1 = tech.snap(x + TAP_WIDTH + TAP_GAP)
    for segment in segments:
        key = (segment.w, segment.l)
        if key not in drawn:
            drawn[key] = segment_cell(cell, segment)
        child, poly, low, high, implant, marker = drawn[key]
        dx = tech.snap(x1 - poly.left)
        dy = tech.snap(y - poly.center().y)
        cell.place(child, dx, dy)
        placed.append((segment, poly.moved(dx, dy), low.moved(dx, dy), high.moved(dx, dy)))
        implants.append(implant.moved(dx, dy))
        markers.append(marker.moved(dx, dy))
        x1 = tech.snap(x1 + poly.width() + SEGMENT_GAP)
    polys = [item[1] for item in placed]
    bottom = min(p.bottom for p in polys)
    top = max(p.top for p in polys)
    taps = [(tech.snap(x), tech.snap(x + TAP_WIDTH)),
            (tech.snap(polys[-1].right + TAP_GAP), tech.snap(polys[-1].right + TAP_GAP + TAP_WIDTH))]
    for left, right in taps:
        rows.tap_column(cell, left, bottom, right, top)

    # one implant over taps and segments, so that no gap is left between them
    enclosure = tech.IMPLANT_ENCLOSURE
    cell.box("psdm", tech.snap(taps[0][0] - enclosure),
             tech.snap(min([i.bottom for i in implants] + [bottom - enclosure])),
             tech.snap(taps[1][1] + enclosure),
             tech.snap(max([i.top for i in implants] + [top + enclosure])))

    # The generator's rpm marker reaches only 0.2 um past a wide segment, which
    # leaves gaps under the marker's 0.84 um spacing, so one box covers the row.
    cover = kdb.DBox()
    for shape in markers:
        cover += shape
    cell.box("rpm", cover.left, cover.bottom, cover.right, cover.top)

    # bottom ends on tracks below, top ends on tracks above
    low_nets, high_nets = [], []
    for segment, *_ in placed:
        if segment.bottom not in low_nets:
            low_nets.append(segment.bottom)
        if segment.top not in high_nets:
            high_nets.append(segment.top)
    if body not in low_nets:
        low_nets.append(body)
    pad_bottom = min(item[2].bottom for item in placed)
    pad_top = max(item[3].top for item in placed)
    for index, net in enumerate(low_nets):
        row.sd_tracks[net] = tech.snap(pad_bottom - rows.TRACK_OFFSET - index * rows.TRACK_PITCH)
    for index, net in enumerate(high_nets):
        row.gate_tracks[net] = tech.snap(pad_top + rows.TRACK_OFFSET + index * rows.TRACK_PITCH)

    row.left, row.right = taps[0][0], taps[1][1]
    half = rows.TRACK_WIDTH / 2
    for track_y in list(row.sd_tracks.values()) + list(row.gate_tracks.values()):
        route.hwire(cell, "met2", track_y, row.left, row.right, rows.TRACK_WIDTH)

    # end pads down or up to their tracks, taps down to the body track
    for segment, _, low, high in placed:
        rows.tie(cell, low.left, low.right, low.top, row.sd_tracks[segment.bottom])
        rows.tie(cell, high.left, high.right, high.bottom, row.gate_tracks[segment.top])
    for left, right in taps:
        rows.tie(cell, left, right, bottom, row.sd_tracks[body])

    row.bottom = tech.snap(min(row.sd_tracks.values()) - half)
    row.top = tech.snap(max(row.gate_tracks.values()) + half)
    return row


def place(layout, netlist_path, cell, pattern, groups, dummy, x=0.0, y=0.0, kit=tech.KIT):
    """One row of the resistors' segments in a layout cell, from x on, with its
    lowest track edge at y as the transistor rows have."""
    _, body, segments = plan(netlist_path, cell, pattern, groups, dummy, kit)
    probe = draw_row(Cell(cell + "_probe"), segments, body, x, 0.0)
    return [draw_row(layout, segments, body, x, tech.snap(y - probe.bottom))]


def draw(netlist_path, cell, pattern, groups, dummy, kit=tech.KIT, name=None):
    """A string cell: the resistors' row with a pin on every end and tap, in a
    p-tap ring on the body net."""
    ports, body, segments = plan(netlist_path, cell, pattern, groups, dummy, kit)
    _, pins, _ = netlist.read(netlist_path, cell)
    closed = [net for net in taps(segments) if net.upper() not in {p.upper() for p in pins}]
    if closed:
        raise LayoutError(f"taps {', '.join(closed)} are no ports of {cell}, and a string "
                          "cell gives every tap its pin")
    name = name or cell
    inner = Cell(name + "_row")
    row = draw_row(inner, segments, body)
    rows.connect(inner, [row], ports)
    return rings.substrate_ring(inner, name, body, kit=kit)
