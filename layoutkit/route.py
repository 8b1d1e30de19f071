# ----------------------------------------------------------------------------
# route.py  Wires, via stacks, straps and rings
# ----------------------------------------------------------------------------

import math

from layoutkit import tech
from layoutkit.tech import LayoutError


def _above(layer):
    index = tech.METALS.index(layer)
    if index + 1 >= len(tech.METALS):
        raise LayoutError(f"no metal above {layer}")
    return tech.METALS[index + 1]


def _half(width):
    half = tech.snap_up(width / 2)
    return half


# ---- Wires ------------------------------------------------------------------

def hwire(cell, layer, y, x1, x2, width=None):
    width = width or tech.WIDTH[layer]
    half = _half(width)
    return cell.box(layer, min(x1, x2), y - half, max(x1, x2), y + half)


def vwire(cell, layer, x, y1, y2, width=None):
    width = width or tech.WIDTH[layer]
    half = _half(width)
    return cell.box(layer, x - half, min(y1, y2), x + half, max(y1, y2))


# ---- Cuts -------------------------------------------------------------------

def cut_count(length, size, space, enclosure):
    """Cuts that fit in a length after the enclosure at each end."""
    room = length - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return 1 + int(math.floor((room - size) / (size + space) + 1e-9))


def cuts(cell, name, size, space, x1, y1, x2, y2):
    """Centred array of square cuts inside a box, at least one."""
    columns = max(1, 1 + int(math.floor((x2 - x1 - size) / (size + space) + 1e-9)))
    rows = max(1, 1 + int(math.floor((y2 - y1 - size) / (size + space) + 1e-9)))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = tech.snap((x1 + x2 - span_x) / 2)
    bottom = tech.snap((y1 + y2 - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * (size + space), 6)
            y = round(bottom + row * (size + space), 6)
            cell.box(name, x, y, x + size, y + size)
    return columns * rows


def via(cell, lower, x, y, columns=1, rows=1):
    """Cut array from one metal to the next, centred at (x, y), with both landings."""
    name, size, space, below, above = tech.CUTS[lower]
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = tech.snap(x - span_x / 2)
    bottom = tech.snap(y - span_y / 2)
    for column in range(columns):
        for row in range(rows):
            cx = round(left + column * (size + space), 6)
            cy = round(bottom + row * (size + space), 6)
            cell.box(name, cx, cy, cx + size, cy + size)
    right, top = round(left + span_x, 6), round(bottom + span_y, 6)
    low = cell.box(lower, left - below, bottom - below, right + below, top + below)
    high = cell.box(_above(lower), left - above, bottom - above, right + above, top + above)
    return low, high


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from one metal up to another at one point."""
    start, stop = tech.METALS.index(bottom), tech.METALS.index(top)
    if start >= stop:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    boxes = []
    for index in range(start, stop):
        boxes.append(via(cell, tech.METALS[index], x, y, columns, rows))
    return boxes


# ---- Rings ------------------------------------------------------------------

def ring(cell, layer, x1, y1, x2, y2, width):
    """Closed ring whose inner edge is the given box."""
    cell.box(layer, x1 - width, y1 - width, x2 + width, y1)
    cell.box(layer, x1 - width, y2, x2 + width, y2 + width)
    cell.box(layer, x1 - width, y1, x1, y2)
    cell.box(layer, x2, y1, x2 + width, y2)
