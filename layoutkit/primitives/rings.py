# ----------------------------------------------------------------------------
# rings.py  Substrate guard rings and deep n-well isolation
# ----------------------------------------------------------------------------

from layoutkit import route, tech
from layoutkit.cell import Cell
from layoutkit.tech import LayoutError

TAP_WIDTH = 0.41
RING_CLEARANCE = 0.60
# the ring's implant must stay a full implant spacing from the cell's own
CLEARANCE_MIN = tech.IMPLANT_WIDTH + tech.IMPLANT_ENCLOSURE
WELL_GAP = 0.40           # inner p-tap implant to the n-well hole
WELL_RING_WIDTH = 1.60    # at least NWELL_ENCLOSE_DNWELL + DNWELL_ENCLOSE_NWELL_HOLE
NTAP_INSET = 0.50         # n-well hole to the n-tap
DNWELL_INSET = 1.20       # n-well hole to the deep n-well edge, over 1.03
SUBSTRATE_CLEARANCE = 0.80


def _check(inner, net, clearance, kit):
    tech.require_kit(kit)
    if not isinstance(inner, Cell):
        raise LayoutError("a ring is drawn around a layoutkit Cell")
    if inner.extent().empty():
        raise LayoutError(f"cell {inner.name} is empty, so there is nothing to ring")
    if not net or not isinstance(net, str):
        raise LayoutError("the ring needs the name of its net")
    if not isinstance(clearance, (int, float)) or clearance < CLEARANCE_MIN - 1e-9:
        raise LayoutError(f"ring clearance {clearance} um is under {CLEARANCE_MIN} um, "
                          "so the ring's implant would crowd the cell's own")
    tech.check_size("ring clearance", clearance, CLEARANCE_MIN)


def _sides(x1, y1, x2, y2, width):
    """Four sides of a ring whose inner edge is the box: bottom, top, left, right."""
    return [(x1 - width, y1 - width, x2 + width, y1),
            (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1, x1, y2),
            (x2, y1, x2 + width, y2)]


def tap_ring(cell, x1, y1, x2, y2, implant, net, pin_side=0):
    """Closed tap ring with contacts to metal1, inner edge on the box."""
    width = TAP_WIDTH
    enclosure = tech.IMPLANT_ENCLOSURE
    route.ring(cell, "tap", x1, y1, x2, y2, width)
    route.ring(cell, implant, tech.snap(x1 + enclosure), tech.snap(y1 + enclosure),
               tech.snap(x2 - enclosure), tech.snap(y2 - enclosure), width + 2 * enclosure)
    route.ring(cell, "li", x1, y1, x2, y2, width)
    route.ring(cell, "met1", x1, y1, x2, y2, width)
    licon, mcon = tech.TAP_LICON_ENCLOSURE, 0.06
    for index, (left, bottom, right, top) in enumerate(_sides(x1, y1, x2, y2, width)):
        # side cuts stop short of the corners, which the top and bottom rows fill
        inset = 0.0 if index < 2 else 0.10
        route.cuts(cell, "licon", tech.LICON, tech.LICON_SPACE, left + licon,
                   bottom + licon + inset, right - licon, top - licon - inset)
        route.cuts(cell, "mcon", 0.17, 0.19, left + mcon, bottom + mcon + inset,
                   right - mcon, top - mcon - inset)
    left, bottom, right, top = _sides(x1, y1, x2, y2, width)[pin_side]
    cell.pin(net, "met1", left, bottom, right, top)


def bottom_centre(box):
    """Middle of the bottom side of the tap ring whose implant's outer edge is the box."""
    return (tech.snap((box.left + box.right) / 2),
            tech.snap(box.bottom + tech.IMPLANT_ENCLOSURE + TAP_WIDTH / 2))


# ---- Substrate ring ---------------------------------------------------------

def substrate_ring(inner, name, net, clearance=RING_CLEARANCE, kit=tech.KIT):
    """A closed p-tap ring on net around a cell, its inner edge clearance away."""
    _check(inner, net, clearance, kit)
    box = inner.extent()
    cell = Cell(name)
    cell.merge(inner)
    tap_ring(cell, tech.snap(box.left - clearance), tech.snap(box.bottom - clearance),
             tech.snap(box.right + clearance), tech.snap(box.top + clearance), "psdm", net)
    return cell


# ---- Deep n-well ------------------------------------------------------------

def deep_nwell(inner, name, well_net, bulk_net, substrate_net, clearance=RING_CLEARANCE,
               kit=tech.KIT):
    """An NMOS cell in an isolated p-well: its own p-tap ring, deep n-well, a
    closed n-well ring on well_net, and a substrate ring outside."""
    _check(inner, bulk_net, clearance, kit)
    if not well_net or not substrate_net:
        raise LayoutError("deep n-well needs its well net and its substrate net")
    if inner.region("nwell").count() or inner.region("dnwell").count():
        raise LayoutError(f"cell {inner.name} holds n-well, so it is not an NMOS cell")
    isolated = substrate_ring(inner, name + "_pwell", bulk_net, clearance)
    box = isolated.extent()
    hole = [tech.snap(box.left - WELL_GAP), tech.snap(box.bottom - WELL_GAP),
            tech.snap(box.right + WELL_GAP), tech.snap(box.top + WELL_GAP)]

    well = Cell(name + "_well")
    well.merge(isolated)
    route.ring(well, "nwell", *hole, WELL_RING_WIDTH)
    well.box("dnwell", hole[0] - DNWELL_INSET, hole[1] - DNWELL_INSET,
             hole[2] + DNWELL_INSET, hole[3] + DNWELL_INSET)
    tap_ring(well, hole[0] - NTAP_INSET, hole[1] - NTAP_INSET, hole[2] + NTAP_INSET,
             hole[3] + NTAP_INSET, "nsdm", well_net, pin_side=1)
    cell = substrate_ring(well, name, substrate_net, SUBSTRATE_CLEARANCE)

    # The isolated p-well and the substrate are apart below the deep n-well,
    # so a net on both rings is joined on metal2 across the n-well ring.
    if bulk_net == substrate_net:
        inner_x, inner_y = bottom_centre(box)
        outer_x, outer_y = bottom_centre(cell.extent())
        route.via(cell, "met1", inner_x, inner_y)
        route.via(cell, "met1", inner_x, outer_y)
        route.vwire(cell, "met2", inner_x, outer_y, inner_y, 0.32)
    return cell
