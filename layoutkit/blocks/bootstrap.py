# ----------------------------------------------------------------------------
# bootstrap.py  Bootstrapped input switch with its shielded gate
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import klayout.db as kdb

from layoutkit import netlist, route, tech
from layoutkit.cell import Cell
from layoutkit.primitives import mim_array, rings, rows
from layoutkit.tech import LayoutError

CELL = "bootstrap"
GATE = "GATE"
GROUND = "VSS"
CAPACITOR = "CB"
PORTS = ["IN", "B0", "B1", "B2", "B3", "PH1D", "VDD", "VSS"]

# Rows from the bottom, each unit given by its instance and the net of its
# left stripe. The switches sit lowest, so their outputs leave downwards and
# the boosted gate stays above them. The TOP n-well row lies between the two
# NMOS rows, so the gate tracks of all three meet at one link on the right.
# A few fF on PASS can keep the gate from boosting at all, so PASS sits at the
# left ends of the n-well row and the row above it, and its strap is the
# nearest.
SWITCHES = [("MS0", "IN"), ("MS1", "IN"), ("MS2", "IN"), ("MS3", "IN"), ("MNT", "IN")]
BOOSTED = [("MPX", "PASS"), ("MPG", "TOP"), ("MPC", "TOP")]
LOGIC = [("MNX", "PASS"), ("MNH", "PASS"), ("MNB", "BOTTOM"), ("MNI", "VSS"), ("MNJ", "VSS"),
         ("MND", "VSS"), ("MNP", "GUARD")]
CLOCK = [("MPI", "VDD"), ("MPJ", "VDD")]
ROWS = [SWITCHES, BOOSTED, LOGIC, CLOCK]
STRAPPED = [1, 2, 0, 3]  # rows in the order their nets take strap columns
OUTPUTS = ["B0", "B1", "B2", "B3"]

LINK_GAP = 1.30          # last row end to the gate link
LINK_WIDTH = 0.30
LINK_SHIELD = 0.65       # gate link to each grounded metal3 line beside it
PLANE_HALF = 1.00        # grounded metal2 under the link, each side of it
PLANE_STEP = 0.60        # pitch of the cuts from a metal1 plane to its shield line
STUB_WIDTH = 0.40
STUB_OFFSET = 0.40       # output stub left of its drain contact
PIN_LENGTH = 1.00
PAD = 0.60               # metal3 landing of the TOP stack, for the minimum area
TOP_WIDTH = 0.60
PLATE_MARGIN = 0.50      # bottom plate edge below the BOTTOM track


# ---- Plan -------------------------------------------------------------------

def plan(netlist_path, name=CELL, kit=tech.KIT):
    """Every row's bulk and units from the netlist, checked before drawing."""
    tech.require_kit(kit)
    _, pins, devices = netlist.read(netlist_path, name)
    missing = [port for port in PORTS if port not in pins]
    if missing:
        raise LayoutError(f"the netlist of {name} has no port {', '.join(missing)}")
    placed = {instance for row in ROWS for instance, _ in row} | {CAPACITOR}
    extra = sorted(set(devices) - placed)
    if extra:
        raise LayoutError(f"the netlist has devices that the layout does not place: "
                          f"{', '.join(extra)}")

    planned = []
    for row in ROWS:
        bulks, units = set(), []
        for instance, left in row:
            device = netlist.instance(devices, instance)
            model, finger = rows.check_device(device, instance, matched=False)
            ends = (device.nets["S"], device.nets["D"])
            if left not in ends:
                raise LayoutError(f"{instance} has no source or drain on {left}")
            right = ends[1] if left == ends[0] else ends[0]
            bulks.add(device.nets["B"])

            # One group letter for every unit, so the tap columns keep no centroid.
            unit = rows.Unit("A", model, finger, device.l, device.nf, device.nets["G"], left,
                             right)
            units += [unit] * device.m
        if len(bulks) != 1:
            raise LayoutError(f"the row of {', '.join(i for i, _ in row)} has bulks on "
                              f"{', '.join(sorted(bulks))}, not on one net")
        planned.append((bulks.pop(), units))
    capacitor = netlist.instance(devices, CAPACITOR)
    mim_array.check_lone(capacitor, CAPACITOR, kit)
    return pins, planned, capacitor


# ---- Drawing ----------------------------------------------------------------

def draw(netlist_path, name=CELL, kit=tech.KIT):
    """Device rows, the boost capacitor beside them, the shielded gate link
    between, all in one p-tap ring with the ports on its edge."""
    pins, planned, capacitor = plan(Path(netlist_path), name, kit)
    inner = Cell(name + "_core")
    placed, y = [], 0.0
    for bulk, units in planned:
        row = rows.place_row(inner, units, bulk, 0.0, y, shielded={GATE})
        placed.append(row)
        y = tech.snap(row.top + rows.ROW_GAP)

    # every net but the gate strapped at the left
    columns = rows.connect(inner, [_without_gate(placed[index]) for index in STRAPPED], [])
    link = _gate_link(inner, placed)
    _shields(inner, placed, link)
    _capacitor(inner, placed, capacitor, link, kit)

    layout = rings.substrate_ring(inner, name, GROUND)
    _ports(layout, placed, columns)
    unpinned = [port for port in pins if port not in layout.pins]
    if unpinned:
        raise LayoutError(f"ports {', '.join(unpinned)} got no pin")
    return layout


def _without_gate(row):
    return replace(row, sd_tracks={n: y for n, y in row.sd_tracks.items() if n != GATE},
                   gate_tracks={n: y for n, y in row.gate_tracks.items() if n != GATE})


def _gate_tracks(placed):
    """Every gate track as (row, y)."""
    found = []
    for row in placed:
        for tracks in (row.sd_tracks, row.gate_tracks):
            if GATE in tracks:
                found.append((row, tracks[GATE]))
    if len(found) < 2:
        raise LayoutError("the gate reaches fewer than two tracks")
    return found


# ---- Gate link --------------------------------------------------------------

def _gate_link(cell, placed):
    """Gate tracks run on to one metal3 link right of the rows, between
    grounded metal3 lines over a grounded metal2 plane. Returns x and the
    link's box with its plane."""
    tracks = _gate_tracks(placed)
    x = tech.snap(max(row.right for row in placed) + LINK_GAP)
    reach = rows.TRACK_PITCH + rows.TRACK_WIDTH / 2
    low = tech.snap(min(y for _, y in tracks) - reach)
    high = tech.snap(max(y for _, y in tracks) + reach)
    for row, y in tracks:
        route.hwire(cell, "met2", y, row.ends[GATE], x, rows.TRACK_WIDTH)
        route.via(cell, "met2", x, y)
    route.vwire(cell, "met3", x, min(y for _, y in tracks), max(y for _, y in tracks),
                LINK_WIDTH)

    # plane with the gate tracks cut out as far as their shield lines
    box = kdb.DBox(x - PLANE_HALF, low, x + PLANE_HALF, high)
    plane = kdb.Region(box.to_itype(tech.DBU))
    keep = rows.TRACK_PITCH - rows.TRACK_WIDTH
    landing = tech.CUTS["met2"][1] / 2 + tech.CUTS["met2"][3]
    for _, y in tracks:
        for cut in (kdb.DBox(box.left, y - rows.TRACK_WIDTH / 2, x, y + rows.TRACK_WIDTH / 2),
                    kdb.DBox(x - landing, y - landing, x + landing, y + landing)):
            plane -= kdb.Region(cut.enlarged(keep, keep).to_itype(tech.DBU))
    _insert(cell, "met2", plane)

    # grounded metal3 beside the link, cut down to the plane at every shield
    # line; the left one runs on down to the switch row's VSS track
    shields = sorted({y for row in placed for y in row.shields if low < y < high})
    lowest = placed[0]
    ground = lowest.sd_tracks[GROUND]
    for side in (-1, 1):
        column = tech.snap(x + side * LINK_SHIELD)
        route.vwire(cell, "met3", column, ground if side < 0 else low, high, LINK_WIDTH)
        for y in shields:
            route.via(cell, "met2", column, y)
    column = tech.snap(x - LINK_SHIELD)
    route.hwire(cell, "met2", ground, lowest.right, column, rows.TRACK_WIDTH)
    route.via(cell, "met2", column, ground)
    return x, box


def _insert(cell, layer, region):
    """Shapes of a region, slivers under the layer's width left out."""
    half = round(tech.WIDTH[layer] / 2 / tech.DBU)
    opened = region.sized(-half).sized(half) & region
    least = tech.MIN_AREA[layer] / tech.DBU ** 2
    kept = kdb.Region()
    for polygon in opened.merged().each():
        if polygon.area() >= least:
            kept.insert(polygon)
    cell.top.shapes(cell.layer(layer)).insert(kept)
    return kept


# ---- Shields ----------------------------------------------------------------

def _shields(cell, placed, link):
    """Shield lines run on into the link plane, with a grounded metal1 plane
    under every gate track that ties up to them."""
    _, box = link
    for row in placed:
        for y in row.shields:
            route.hwire(cell, "met2", y, row.right, box.right, rows.TRACK_WIDTH)

    # metal1 under each gate track, clear of the gate's own contacts
    keep = tech.SPACE["met1"]
    half = rows.TRACK_PITCH + rows.TRACK_WIDTH / 2
    metal1 = cell.region("met1")
    for row, y in _gate_tracks(placed):
        start = tech.snap(min(row.starts.values()) - rows.TRACK_PITCH)
        area = kdb.DBox(start, y - half, box.left, y + half)
        plane = kdb.Region(area.to_itype(tech.DBU))
        plane -= metal1.sized(round(keep / tech.DBU))
        plane = _insert(cell, "met1", plane)
        _plane_cuts(cell, plane, area, [y - rows.TRACK_PITCH, y + rows.TRACK_PITCH])


def _plane_cuts(cell, plane, area, lines):
    """Cuts from a metal1 plane up to its shield lines wherever the plane
    holds the whole landing."""
    landing = tech.CUTS["met1"][1] / 2 + tech.CUTS["met1"][3]
    for y in lines:
        x = tech.snap(area.left + landing)
        while x + landing <= area.right:
            pad = kdb.Region(kdb.DBox(x - landing, y - landing, x + landing,
                                      y + landing).to_itype(tech.DBU))
            if (pad - plane).is_empty():
                route.via(cell, "met1", x, y)
            x = tech.snap(x + PLANE_STEP)


# ---- Boost capacitor --------------------------------------------------------

def _capacitor(cell, placed, device, link, kit):
    """CB right of the link, its bottom plate on the switch row's BOTTOM track,
    its top plate on the TOP track of the n-well row through metal4."""
    x_link, _ = link
    child, shapes = mim_array.lone(cell, device, CAPACITOR, kit)
    lowest, boosted = placed[0], placed[1]
    bottom_y = lowest.sd_tracks["BOTTOM"]
    top_y = boosted.sd_tracks["TOP"]

    # capm keeps its spacing from the grounded metal3 beside the link and
    # from the landings of its cuts
    landing = tech.CUTS["met2"][1] / 2 + tech.CUTS["met2"][4]
    edge = x_link + LINK_SHIELD + max(LINK_WIDTH / 2, landing)
    dx = tech.snap_up(max(edge + tech.CAPM_METAL3_SPACE - shapes.capm.left,
                          edge + mim_array.WIDE_SPACE - shapes.metal3.left))
    dy = tech.snap(bottom_y - shapes.metal3.bottom - PLATE_MARGIN)
    cell.place(child, dx, dy)

    # bottom plate: a via2 stub right of capm, as in the arrays
    cut = tech.CUTS["met2"][1]
    via_x = tech.snap_up(dx + shapes.capm.right + tech.CAPM_VIA2_SPACE + 0.05 + cut / 2)
    route.hwire(cell, "met2", bottom_y, lowest.ends["BOTTOM"], via_x, rows.TRACK_WIDTH)
    route.via(cell, "met2", via_x, bottom_y, rows=mim_array.STUB_CUTS)

    # top plate: up from the end of the TOP track to metal4, over the link,
    # and down beside the plate into its middle
    x = tech.snap(boosted.right - rows.TAP_WIDTH / 2)
    route.via(cell, "met2", x, top_y)
    route.via(cell, "met3", x, top_y)
    cell.box("met3", x - PAD / 2, top_y - PAD / 2, x + PAD / 2, top_y + PAD / 2)
    centre = shapes.top.center()
    plate_x, plate_y = tech.snap(dx + centre.x), tech.snap(dy + centre.y)
    down = tech.snap(dx + shapes.top.left - mim_array.WIDE_SPACE - TOP_WIDTH / 2)
    route.hwire(cell, "met4", top_y, x, down, TOP_WIDTH)
    route.vwire(cell, "met4", down, top_y, plate_y, TOP_WIDTH)
    route.hwire(cell, "met4", plate_y, down, plate_x, TOP_WIDTH)


# ---- Ports ------------------------------------------------------------------

def _ports(layout, placed, columns):
    """Outputs and input leave the switch row downwards on metal3, the clock
    and supply straps run up to the top edge, VSS is the ring."""
    edge = layout.extent()
    lowest = placed[0]
    contacts = {}
    for unit, _, stripes, _ in lowest.placed:
        for index, stripe in enumerate(stripes):
            net = unit.source if index % 2 == 0 else unit.drain
            contacts.setdefault(net, []).append(tech.snap(stripe.center().x))
    for net in ["IN"] + OUTPUTS:
        if net not in contacts:
            raise LayoutError(f"no contact of the switch row is on {net}")
    stubs = {"IN": tech.snap(lowest.left + STUB_WIDTH / 2)}
    for net in OUTPUTS:
        stubs[net] = tech.snap(contacts[net][0] - STUB_OFFSET)
    places = sorted(stubs.values())
    if any(b - a < STUB_WIDTH + tech.SPACE["met3"] - 1e-9 for a, b in zip(places, places[1:])):
        raise LayoutError(f"the port stubs of the switch row come too close: {stubs}")
    for net, x in stubs.items():
        y = lowest.sd_tracks[net]
        route.via(layout, "met2", x, y)
        route.vwire(layout, "met3", x, edge.bottom, y, STUB_WIDTH)
        layout.pin(net, "met3", x - STUB_WIDTH / 2, edge.bottom, x + STUB_WIDTH / 2,
                   edge.bottom + PIN_LENGTH)

    for net in ("PH1D", "VDD"):
        x = columns[net]
        top = max(y for row in placed for n, y in {**row.sd_tracks, **row.gate_tracks}.items()
                  if n == net)
        route.vwire(layout, "met3", x, top, edge.top, rows.STRAP_WIDTH)
        layout.pin(net, "met3", x - rows.STRAP_WIDTH / 2, edge.top - PIN_LENGTH,
                   x + rows.STRAP_WIDTH / 2, edge.top)

    # ground strap down onto the ring's bottom side
    x = columns[GROUND]
    ring_y = tech.snap(edge.bottom + tech.IMPLANT_ENCLOSURE + rings.TAP_WIDTH / 2)
    low = min(y for row in placed for n, y in row.sd_tracks.items() if n == GROUND)
    route.vwire(layout, "met3", x, ring_y, low, rows.STRAP_WIDTH)
    route.stack(layout, x, ring_y, "met1", "met3")
