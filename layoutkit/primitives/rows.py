# ----------------------------------------------------------------------------
# rows.py  Rows of transistor units with tracks, taps and straps
# ----------------------------------------------------------------------------

import math
import string
from dataclasses import dataclass, field, replace

import klayout.db as kdb

from layoutkit import magic, route, tech
from layoutkit.tech import LayoutError

UNIT_GAP = 0.34          # diffusion to diffusion between units
TAP_GAP = 0.34           # diffusion to tap
TAP_WIDTH = 0.41
TRACK_OFFSET = 0.50      # diffusion or gate pad to the first track
TRACK_PITCH = 0.50
TRACK_WIDTH = 0.32
STRAP_PITCH = 0.80
STRAP_WIDTH = 0.40
STRAP_OFFSET = 1.00
STRAP_END = 0.40         # strap beyond its outermost via, for the landing and area
ROW_GAP = 0.60
GATE_STRAP = 0.23        # metal1 from a gate contact up to its track
INTERLEAVE_LENGTH = 0.26  # under it the generator interleaves gate contacts
VIA_HALF = 0.185         # half the metal1 to metal2 via landing
GROUPS = set(string.ascii_uppercase) - {"D"}


@dataclass
class Unit:
    label: str
    model: str
    w: float
    l: float
    nf: int
    gate: str
    source: str
    drain: str


@dataclass
class Row:
    units: list
    bulk: str
    model: str
    sd_tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0
    top: float = 0.0
    placed: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    shields: list = field(default_factory=list)
    starts: dict = field(default_factory=dict)
    well: kdb.DBox = None
    ends: dict = field(default_factory=dict)


# ---- Checks -----------------------------------------------------------------

def check_device(device, name, matched=True):
    """A device's model and sizes. A lone unit, matched to nothing, may have an
    odd finger count, because no pattern needs a source at both of its ends."""
    model = tech.model_name(device.model)
    rules = tech.MOS[model]
    if device.nf < 1:
        raise LayoutError(f"{name}: finger count {device.nf} must be at least 1")
    if matched and device.nf % 2:
        raise LayoutError(f"{name}: finger count {device.nf} is odd, and the row pattern "
                          "needs a source at both ends of every unit")
    finger = round(device.w / device.nf, 6)
    tech.check_size(f"{name} length", device.l, rules["lmin"])
    tech.check_size(f"{name} finger width", finger, rules["wmin"])
    if not tech.on_grid(finger, 2 * tech.GRID):
        raise LayoutError(f"{name}: finger width {finger} um is not a multiple of "
                          f"{2 * tech.GRID} um, so the diffusion edge would be off grid")
    if device.m < 1:
        raise LayoutError(f"{name}: multiplier {device.m} must be at least 1")
    return model, finger


def check_groups(letters):
    if not letters:
        raise LayoutError("a row needs at least one group of devices besides its dummies")
    for label in letters:
        if label not in GROUPS:
            raise LayoutError(f"group {label!r} must be named by one capital letter other than D")


def check_pattern(pattern, counts):
    """A row pattern of group letters and D dummies whose groups share one centroid."""
    if not pattern:
        raise LayoutError("the pattern is empty")
    groups = [label for label in counts if label != "D"]
    check_groups(groups)
    if not set(pattern) <= set(groups) | {"D"}:
        names = ", ".join(sorted(groups))
        raise LayoutError(f"pattern {pattern!r} may hold only {names} and D")
    if pattern[0] != "D" or pattern[-1] != "D":
        raise LayoutError(f"pattern {pattern!r} needs a dummy at each end")
    for label, count in counts.items():
        if pattern.count(label) != count:
            raise LayoutError(f"pattern {pattern!r} has {pattern.count(label)} units {label}, "
                              f"the netlist gives {count}")
    centres = {}
    for label in groups:
        places = [i for i, letter in enumerate(pattern) if letter == label]
        if not places:
            raise LayoutError(f"pattern {pattern!r} has no unit {label}")
        centres[label] = sum(places) / len(places)
    first = centres[groups[0]]
    if any(abs(centre - first) > 1e-9 for centre in centres.values()):
        listed = ", ".join(f"{label} at {centre:g}" for label, centre in centres.items())
        raise LayoutError(f"pattern {pattern!r} is not common-centroid: {listed}")


# ---- Unit geometry ----------------------------------------------------------

def short_gate(unit):
    """A unit whose fingers share one strapped gate contact."""
    return unit.l < INTERLEAVE_LENGTH - 1e-9


def unit_cell(cell, unit):
    # Under min_allc the generator puts the gate contacts of alternate fingers
    # at the bottom, whatever topc and botc say, so a short unit is drawn with
    # min_allc 0 and no gate contact at all, and gets its strap afterwards.
    contacts = dict(topc=0, botc=0, min_allc=0) if short_gate(unit) else dict(topc=1, botc=0)
    gds = magic.device(unit.model, w=unit.w, l=unit.l, nf=unit.nf, m=1, guard=0, **contacts,
                       full_metal=1, viasrc=100, viadrn=100, viagate=100)
    child = cell.read_cell(gds)
    layout = cell.layout
    diff = kdb.Region(child.begin_shapes_rec(cell.layer("diff"))).bbox().to_dtype(tech.DBU)
    if short_gate(unit):
        child = _gate_strap(cell, child, diff, unit.model)
    stripes, pads = [], []
    for polygon in kdb.Region(child.begin_shapes_rec(cell.layer("met1"))).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.bottom >= diff.top:
            pads.append(box)
        elif box.top <= diff.top + 1e-6 and box.height() >= 0.5 * diff.height():
            stripes.append(box)
    stripes.sort(key=lambda b: b.center().x)
    pads.sort(key=lambda b: b.center().x)
    expected = 1 if short_gate(unit) else unit.nf
    if len(stripes) != unit.nf + 1 or len(pads) != expected:
        raise LayoutError(f"generated {unit.model} has {len(stripes)} contact stripes and "
                          f"{len(pads)} gate pads for {unit.nf} fingers")
    return child, diff, stripes, pads


def _gate_strap(cell, device, diff, model):
    """Cell of a device without gate contacts, its fingers joined by one poly
    strap above the diffusion with one contact up to metal1 in the middle."""
    name = f"{device.name}_strap"
    found = cell.layout.cell(name)
    if found is not None:
        return found
    holder = cell.layout.create_cell(name)
    holder.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans()))

    def box(layer, x1, y1, x2, y2):
        holder.shapes(cell.layer(layer)).insert(
            kdb.DBox(tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2)))

    # contact stack as the generator draws it over one finger at longer lengths
    fingers = kdb.Region(device.begin_shapes_rec(cell.layer("poly"))).bbox().to_dtype(tech.DBU)
    x = tech.snap(diff.center().x)
    y = tech.snap(diff.top + tech.MOS[model]["gate_contact"])
    half = tech.LICON / 2
    poly = half + tech.POLY_LICON_ENCLOSURE
    npc = half + tech.NPC_LICON_ENCLOSURE
    li = half + tech.LI_LICON_ENCLOSURE
    metal_x, metal_y = tech.MET1_MCON_ENCLOSURE
    # the strap reaches down to the finger ends, which stop short of it on PMOS,
    # and encloses its contact over a single finger too
    box("poly", min(fingers.left, x - poly), min(y - poly, fingers.top),
        max(fingers.right, x + poly), y + poly)
    box("licon", x - half, y - half, x + half, y + half)
    box("npc", x - npc, y - npc, x + npc, y + npc)
    box("li", x - li, y - half, x + li, y + half)
    box("mcon", x - half, y - half, x + half, y + half)
    box("met1", x - half - metal_x, y - half - metal_y, x + half + metal_x, y + half + metal_y)
    return holder


# ---- Rows -------------------------------------------------------------------

TAP_SPAN = 20.0          # longest run of diffusion between two tap columns
TAP_REACH = 12.0         # farthest a diffusion may lie from a tap column


def tap_breaks(widths, labels=None):
    """Unit indices before which an inner tap column goes, placed symmetrically.
    In a row of equal units the columns also shift every group by one mean distance."""
    total = sum(widths) + UNIT_GAP * (len(widths) - 1)
    segments = max(1, int(-(-total // TAP_SPAN)))
    count = len(widths)
    breaks = set()
    for index in range(1, segments):
        place = round(index * count / segments)
        if 0 < place < count:
            breaks.add(place)
            breaks.add(count - place)
    if labels is None or len({round(w, 6) for w in widths}) > 1 or _even_shift(breaks, labels):
        return breaks

    # A pattern that is not mirror-symmetric, such as one unit against two
    # odd groups, loses its centroid under the usual columns, so the least
    # set of symmetric columns that keeps it is searched for.
    limit = max([TAP_SPAN] + [_span(widths[0], b - a)
                              for a, b in zip([0] + sorted(breaks), sorted(breaks) + [count])])
    found = _balanced_breaks(widths[0], labels, limit)
    return found if found is not None else set(range(1, count))


def _span(width, units):
    return units * width + (units - 1) * UNIT_GAP


def _group_shifts(breaks, labels):
    """Columns to the left of each group's units, summed, with the group's size."""
    shifts = {}
    for index, label in enumerate(labels):
        if label != "D":
            total = shifts.setdefault(label, [0, 0])
            total[0] += sum(1 for place in breaks if place <= index)
            total[1] += 1
    return shifts


def _even_shift(breaks, labels):
    shifts = list(_group_shifts(breaks, labels).values())
    return all(shift * shifts[0][1] == shifts[0][0] * size for shift, size in shifts)


def _balanced_breaks(width, labels, limit):
    """Fewest symmetric columns that shift every group alike, no run over limit."""
    count = len(labels)
    groups = sorted(set(labels) - {"D"})
    sizes = {g: labels.count(g) for g in groups}
    scale = math.lcm(*sizes.values())

    def offset(places):
        shifts = _group_shifts(places, labels)
        values = [shifts[g][0] * (scale // sizes[g]) for g in groups]
        return tuple(value - values[0] for value in values[1:])

    def add(first, second):
        return tuple(a + b for a, b in zip(first, second))

    # states by last column on the left half and offset: (columns, longest run, places)
    zero = tuple(0 for _ in groups[1:])
    states = {(0, zero): (0, 0.0, ())}
    for place in range(1, count // 2 + 1):
        pair = {place, count - place}
        step = offset(pair)
        for (last, shift), (columns, longest, places) in list(states.items()):
            if last >= place or _span(width, place - last) > limit:
                continue
            key = (place, add(shift, step))
            value = (columns + len(pair), max(longest, _span(width, place - last)),
                     places + (place,))
            if key not in states or value < states[key]:
                states[key] = value

    best = None
    for (last, shift), (columns, longest, places) in states.items():
        middle = count - 2 * last
        if shift != zero or (middle > 0 and _span(width, middle) > limit):
            continue
        value = (columns, max(longest, _span(width, middle) if middle > 0 else 0.0), places)
        if best is None or value < best:
            best = value
    if best is None:
        return None
    return {p for place in best[2] for p in (place, count - place)}


def tie(cell, x1, x2, edge, track_y):
    """Metal1 from a contact's edge to a track, with its via onto the track."""
    half = TRACK_WIDTH / 2
    low, high = (track_y - half, edge) if edge > track_y else (edge, track_y + half)
    cell.box("met1", x1, low, x2, high)
    route.via(cell, "met1", tech.snap((x1 + x2) / 2), track_y)


def tap_column(cell, x1, y1, x2, y2, metal1=True):
    """Tap with its contacts to local interconnect, and on to metal1 unless
    metal1 must cross it; the implant is the caller's."""
    cell.box("tap", x1, y1, x2, y2)
    route.cuts(cell, "licon", tech.LICON, tech.LICON_SPACE,
               x1 + tech.TAP_LICON_ENCLOSURE, y1 + tech.TAP_LICON_ENCLOSURE,
               x2 - tech.TAP_LICON_ENCLOSURE, y2 - tech.TAP_LICON_ENCLOSURE)
    cell.box("li", x1, y1, x2, y2)
    if metal1:
        route.cuts(cell, "mcon", 0.17, 0.19, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        cell.box("met1", x1, y1, x2, y2)


def _tap(cell, row_model, x1, y1, x2, y2):
    """Tap strip of the row's well with its contacts up to metal1."""
    tap_implant = "psdm" if tech.MOS[row_model]["tap"] == "ptap" else "nsdm"
    enclosure = tech.IMPLANT_ENCLOSURE
    cell.box(tap_implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    tap_column(cell, x1, y1, x2, y2)


def source_drain_nets(units, bulk):
    """Nets of the tracks below a row, in the order the units meet them."""
    nets = []
    for unit in units:
        for net in (unit.source, unit.drain):
            if net not in nets:
                nets.append(net)
    if bulk not in nets:
        nets.append(bulk)
    return nets


def track_slots(nets, shielded=()):
    """Track order from the diffusion outwards, None for a shield line. Each
    shielded net takes an outermost track between two shield lines, so no
    other net's tie runs under it."""
    slots = [net for net in nets if net not in shielded]
    for net in nets:
        if net in shielded:
            if not slots or slots[-1] is not None:
                slots.append(None)
            slots += [net, None]
    return slots


def draw_row(cell, units, bulk, y, x=0.0, shielded=()):
    """Units left to right with each diffusion centred on y, between tap columns
    whose first one starts at x. A shielded net's track runs from its first
    via only, and its shield lines run from there to the row's right end on
    metal2, left for the caller to tie."""
    model = units[0].model
    if any(u.model != model for u in units):
        raise LayoutError("one row holds one device model")
    row = Row(units=units, bulk=bulk, model=model)
    placed = row.placed
    marker = tech.MOS[model]["marker"]
    markers = []

    # units, split by tap columns so that no diffusion is far from a tap
    drawn = [unit_cell(cell, unit) for unit in units]
    widths = [item[1].width() for item in drawn]
    breaks = tap_breaks(widths, [unit.label for unit in units])
    taps = []
    taps.append((tech.snap(x), tech.snap(x + TAP_WIDTH)))
    cursor = tech.snap(x + TAP_WIDTH + TAP_GAP)
    for index, (unit, (child, diff, stripes, pads)) in enumerate(zip(units, drawn)):
        if index in breaks:
            taps.append((tech.snap(cursor - UNIT_GAP + TAP_GAP),
                         tech.snap(cursor - UNIT_GAP + TAP_GAP + TAP_WIDTH)))
            cursor = tech.snap(cursor - UNIT_GAP + 2 * TAP_GAP + TAP_WIDTH)
        dx = tech.snap(cursor - diff.left)
        dy = tech.snap(y - diff.center().y)
        cell.place(child, dx, dy)
        moved_stripes = [s.moved(dx, dy) for s in stripes]
        placed.append((unit, diff.moved(dx, dy), moved_stripes, [p.moved(dx, dy) for p in pads]))
        if marker:
            shape = kdb.Region(child.begin_shapes_rec(cell.layer(marker))).bbox()
            if shape.empty():
                raise LayoutError(f"generated {unit.model} has no {marker} marker")
            markers.append(shape.to_dtype(tech.DBU).moved(dx, dy))
        cursor = tech.snap(dx + diff.right + UNIT_GAP)
    end = tech.snap(cursor - UNIT_GAP + TAP_GAP)
    taps.append((end, tech.snap(end + TAP_WIDTH)))
    row.taps = taps
    diffs = [p[1] for p in placed]
    bottom, top = min(d.bottom for d in diffs), max(d.top for d in diffs)

    # The generator draws one threshold marker per unit. One box over all the
    # row's units is added, so no gap between unit markers can fall under the
    # marker's spacing rule, whatever the unit gap.
    if markers:
        cover = kdb.DBox()
        for shape in markers:
            cover += shape
        cell.box(marker, cover.left, cover.bottom, cover.right, cover.top)

    # A unit longer than the tap columns can serve, such as a long-channel
    # device, gets a tap strip along its bottom joined to the columns beside it.
    strips = [index for index, ((_, x2), (x3, _)) in enumerate(zip(taps, taps[1:]))
              if (x3 - x2) / 2 > TAP_REACH]
    strip_top = tech.snap(bottom - TAP_GAP)
    strip_bottom = tech.snap(strip_top - TAP_WIDTH)

    # implants split halfway between each tap and its neighbouring units
    implant = tech.MOS[model]["implant"]
    tap_implant = "psdm" if implant == "nsdm" else "nsdm"
    enclosure = tech.IMPLANT_ENCLOSURE
    half_gap = TAP_GAP / 2

    def tap_span(index):
        x1, x2 = taps[index]
        left = x1 - enclosure if index == 0 else x1 - half_gap
        right = x2 + enclosure if index == len(taps) - 1 else x2 + half_gap
        return tech.snap(left), tech.snap(right)

    for index, (x1, x2) in enumerate(taps):
        _tap(cell, model, x1, bottom, x2, top)
        left, right = tap_span(index)
        cell.box(tap_implant, left, bottom - enclosure, right, top + enclosure)
        if index + 1 < len(taps):
            lowest = bottom - half_gap if index in strips else bottom - enclosure
            cell.box(implant, tech.snap(x2 + half_gap), tech.snap(lowest),
                     tech.snap(taps[index + 1][0] - half_gap), top + enclosure)
    for index in strips:
        (x1, x2), (x3, x4) = taps[index], taps[index + 1]
        tap_column(cell, x1, strip_bottom, x4, strip_top, metal1=False)
        for column in (index, index + 1):
            left, right = taps[column]
            cell.box("tap", left, strip_top, right, bottom)
            cell.box("li", left, strip_top, right, bottom)
            left, right = tap_span(column)
            cell.box(tap_implant, left, strip_bottom - enclosure, right, bottom)
        cell.box(tap_implant, tap_span(index)[0], strip_bottom - enclosure,
                 tap_span(index + 1)[1], tech.snap(strip_top + half_gap))
    tap_left, tap_right = taps[0], taps[-1]
    well = tech.MOS[model]["well"]
    well_bottom = strip_bottom - tech.NWELL_ENCLOSE_NTAP if strips else \
        bottom - tech.NWELL_ENCLOSE_PDIFF
    pad_top = max(p.top for item in placed for p in item[3])

    # source and drain tracks below, gate tracks above
    sd_nets = source_drain_nets(units, bulk)
    gate_nets = []
    for unit in units:
        if unit.gate not in gate_nets:
            gate_nets.append(unit.gate)
    for index, net in enumerate(track_slots(sd_nets, shielded)):
        track_y = tech.snap(bottom - TRACK_OFFSET - index * TRACK_PITCH)
        if net is None:
            row.shields.append(track_y)
        else:
            row.sd_tracks[net] = track_y
    for index, net in enumerate(track_slots(gate_nets, shielded)):
        track_y = tech.snap(pad_top + TRACK_OFFSET + index * TRACK_PITCH)
        if net is None:
            row.shields.append(track_y)
        else:
            row.gate_tracks[net] = track_y

    row.left = tech.snap(tap_left[0])
    row.right = tech.snap(tap_right[1])
    half = TRACK_WIDTH / 2

    # Each track runs from the row's left end, where its feed leaves, to its
    # last via only, which keeps the wiring capacitance of every net down.
    # A shielded track is fed by the caller from the right, so it starts at
    # its own first via.
    reach, first = {}, {}
    for unit, _, stripes, pads in placed:
        for index, stripe in enumerate(stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            reach[net] = max(reach.get(net, row.left), stripe.right)
            first.setdefault(("sd", net), stripe.left)
        for pad in pads:
            pad_x = tech.snap(pad.center().x)
            reach[unit.gate] = max(reach.get(unit.gate, row.left), pad_x + VIA_HALF)
            first.setdefault(("gate", unit.gate), pad_x - VIA_HALF)
    reach[bulk] = row.right
    for side, tracks in (("sd", row.sd_tracks), ("gate", row.gate_tracks)):
        for net, track_y in tracks.items():
            row.ends[net] = tech.snap(max(reach[net], row.left + 2 * VIA_HALF))
            start = row.left
            if net in shielded:
                start = row.starts[track_y] = tech.snap(first[(side, net)])
            route.hwire(cell, "met2", track_y, start, row.ends[net], TRACK_WIDTH)
    if row.shields:
        start = tech.snap(min(row.starts.values()) - TRACK_PITCH)
        for track_y in row.shields:
            route.hwire(cell, "met2", track_y, start, row.right, TRACK_WIDTH)

    # stripes down to their tracks, gate pads up to theirs
    for unit, _, stripes, pads in placed:
        for index, stripe in enumerate(stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            tie(cell, stripe.left, stripe.right, stripe.top, row.sd_tracks[net])
        for pad in pads:
            pad_x = tech.snap(pad.center().x)
            tie(cell, tech.snap(pad_x - GATE_STRAP / 2), tech.snap(pad_x + GATE_STRAP / 2),
                pad.bottom, row.gate_tracks[unit.gate])
    for x1, x2 in taps:
        tie(cell, x1, x2, bottom, row.sd_tracks[bulk])

    row.bottom = tech.snap(min([*row.sd_tracks.values(), *row.shields]) - half)
    row.top = tech.snap(max([*row.gate_tracks.values(), *row.shields]) + half)
    if well:
        box = kdb.DBox(tech.snap(tap_left[0] - tech.NWELL_ENCLOSE_NTAP),
                       tech.snap(well_bottom),
                       tech.snap(tap_right[1] + tech.NWELL_ENCLOSE_NTAP),
                       tech.snap(top + tech.NWELL_ENCLOSE_PDIFF))
        row.well = _merge_well(cell, well, box, bulk)
    return row


def _merge_well(cell, layer, box, net):
    """Draw a row's well as one box over every well within the kit's spacing."""
    # Growing the box can bring it near further wells, so it grows until it
    # takes in no more. Wells farther away stay apart and keep their own nets.
    reach = round(tech.NWELL_SPACE / tech.DBU) - 1
    wells = cell.region(layer)
    while True:
        probe = kdb.Region(box.to_itype(tech.DBU)).sized(reach)
        grown = box.dup()
        for polygon in wells.interacting(probe).each():
            grown += polygon.bbox().to_dtype(tech.DBU)
        if grown == box:
            break
        box = grown

    spacing = tech.NWELL_SPACE - tech.DBU
    near = box.enlarged(spacing, spacing)
    for other, other_net in cell.wells:
        if other_net != net and near.touches(other):
            raise LayoutError(f"the {layer} of a row on {net} would come within "
                              f"{tech.NWELL_SPACE} um of the {layer} on {other_net}")
    cell.box(layer, box.left, box.bottom, box.right, box.top)
    cell.wells.append((box, net))
    return box


def place_row(cell, units, bulk, x=0.0, y=0.0, shielded=()):
    """A row whose first tap column starts at x and whose lowest track edge is at y."""
    height = max(unit_cell(cell, unit)[1].height() for unit in units)
    tracks = len(track_slots(source_drain_nets(units, bulk), shielded))
    centre = tech.snap(y + height / 2 + TRACK_OFFSET + (tracks - 1) * TRACK_PITCH
                       + TRACK_WIDTH / 2)
    return draw_row(cell, units, bulk, centre, x, shielded)


def moved(row, dx, dy):
    """Copy of a row's record with every coordinate shifted; nothing is drawn."""
    if not (tech.on_grid(dx) and tech.on_grid(dy)):
        raise LayoutError(f"row moved off grid by ({dx}, {dy})")

    def shift_x(value):
        return tech.snap(value + dx)

    def shift_y(value):
        return tech.snap(value + dy)

    placed = [(unit, diff.moved(dx, dy), [s.moved(dx, dy) for s in stripes],
               [p.moved(dx, dy) for p in pads])
              for unit, diff, stripes, pads in row.placed]
    return replace(row, units=list(row.units),
                   sd_tracks={net: shift_y(y) for net, y in row.sd_tracks.items()},
                   gate_tracks={net: shift_y(y) for net, y in row.gate_tracks.items()},
                   left=shift_x(row.left), right=shift_x(row.right),
                   bottom=shift_y(row.bottom), top=shift_y(row.top), placed=placed,
                   taps=[(shift_x(x1), shift_x(x2)) for x1, x2 in row.taps],
                   shields=[shift_y(y) for y in row.shields],
                   starts={shift_y(y): shift_x(x) for y, x in row.starts.items()},
                   well=row.well.moved(dx, dy) if row.well is not None else None,
                   ends={net: shift_x(x) for net, x in row.ends.items()})


def label(cell, rows, ports=()):
    """A metal2 label on one track of every net that is no port, so that the
    layout's inner nets carry their schematic names."""
    named = set(ports)
    for row in rows:
        for net, y in list(row.sd_tracks.items()) + list(row.gate_tracks.items()):
            if net in named:
                continue
            named.add(net)
            cell.label(net, "met2", tech.snap(row.starts.get(y, row.left) + TRACK_WIDTH), y)


def connect(cell, rows, ports, left=None):
    """Straps on metal3 for nets on more than one track, and a pin for each port.
    The first strap column stands at left, one offset left of the rows by default."""
    tracks = {}
    for row in rows:
        for net, y in list(row.sd_tracks.items()) + list(row.gate_tracks.items()):
            tracks.setdefault(net, []).append((row, y))
    strapped = [net for net, found in tracks.items() if len(found) > 1]
    missing = [net for net in ports if net not in tracks]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no device of the layout")

    if left is None:
        left = min(row.left for row in rows) - STRAP_OFFSET
    half = TRACK_WIDTH / 2
    columns = {}
    for index, net in enumerate(strapped):
        columns[net] = tech.snap(left - index * STRAP_PITCH)

    # a feed from a strap to its row must not cross another row
    margin = half + tech.SPACE["met2"]
    for net, column in columns.items():
        for row, y in tracks[net]:
            start, stop = sorted((column - STRAP_WIDTH / 2, row.left))
            for other in rows:
                if other is row or not other.bottom - margin < y < other.top + margin:
                    continue
                if other.left < stop + tech.SPACE["met2"] and start < other.right:
                    raise LayoutError(f"the metal2 feed of {net} at y = {y:g} um would cross "
                                      f"the row from x = {other.left:g} um")

    # each strap spans only the tracks of its own net
    spans = {}
    for net, column in columns.items():
        low = tech.snap(min(y for _, y in tracks[net]) - STRAP_END)
        high = tech.snap(max(y for _, y in tracks[net]) + STRAP_END)
        spans[net] = (low, high)
        route.vwire(cell, "met3", column, low, high, STRAP_WIDTH)
        for row, y in tracks[net]:
            route.hwire(cell, "met2", y, column - 0.2, row.starts.get(y, row.left), TRACK_WIDTH)
            route.via(cell, "met2", column, y)

    for net in ports:
        if net in columns:
            column = columns[net]
            low, high = spans[net]
            cell.pin(net, "met3", column - STRAP_WIDTH / 2, low, column + STRAP_WIDTH / 2, high)
        else:
            row, y = tracks[net][0]
            cell.pin(net, "met2", row.left, y - half, row.ends.get(net, row.right), y + half)
    return columns
