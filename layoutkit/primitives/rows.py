# ----------------------------------------------------------------------------
# rows.py  Rows of transistor units with tracks, taps and straps
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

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
ROW_GAP = 0.60
GATE_STRAP = 0.23        # metal1 from a gate contact up to its track
LMIN_ROW = 0.25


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


# ---- Checks -----------------------------------------------------------------

def check_device(device, name):
    model = tech.model_name(device.model)
    rules = tech.MOS[model]
    if device.nf < 1:
        raise LayoutError(f"{name}: finger count {device.nf} must be at least 1")
    if device.nf % 2:
        raise LayoutError(f"{name}: finger count {device.nf} is odd, and the row pattern "
                          "needs a source at both ends of every unit")
    finger = round(device.w / device.nf, 6)
    tech.check_size(f"{name} length", device.l, rules["lmin"])
    tech.check_size(f"{name} finger width", finger, rules["wmin"])
    if not tech.on_grid(finger, 2 * tech.GRID):
        raise LayoutError(f"{name}: finger width {finger} um is not a multiple of "
                          f"{2 * tech.GRID} um, so the diffusion edge would be off grid")
    if device.l < LMIN_ROW:
        raise LayoutError(f"{name}: length {device.l} um is under {LMIN_ROW} um, where the "
                          "gate contacts of neighbouring fingers collide")
    if device.m < 1:
        raise LayoutError(f"{name}: multiplier {device.m} must be at least 1")
    return model, finger


def check_pattern(pattern, counts):
    """A row pattern of A, B and D units whose A and B share one centroid."""
    if not pattern:
        raise LayoutError("the pattern is empty")
    letters = set(pattern)
    if not letters <= {"A", "B", "D"}:
        raise LayoutError(f"pattern {pattern!r} may hold only A, B and D")
    if pattern[0] != "D" or pattern[-1] != "D":
        raise LayoutError(f"pattern {pattern!r} needs a dummy at each end")
    for label, count in counts.items():
        if pattern.count(label) != count:
            raise LayoutError(f"pattern {pattern!r} has {pattern.count(label)} units {label}, "
                              f"the netlist gives {count}")
    centres = {}
    for label in ("A", "B"):
        places = [i for i, letter in enumerate(pattern) if letter == label]
        if not places:
            raise LayoutError(f"pattern {pattern!r} has no unit {label}")
        centres[label] = sum(places) / len(places)
    if abs(centres["A"] - centres["B"]) > 1e-9:
        raise LayoutError(f"pattern {pattern!r} is not common-centroid: A at "
                          f"{centres['A']:g}, B at {centres['B']:g}")


# ---- Unit geometry ----------------------------------------------------------

def unit_cell(cell, unit):
    gds = magic.device(unit.model, w=unit.w, l=unit.l, nf=unit.nf, m=1, guard=0,
                       topc=1, botc=0, full_metal=1, viasrc=100, viadrn=100, viagate=100)
    child = cell.read_cell(gds)
    layout = cell.layout
    diff = kdb.Region(child.begin_shapes_rec(cell.layer("diff"))).bbox().to_dtype(tech.DBU)
    stripes, pads = [], []
    for polygon in kdb.Region(child.begin_shapes_rec(cell.layer("met1"))).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.bottom >= diff.top:
            pads.append(box)
        elif box.top <= diff.top + 1e-6 and box.height() >= 0.5 * diff.height():
            stripes.append(box)
    stripes.sort(key=lambda b: b.center().x)
    pads.sort(key=lambda b: b.center().x)
    if len(stripes) != unit.nf + 1 or len(pads) != unit.nf:
        raise LayoutError(f"generated {unit.model} has {len(stripes)} contact stripes and "
                          f"{len(pads)} gate pads for {unit.nf} fingers")
    return child, diff, stripes, pads


# ---- Rows -------------------------------------------------------------------

TAP_SPAN = 20.0          # longest run of diffusion between two tap columns


def tap_breaks(widths):
    """Unit indices before which an inner tap column goes, placed symmetrically."""
    total = sum(widths) + UNIT_GAP * (len(widths) - 1)
    segments = max(1, int(-(-total // TAP_SPAN)))
    count = len(widths)
    breaks = set()
    for index in range(1, segments):
        place = round(index * count / segments)
        if 0 < place < count:
            breaks.add(place)
            breaks.add(count - place)
    return breaks


def _tap(cell, row_model, x1, y1, x2, y2):
    """Tap strip of the row's well with its contacts up to metal1."""
    tap_implant = "psdm" if tech.MOS[row_model]["tap"] == "ptap" else "nsdm"
    cell.box("tap", x1, y1, x2, y2)
    enclosure = tech.IMPLANT_ENCLOSURE
    cell.box(tap_implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    route.cuts(cell, "licon", tech.LICON, tech.LICON_SPACE,
               x1 + tech.TAP_LICON_ENCLOSURE, y1 + tech.TAP_LICON_ENCLOSURE,
               x2 - tech.TAP_LICON_ENCLOSURE, y2 - tech.TAP_LICON_ENCLOSURE)
    cell.box("li", x1, y1, x2, y2)
    route.cuts(cell, "mcon", 0.17, 0.19, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    cell.box("met1", x1, y1, x2, y2)


def draw_row(cell, units, bulk, y):
    """Units left to right with the diffusion centred on y, between tap columns."""
    model = units[0].model
    if any(u.model != model for u in units):
        raise LayoutError("one row holds one device model")
    row = Row(units=units, bulk=bulk, model=model)
    placed = row.placed

    # units, split by tap columns so that no diffusion is far from a tap
    drawn = [unit_cell(cell, unit) for unit in units]
    widths = [item[1].width() for item in drawn]
    breaks = tap_breaks(widths)
    taps = []
    x = tech.snap(TAP_WIDTH + TAP_GAP)
    taps.append((0.0, TAP_WIDTH))
    for index, (unit, (child, diff, stripes, pads)) in enumerate(zip(units, drawn)):
        if index in breaks:
            taps.append((tech.snap(x - UNIT_GAP + TAP_GAP),
                         tech.snap(x - UNIT_GAP + TAP_GAP + TAP_WIDTH)))
            x = tech.snap(x - UNIT_GAP + 2 * TAP_GAP + TAP_WIDTH)
        dx = tech.snap(x - diff.left)
        dy = tech.snap(y - diff.center().y)
        cell.place(child, dx, dy)
        moved = [s.moved(dx, dy) for s in stripes]
        placed.append((unit, diff.moved(dx, dy), moved, [p.moved(dx, dy) for p in pads]))
        x = tech.snap(dx + diff.right + UNIT_GAP)
    end = tech.snap(x - UNIT_GAP + TAP_GAP)
    taps.append((end, tech.snap(end + TAP_WIDTH)))
    diffs = [p[1] for p in placed]
    bottom, top = diffs[0].bottom, diffs[0].top

    # implants split halfway between each tap and its neighbouring units
    implant = tech.MOS[model]["implant"]
    tap_implant = "psdm" if implant == "nsdm" else "nsdm"
    enclosure = tech.IMPLANT_ENCLOSURE
    half_gap = TAP_GAP / 2
    for index, (x1, x2) in enumerate(taps):
        _tap(cell, model, x1, bottom, x2, top)
        left = x1 - enclosure if index == 0 else x1 - half_gap
        right = x2 + enclosure if index == len(taps) - 1 else x2 + half_gap
        cell.box(tap_implant, tech.snap(left), bottom - enclosure, tech.snap(right), top + enclosure)
        if index + 1 < len(taps):
            cell.box(implant, tech.snap(x2 + half_gap), bottom - enclosure,
                     tech.snap(taps[index + 1][0] - half_gap), top + enclosure)
    tap_left, tap_right = taps[0], taps[-1]
    well = tech.MOS[model]["well"]
    pad_top = max(p.top for item in placed for p in item[3])

    # source and drain tracks below, gate tracks above
    sd_nets, gate_nets = [], []
    for unit, _, stripes, pads in placed:
        for index, _ in enumerate(stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            if net not in sd_nets:
                sd_nets.append(net)
        if unit.gate not in gate_nets:
            gate_nets.append(unit.gate)
    if bulk not in sd_nets:
        sd_nets.append(bulk)
    for index, net in enumerate(sd_nets):
        row.sd_tracks[net] = tech.snap(bottom - TRACK_OFFSET - index * TRACK_PITCH)
    for index, net in enumerate(gate_nets):
        row.gate_tracks[net] = tech.snap(pad_top + TRACK_OFFSET + index * TRACK_PITCH)

    row.left = tech.snap(tap_left[0])
    row.right = tech.snap(tap_right[1])
    half = TRACK_WIDTH / 2
    for net, track_y in row.sd_tracks.items():
        route.hwire(cell, "met2", track_y, row.left, row.right, TRACK_WIDTH)
    for net, track_y in row.gate_tracks.items():
        route.hwire(cell, "met2", track_y, row.left, row.right, TRACK_WIDTH)

    # stripes down to their tracks, gate pads up to theirs
    for unit, _, stripes, pads in placed:
        for index, stripe in enumerate(stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            track_y = row.sd_tracks[net]
            x = tech.snap(stripe.center().x)
            cell.box("met1", stripe.left, track_y - half, stripe.right, stripe.top)
            route.via(cell, "met1", x, track_y)
        for pad in pads:
            track_y = row.gate_tracks[unit.gate]
            x = tech.snap(pad.center().x)
            cell.box("met1", tech.snap(x - GATE_STRAP / 2), pad.bottom,
                     tech.snap(x + GATE_STRAP / 2), track_y + half)
            route.via(cell, "met1", x, track_y)
    for x1, x2 in taps:
        track_y = row.sd_tracks[bulk]
        cell.box("met1", x1, track_y - half, x2, bottom)
        route.via(cell, "met1", tech.snap((x1 + x2) / 2), track_y)

    row.bottom = tech.snap(min(row.sd_tracks.values()) - half)
    row.top = tech.snap(max(row.gate_tracks.values()) + half)
    if well:
        box = kdb.DBox(tech.snap(tap_left[0] - tech.NWELL_ENCLOSE_NTAP),
                       tech.snap(bottom - tech.NWELL_ENCLOSE_PDIFF),
                       tech.snap(tap_right[1] + tech.NWELL_ENCLOSE_NTAP),
                       tech.snap(top + tech.NWELL_ENCLOSE_PDIFF))
        # one well over the generator's own wells and any row drawn before,
        # so that no notch is left between units or rows
        box += cell.region(well).bbox().to_dtype(tech.DBU)
        cell.box(well, box.left, box.bottom, box.right, box.top)
    return row


def connect(cell, rows, ports):
    """Straps on metal3 for nets on more than one track, and a pin for each port."""
    tracks = {}
    for row in rows:
        for net, y in list(row.sd_tracks.items()) + list(row.gate_tracks.items()):
            tracks.setdefault(net, []).append((row, y))
    strapped = [net for net, found in tracks.items() if len(found) > 1]
    missing = [net for net in ports if net not in tracks]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no device of the layout")

    left = min(row.left for row in rows)
    bottom = min(row.bottom for row in rows)
    top = max(row.top for row in rows)
    half = TRACK_WIDTH / 2
    columns = {}
    for index, net in enumerate(strapped):
        x = tech.snap(left - STRAP_OFFSET - index * STRAP_PITCH)
        columns[net] = x
        route.vwire(cell, "met3", x, bottom, top, STRAP_WIDTH)
    for net, column in columns.items():
        for row, y in tracks[net]:
            route.hwire(cell, "met2", y, column - 0.2, row.left, TRACK_WIDTH)
            route.via(cell, "met2", column, y)

    for net in ports:
        if net in columns:
            x = columns[net]
            cell.pin(net, "met3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
        else:
            row, y = tracks[net][0]
            cell.pin(net, "met2", row.left, y - half, row.right, y + half)
    return columns
