# ----------------------------------------------------------------------------
# mim_array.py  Common-centroid MIM unit arrays
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from layoutkit import magic, netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import rings
from layoutkit.tech import LayoutError

MODEL = "cap_mim_m3_1"
DUMMY = "D"
PITCH_GRID = 0.01        # the generator centres its unit, so halves stay on grid
LINE_ROW = 1.00          # metal3 line in the gap between two rows
TRACK_WIDTH = 0.20       # metal2 from a bottom plate to its bus
TRACK_PITCH = 0.55
TRACK_MARGIN = 0.15      # metal3 line edge to the outermost track under it
STUB_CUTS = 2            # via2 cuts from a bottom plate down to its stub
TOP_LINE = 1.60          # metal5 line over a column of top plates
TOP_SLOT = 1.60          # top plate centre to each of two metal5 lines
TWO_LINES_MIN = 5.0      # narrowest unit whose top plate lands two metal5 lines
LINE_END = 0.20          # metal5 line below the lowest top plate, past its cuts
BRIDGE = 2.00            # a dummy's ties to the grounded lines
FRAME = 2.40             # grounded ring that ends every line
FENCE = 1.20             # outer part of the frame that carries the fence
BUS_BOTTOM = (0.50, 0.90)    # width and pitch of a bottom-plate bus on metal3
BUS_TOP = (1.20, 1.60)       # width and pitch of a top-plate bus on metal4
BUS_GAP = 1.00           # frame to the first bus
PIN_LENGTH = 1.00
WIDE_SPACE = 0.40        # metal3 and metal4 beside a line wider than 3 um


@dataclass
class Unit:
    label: str           # group letter, in lower case for its second instance
    name: str
    top: str
    bottom: str
    w: float
    l: float

    @property
    def size(self):
        return (self.w, self.l)


@dataclass
class Plan:
    pins: list
    w: float
    l: float
    grid: list           # rows of units, the first row at the top
    net: str             # dummies, lines, shield and ring
    slots: int           # metal5 lines over each column


@dataclass
class Plates:
    frame: tuple         # outer edge of the grounded frame: left, bottom, right, top
    tracks: dict         # bottom-plate tracks by net: left, right and stub y
    lines: dict          # top-plate lines by net: x and bottom end


# ---- Checks -----------------------------------------------------------------

def _check_groups(groups):
    if not groups:
        raise LayoutError("the array needs at least one group of capacitors")
    seen = set()
    for letter, names in groups.items():
        if not isinstance(letter, str) or len(letter) != 1 or not letter.isupper():
            raise LayoutError(f"group {letter!r} must be named by one capital letter")
        if letter == DUMMY:
            raise LayoutError(f"group letter {DUMMY} is taken by the dummies")
        if not names:
            raise LayoutError(f"group {letter} is empty")
        if len(names) > 2:
            raise LayoutError(f"group {letter} holds {len(names)} instances, at most two "
                              "(upper and lower case in the pattern)")
        for name in names:
            if name.upper() in seen:
                raise LayoutError(f"instance {name} is named twice")
            seen.add(name.upper())


def _check_unit(device, name, reference):
    model = device.model.lower().removeprefix("sky130_fd_pr__")
    if model != MODEL:
        raise LayoutError(f"{name} is a {device.model}, not a {MODEL}")
    rules = tech.MIM[MODEL]
    for side, value in (("width", device.w), ("length", device.l)):
        tech.check_size(f"{name} {side}", value, rules["wmin"])
        if value > rules["wmax"] + 1e-9:
            raise LayoutError(f"{name} {side} = {value} um is over the kit's maximum of "
                              f"{rules['wmax']} um")
        if not tech.on_grid(value, PITCH_GRID):
            raise LayoutError(f"{name} {side} = {value} um is off the {PITCH_GRID} um grid, "
                              "so the centred unit's edges would be off grid")
    if device.m < 1:
        raise LayoutError(f"{name}: multiplier {device.m} must be at least 1")
    if reference is not None and (device.w, device.l) != (reference.w, reference.l):
        raise LayoutError(f"{name} is {device.w} x {device.l} um, the array's unit is "
                          f"{reference.w} x {reference.l} um")


def check_pattern(pattern, counts):
    """Rows of unit labels in which every group shares the array's centre."""
    if isinstance(pattern, str) or not pattern or not all(pattern):
        raise LayoutError("the pattern must be a list of non-empty rows")
    width = len(pattern[0])
    if any(len(row) != width for row in pattern):
        raise LayoutError(f"pattern rows differ in length: {list(pattern)}")
    labels = "".join(pattern)
    unknown = set(labels) - set(counts)
    if unknown:
        raise LayoutError(f"pattern holds {''.join(sorted(unknown))}, which is no instance "
                          "of the groups")
    for label, count in counts.items():
        if labels.count(label) != count:
            raise LayoutError(f"pattern has {labels.count(label)} units {label}, the netlist "
                              f"gives {count}")

    centre = ((len(pattern) - 1) / 2, (width - 1) / 2)
    for group in sorted({label.upper() for label in counts}):
        places = [(row, column) for row, line in enumerate(pattern)
                  for column, label in enumerate(line) if label.upper() == group]
        mean = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
        if abs(mean[0] - centre[0]) > 1e-9 or abs(mean[1] - centre[1]) > 1e-9:
            raise LayoutError(f"pattern is not common-centroid: group {group} is centred at "
                              f"row {mean[0]:g}, column {mean[1]:g}, the array at row "
                              f"{centre[0]:g}, column {centre[1]:g}")


def _check_columns(grid, slots):
    for column in range(len(grid[0])):
        nets = {row[column].top for row in grid}
        if len(nets) > slots:
            raise LayoutError(f"column {column} holds top plates of {len(nets)} nets "
                              f"({', '.join(sorted(nets))}), and {slots} metal5 lines run over it")


def plan(netlist_path, cell, groups, pattern, dummy="CD", kit=tech.KIT):
    """Check every input and return the array's units, drawing nothing."""
    tech.require_kit(kit)
    _check_groups(groups)
    _, pins, devices = netlist.read(netlist_path, cell)
    found = {}
    for letter, names in groups.items():
        for index, name in enumerate(names):
            found[letter if index == 0 else letter.lower()] = (name, netlist.instance(devices, name))
    if dummy.upper() in {name.upper() for name, _ in found.values()}:
        raise LayoutError(f"dummy {dummy} is also named in a group")
    dummy_device = netlist.instance(devices, dummy)

    # the dummy ring sets the array's unit
    reference = None
    for name, device in [(dummy, dummy_device)] + list(found.values()):
        _check_unit(device, name, reference)
        reference = reference or device
    net = dummy_device.nets["C"]
    if dummy_device.nets["B"] != net:
        raise LayoutError(f"dummy {dummy} must have both plates on one net")

    check_pattern(pattern, {label: device.m for label, (_, device) in found.items()})
    rows, columns = len(pattern), len(pattern[0])
    ring = 2 * (rows + columns) + 4
    if dummy_device.m != ring:
        raise LayoutError(f"dummy {dummy} has {dummy_device.m} units, the ring around "
                          f"{rows} x {columns} units holds {ring}")

    grid = []
    for line in pattern:
        grid.append([])
        for label in line:
            name, device = found[label]
            grid[-1].append(Unit(label, name, device.nets["C"], device.nets["B"], device.w, device.l))
    slots = 2 if reference.w >= TWO_LINES_MIN - 1e-9 else 1
    _check_columns(grid, slots)
    return Plan(pins, reference.w, reference.l, grid, net, slots)


# ---- Unit geometry ----------------------------------------------------------

@dataclass
class Shapes:
    metal3: kdb.DBox     # bottom plate
    capm: kdb.DBox
    top: kdb.DBox        # metal4 on the top plate
    strip: kdb.DBox      # metal4 strip on the bottom plate


def unit_shapes(cell, child):
    def boxes(layer):
        region = kdb.Region(child.begin_shapes_rec(cell.layer(layer))).merged()
        return [polygon.bbox().to_dtype(tech.DBU) for polygon in region.each()]

    metal3, capm, metal4 = boxes("met3"), boxes("capm"), boxes("met4")
    if len(metal3) != 1 or len(capm) != 1 or len(metal4) != 2:
        raise LayoutError(f"generated {MODEL} has {len(metal3)} bottom plates, {len(capm)} "
                          f"capm shapes and {len(metal4)} metal4 shapes, not 1, 1 and 2")
    metal4.sort(key=lambda box: box.area(), reverse=True)
    return Shapes(metal3[0], capm[0], metal4[0], metal4[1])


@dataclass
class Pitch:
    x: float
    y: float
    line3: tuple         # metal3 line beside a unit: left edge, right edge less one pitch
    row3: tuple          # the same between rows
    line4: tuple         # metal4 lines likewise
    row4: tuple


def pitch(shapes, tracks):
    """Unit pitch with the grounded lines and the bottom-plate tracks in its gaps."""
    space3, space4 = WIDE_SPACE, WIDE_SPACE
    keep = tech.CAPM_METAL3_SPACE
    m3, capm = shapes.metal3, shapes.capm
    metal4 = shapes.top + shapes.strip

    left = max(m3.right + space3, capm.right + keep)
    right = min(m3.left - space3, capm.left - keep)
    channel = 2 * TRACK_MARGIN + (tracks - 1) * TRACK_PITCH + TRACK_WIDTH
    x = tech.snap_up(left + channel - right, PITCH_GRID)
    bottom = max(m3.top + space3, capm.top + keep)
    top = min(m3.bottom - space3, capm.bottom - keep)
    y = tech.snap_up(bottom + LINE_ROW - top, PITCH_GRID)
    line4 = (metal4.right + space4, metal4.left - space4)
    row4 = (metal4.top + space4, metal4.bottom - space4)
    return Pitch(x, y, (left, right), (bottom, top), line4, row4)


# ---- Lone capacitor ---------------------------------------------------------

def check_lone(device, name, kit=tech.KIT):
    """One capacitor outside an array, checked as a unit is."""
    tech.require_kit(kit)
    _check_unit(device, name, None)
    if device.m != 1:
        raise LayoutError(f"{name} has {device.m} units, a lone capacitor is drawn with one")


def lone(cell, device, name, kit=tech.KIT):
    """Generated cell and shapes of one capacitor outside an array. Returns
    the child cell, not yet placed."""
    check_lone(device, name, kit)
    child = cell.read_cell(magic.capacitor(MODEL, device.w, device.l))
    return child, unit_shapes(cell, child)


# ---- Drawing ----------------------------------------------------------------

def draw(netlist_path, cell, groups, pattern, dummy="CD", kit=tech.KIT):
    """A shielded common-centroid array: a ring of dummies, grounded metal3 and
    metal4 lines in every gap, a metal1 plane below, a fence of stacked vias
    on a p-tap ring around it, and one bus for each plate net outside."""
    layout, arranged, plates = unrouted(netlist_path, cell, groups, pattern, dummy, kit)
    _buses(layout, arranged, plates.frame, plates.tracks, plates.lines)
    return layout


def unrouted(netlist_path, cell, groups, pattern, dummy="CD", kit=tech.KIT):
    """The array without its buses, for a caller that routes the plates
    itself. Each bottom-plate track ends at its stub, and each top plate has
    its via4 cuts but no metal5 line yet."""
    arranged = plan(netlist_path, cell, groups, pattern, dummy, kit)
    layout = Cell(cell)
    rows, columns = len(arranged.grid), len(arranged.grid[0])
    ring = (arranged.w, arranged.l)
    sizes = {ring} | {unit.size for line in arranged.grid for unit in line}
    children = {size: layout.read_cell(magic.capacitor(MODEL, *size)) for size in sorted(sizes)}
    drawn = {size: unit_shapes(layout, child) for size, child in children.items()}
    shapes = drawn[ring]
    step = pitch(shapes, rows)
    if arranged.slots == 2 and shapes.top.width() < 2 * TOP_SLOT + 1.18 - 1e-9:
        raise LayoutError(f"the generated top plate is {shapes.top.width():.2f} um wide, too "
                          "narrow for two metal5 lines")

    def origin(column, row):
        """Generator origin of the unit in a column and a row counted from the
        bottom, with the dummies at -1 and at the far end."""
        return (round((column + 1) * step.x, 6), round((row + 1) * step.y, 6))

    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            inside = 0 <= column < columns and 0 <= row < rows
            size = arranged.grid[rows - 1 - row][column].size if inside else ring
            layout.place(children[size], *origin(column, row))

    frame = _lines(layout, step, origin, rows, columns)
    _strip_shields(layout, shapes, step, origin, arranged.slots, frame, columns)
    _dummy_ties(layout, shapes, step, origin, rows, columns)
    tracks = _bottom_tracks(layout, arranged, drawn, step, origin)
    lines = _top_lines(layout, arranged, drawn, origin)
    outer = _shield(layout, frame, arranged.net, tracks)
    return layout, arranged, Plates(outer, tracks, lines)


def _lines(layout, step, origin, rows, columns):
    """Grounded metal3 and metal4 lines in every gap, ended by a frame."""
    left3, right3 = step.line3
    bottom3, top3 = step.row3
    left4, right4 = step.line4
    bottom4, top4 = step.row4
    inner3 = (origin(-1, 0)[0] + right3, origin(0, -1)[1] + top3,
              origin(columns, 0)[0] + left3, origin(0, rows)[1] + bottom3)
    inner4 = (origin(-1, 0)[0] + right4, origin(0, -1)[1] + top4,
              origin(columns, 0)[0] + left4, origin(0, rows)[1] + bottom4)
    outer = (inner3[0] - FRAME, inner3[1] - FRAME, inner3[2] + FRAME, inner3[3] + FRAME)

    for layer, inner, (left, right), (bottom, top) in (
            ("met3", inner3, step.line3, step.row3), ("met4", inner4, step.line4, step.row4)):
        _frame(layout, layer, inner, outer)
        for column in range(-1, columns):
            x = origin(column, 0)[0]
            layout.box(layer, x + left, inner[1], x + step.x + right, inner[3])
        for row in range(-1, rows):
            y = origin(0, row)[1]
            layout.box(layer, inner[0], y + bottom, inner[2], y + step.y + top)
    return outer


def _frame(layout, layer, inner, outer):
    layout.box(layer, outer[0], outer[1], outer[2], inner[1])
    layout.box(layer, outer[0], inner[3], outer[2], outer[3])
    layout.box(layer, outer[0], inner[1], inner[0], inner[3])
    layout.box(layer, inner[2], inner[1], outer[2], inner[3])


def _strip_shields(layout, shapes, step, origin, slots, frame, columns):
    """Grounded metal5 over every bottom-plate strip and the metal4 line beside
    it, cut down to that line, so no top-plate line sees another unit's strip."""
    space = tech.SPACE["met5"]
    reach = TOP_SLOT + TOP_LINE / 2 if slots == 2 else TOP_LINE / 2
    centre = shapes.top.center().x
    left = tech.snap(max(shapes.strip.left - 0.10, centre + reach + space))
    right = tech.snap(min(step.x + centre - reach - space, step.x + step.line4[1]))
    cut, gap, below, above = tech.CUTS["met4"][1:]
    if right - left < max(TOP_LINE, cut + 2 * above) - 1e-9:
        raise LayoutError(f"no room for a grounded metal5 line beside the strip of a "
                          f"{shapes.top.width():.2f} um top plate")

    # The cuts are centred on the part of the line over the metal4 line, and
    # held back from the metal5 edge by its enclosure, which a 6 um unit
    # would miss by 5 nm.
    lowest = max(left + above, step.line4[0] + below) + cut / 2
    highest = min(right - above, step.x + step.line4[1] - below) - cut / 2
    if highest < lowest - 1e-9:
        raise LayoutError(f"no room for the via4 cuts of the grounded metal5 line beside "
                          f"the strip of a {shapes.top.width():.2f} um top plate")
    middle = tech.snap(min(max((max(left, step.line4[0]) + right) / 2, lowest), highest))
    bottom, top = frame[1] + FRAME / 2, frame[3] - FRAME / 2
    for column in range(-1, columns + 1):
        x = origin(column, 0)[0]
        layout.box("met5", tech.snap(x + left), bottom, tech.snap(x + right), top)
        route.cuts(layout, "via4", cut, gap, x + middle - cut / 2, bottom + 1.0,
                   x + middle + cut / 2, top - 1.0)


def _dummy_ties(layout, shapes, step, origin, rows, columns):
    """Both plates of every dummy tied outwards to the frame."""
    half = BRIDGE / 2
    m3, top = shapes.metal3, shapes.top
    cx3, cy3 = m3.center().x, m3.center().y
    cx4, cy4 = top.center().x, top.center().y
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            x, y = origin(column, row)
            if row == rows:
                layout.box("met3", x + cx3 - half, y + m3.top, x + cx3 + half, y + step.row3[0])
                layout.box("met4", x + cx4 - half, y + top.top, x + cx4 + half, y + step.row4[0])
            elif row == -1:
                layout.box("met3", x + cx3 - half, y + step.row3[1], x + cx3 + half, y + m3.bottom)
                layout.box("met4", x + cx4 - half, y + step.row4[1], x + cx4 + half,
                           y + top.bottom)
            elif column == -1:
                layout.box("met3", x + step.line3[1], y + cy3 - half, x + m3.left, y + cy3 + half)
                layout.box("met4", x + step.line4[1], y + cy4 - half, x + top.left, y + cy4 + half)
            elif column == columns:
                layout.box("met3", x + m3.right, y + cy3 - half, x + step.line3[0], y + cy3 + half)
                layout.box("met4", x + top.right, y + cy4 - half, x + step.line4[0],
                           y + cy4 + half)


def _bottom_tracks(layout, arranged, drawn, step, origin):
    """From each bottom plate a via2 stub to its own track in the channel on
    its right, the lowest unit on the innermost track. Returns x and top end
    of every track by net."""
    rows = len(arranged.grid)
    cut = tech.CUTS["met2"][1]
    tracks = {}
    for index, line in enumerate(arranged.grid):
        row = rows - 1 - index
        for column, unit in enumerate(line):
            capm = drawn[unit.size].capm
            via_x = tech.snap_up(capm.right + tech.CAPM_VIA2_SPACE + 0.05 + cut / 2)
            stub_y = tech.snap(capm.center().y)
            x, y = origin(column, row)
            left = tech.snap(x + step.line3[0] + TRACK_MARGIN + row * TRACK_PITCH)
            right = round(left + TRACK_WIDTH, 6)
            route.via(layout, "met2", x + via_x, y + stub_y, rows=STUB_CUTS)
            route.hwire(layout, "met2", y + stub_y, x + via_x, right, TRACK_WIDTH)
            tracks.setdefault(unit.bottom, []).append((left, right, y + stub_y))
    return tracks


def _top_lines(layout, arranged, drawn, origin):
    """Metal5 lines over every column, each unit's top plate cut up to the
    line of its net. Returns x and bottom end of every line by net."""
    rows, columns = len(arranged.grid), len(arranged.grid[0])
    offsets = [-TOP_SLOT, TOP_SLOT] if arranged.slots == 2 else [0.0]
    enclosure = tech.CUTS["met4"][3]
    cut, space = tech.CUTS["met4"][1], tech.CUTS["met4"][2]
    lines = {}
    for column in range(columns):
        nets = _nets(arranged.pins, {line[column].top for line in arranged.grid})
        slots = [nets[index % len(nets)] for index in range(len(offsets))]
        lowest = drawn[arranged.grid[-1][column].size].top
        x0, _ = origin(column, 0)
        start = origin(column, 0)[1] + lowest.bottom - LINE_END
        for offset, net in zip(offsets, slots):
            x = tech.snap(x0 + lowest.center().x + offset)
            lines.setdefault(net, []).append((x, start))
            for index, line in enumerate(arranged.grid):
                if line[column].top != net:
                    continue
                top = drawn[line[column].size].top
                _, y = origin(column, rows - 1 - index)
                route.cuts(layout, "via4", cut, space, x - cut / 2, y + top.bottom + enclosure,
                           x + cut / 2, y + top.top - enclosure)
    return lines


def _shield(layout, frame, net, tracks):
    """Metal1 plane under the array and the fence: metal1 to metal4 rings with
    stacked cuts on a p-tap ring, metal2 opened where the tracks leave."""
    left, bottom, right, top = frame
    layout.box("met1", left, bottom, right, top)
    inner = (left + FENCE, bottom + FENCE, right - FENCE, top - FENCE)
    inset = tech.snap((FENCE - rings.TAP_WIDTH) / 2)
    rings.tap_ring(layout, left + inset + rings.TAP_WIDTH, bottom + inset + rings.TAP_WIDTH,
                   right - inset - rings.TAP_WIDTH, top - inset - rings.TAP_WIDTH,
                   "psdm", net, pin_side=2)

    space = tech.SPACE["met2"] + 0.16
    holes = kdb.Region()
    for pieces in tracks.values():
        for track_left, track_right, _ in pieces:
            holes.insert(kdb.DBox(track_left - space, bottom - 1, track_right + space,
                                  inner[1] + 1).to_itype(tech.DBU))
    for side in _sides(inner, frame):
        band = kdb.Region(kdb.DBox(*side).to_itype(tech.DBU)) - holes
        for polygon in band.each():
            box = polygon.bbox().to_dtype(tech.DBU)
            layout.box("met2", box.left, box.bottom, box.right, box.top)
            for lower in ("met1", "met2"):
                name, size, gap, below, above = tech.CUTS[lower]
                margin = max(below, above) + 0.05
                if min(box.width(), box.height()) >= size + 2 * margin:
                    route.cuts(layout, name, size, gap, box.left + margin, box.bottom + margin,
                               box.right - margin, box.top - margin)
    name, size, gap, below, above = tech.CUTS["met3"]
    margin = max(below, above) + 0.05
    for side in _sides(inner, frame):
        route.cuts(layout, name, size, gap, side[0] + margin, side[1] + margin,
                   side[2] - margin, side[3] - margin)
    return frame


def _sides(inner, outer):
    return [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]


def _nets(pins, used):
    ordered = [net for net in pins if net in used]
    return ordered + sorted(set(used) - set(ordered))


def _buses(layout, arranged, frame, tracks, lines):
    """Bottom-plate buses on metal3 below the array and top-plate buses on
    metal4 above it, each with its pin at the left end."""
    left, bottom, _, top = frame
    width, step = BUS_BOTTOM
    for index, net in enumerate(_nets(arranged.pins, tracks)):
        y = tech.snap(bottom - BUS_GAP - width / 2 - index * step)
        end = max(piece[1] for piece in tracks[net]) + 0.30
        route.hwire(layout, "met3", y, left, end, width)
        for track_left, track_right, stub in tracks[net]:
            x = round((track_left + track_right) / 2, 6)
            route.vwire(layout, "met2", x, y, stub + TRACK_WIDTH / 2, TRACK_WIDTH)
            route.via(layout, "met2", x, y)
        layout.pin(net, "met3", left, y - width / 2, left + PIN_LENGTH, y + width / 2)

    width, step = BUS_TOP
    reach = tech.CUTS["met4"][1] / 2 + tech.CUTS["met4"][4]
    for index, net in enumerate(_nets(arranged.pins, lines)):
        y = tech.snap(top + BUS_GAP + width / 2 + index * step)
        end = max(x for x, _ in lines[net]) + TOP_LINE
        route.hwire(layout, "met4", y, left, end, width)
        for x, start in lines[net]:
            route.vwire(layout, "met5", x, start, y + reach, TOP_LINE)
            route.via(layout, "met4", x, y)
        layout.pin(net, "met4", left, y - width / 2, left + PIN_LENGTH, y + width / 2)
