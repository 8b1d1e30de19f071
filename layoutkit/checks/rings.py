# ----------------------------------------------------------------------------
# rings.py  Guard rings and deep n-wells found on GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from layoutkit import tech
from layoutkit.checks.nets import Nets

LIST = Path(__file__).with_name("rings.toml")

# kinds of device a block may be limited to, by the implant over the gate
DEVICES = {"nmos": "nsdm", "pmos": "psdm"}

# kind of ring: its tap implant and its description
KINDS = {"ptap": ("psdm", "p-tap ring"),
         "dnw":  ("nsdm", "n-tap ring on an n-well ring over deep n-well")}

# A device on none of a block's nets (a dummy, or a device on boundary nets
# only) joins the block of the nearest device within this distance, so the
# dummies at the ends of a row count as part of their block. A tap column
# between a dummy and its neighbour leaves up to 1.1 um.
ATTACH = 1.5

# every point of a ring lies this close to a licon and to an mcon
CUT_REACH = 0.5

class RingError(RuntimeError):
    """A layout or a ring list that cannot be checked."""


# ---- Ring list --------------------------------------------------------------

@dataclass
class Expected:
    """One ring of the list: its kind, its net, the blocks it must enclose."""
    name: str
    kind: str
    net: str
    around: tuple
    within: float


@dataclass
class RingList:
    cell: str
    boundary: frozenset
    blocks: dict
    rings: list
    devices: dict = field(default_factory=dict)   # block: "nmos" or "pmos", where given


def _strings(value, what):
    if (not isinstance(value, list) or not value
            or not all(isinstance(item, str) and item for item in value)):
        raise RingError(f"{what} must be a list of names")
    return value


def _unknown(table, allowed, what):
    extra = sorted(set(table) - set(allowed))
    if extra:
        raise RingError(f"{what} has unknown keys: {', '.join(extra)}")


def parse(cell, table):
    """One cell's table of the list, checked before any layout is read."""
    if not isinstance(table, dict):
        raise RingError(f"ring list entry {cell} is not a table")
    _unknown(table, ["boundary", "blocks", "ring"], f"cell {cell}")
    boundary = frozenset(_strings(table.get("boundary"), f"{cell}: boundary"))
    entries = table.get("blocks")
    if not isinstance(entries, dict) or not entries:
        raise RingError(f"{cell}: blocks must name each block with its own nets")
    blocks, devices = {}, {}
    for block, entry in entries.items():
        if isinstance(entry, dict):
            _unknown(entry, ["nets", "devices"], f"{cell}: block {block}")
            if entry.get("devices") not in DEVICES:
                raise RingError(f"{cell}: block {block} has devices {entry.get('devices')!r}, "
                                f"not one of {', '.join(DEVICES)}")
            devices[block] = entry["devices"]
            entry = entry.get("nets")
        blocks[block] = _strings(entry, f"{cell}: nets of block {block}")
    if devices and len(devices) != len(blocks):
        raise RingError(f"{cell}: either every block names its kind of devices or none does")

    # blocks of different kinds of device may share a net
    owner = {}
    for block, nets in blocks.items():
        for net in nets:
            if net in boundary:
                raise RingError(f"{cell}: net {net} of block {block} is a boundary net")
            key = (devices.get(block), net)
            if key in owner:
                raise RingError(f"{cell}: net {net} is in blocks {owner[key]} and {block}")
            owner[key] = block

    entries = table.get("ring")
    if not isinstance(entries, list) or not entries:
        raise RingError(f"{cell}: no ring is listed")
    rings = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise RingError(f"{cell}: a ring entry is not a table")
        _unknown(entry, ["name", "kind", "net", "around", "within"], f"{cell}: ring entry")
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in [r.name for r in rings]:
            raise RingError(f"{cell}: every ring needs a name of its own, not {name!r}")
        what = f"{cell}: ring {name}"
        kind = entry.get("kind")
        if kind not in KINDS:
            raise RingError(f"{what} has kind {kind!r}, not one of {', '.join(KINDS)}")
        net = entry.get("net")
        if not isinstance(net, str) or not net:
            raise RingError(f"{what} needs its net")
        around = tuple(_strings(entry.get("around"), f"{what}: around"))
        for block in around:
            if block not in blocks:
                raise RingError(f"{what} is around block {block}, which is not listed")
        within = entry.get("within")
        if isinstance(within, bool) or not isinstance(within, (int, float)) or within <= 0:
            raise RingError(f"{what} needs a distance limit 'within' in um, over zero")
        rings.append(Expected(name, kind, net, around, float(within)))
    return RingList(cell, boundary, {b: frozenset(n) for b, n in blocks.items()}, rings,
                    devices)


def load(path=LIST):
    """Every cell's expected rings, from a TOML list."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"ring list {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RingError(f"ring list {path} cannot be read: {error}") from error
    if not data:
        raise RingError(f"ring list {path} is empty")
    return {cell: parse(cell, table) for cell, table in data.items()}


# ---- Layout -----------------------------------------------------------------

def read(gds):
    """Layout and its one top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"layout {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
        top = layout.top_cell()
    except RuntimeError as error:
        raise RingError(f"layout {gds} cannot be read: {error}") from error
    if top is None:
        raise RingError(f"layout {gds} holds no cell")
    return layout, top


class Extraction:
    """Nets and net labels of one cell, and its shapes flattened and merged."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.shapes = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*number))).merged()
                       for name, number in tech.LAYERS.items()}
        self.gates = self.shapes["poly"] & self.shapes["diff"]
        self.nets = Nets(layout, top)

    def net(self, layer, point):
        """Label of the net under a point, or its number where it has none."""
        return self.nets.probe("wire" if layer == "poly" else layer, point)


def inside_point(region):
    """A point inside the first piece of a manhattan region."""
    piece = next(iter(region.decompose_trapezoids_to_region().each()))
    return piece.bbox().center()


# ---- Devices and blocks -----------------------------------------------------

# A block is identified from its devices, not from the ring code: every MOS
# gate (poly over diffusion) is a device whose nets are read from the layout
# and its labels. The list names each block's own nets, and a block is every
# device reached from those nets through nets that are not boundary nets
# (supplies, and any net that joins two blocks). Where the list gives each
# block its kind of device, only devices of that kind are joined, so the NMOS
# of a stage can be told from its PMOS across the nets they share. Devices
# left over, such as shorted dummies, join the nearest block within ATTACH.

@dataclass
class Device:
    box: kdb.Box
    nets: frozenset
    block: str = None
    kind: str = None        # nmos or pmos, by the implant over the gate


def devices(extraction):
    found = []
    diff = extraction.shapes["diff"]
    poly = extraction.shapes["poly"]
    for polygon in extraction.gates.each():
        gate = kdb.Region(polygon)
        box = gate.bbox()
        middle = box.center()
        nets = {extraction.net("poly", middle)}
        for point in (kdb.Point(box.left - 5, middle.y), kdb.Point(box.right + 5, middle.y),
                      kdb.Point(middle.x, box.bottom - 5), kdb.Point(middle.x, box.top + 5)):
            nets.add(extraction.net("ends", point))
        nets.discard(None)
        extent = box + diff.interacting(gate).bbox() + poly.interacting(gate).bbox()
        kinds = [kind for kind, implant in DEVICES.items()
                 if not extraction.shapes[implant].interacting(gate).is_empty()]
        found.append(Device(extent, frozenset(nets), kind=kinds[0] if len(kinds) == 1 else None))
    if not found:
        raise RingError("the layout has no transistor, so no block can be found")
    return found


def distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def assign(found, listed, dbu):
    """Mark every device with its block, or leave it outside every block."""
    typed = bool(listed.devices)
    owner = {(listed.devices.get(block), net): block
             for block, nets in listed.blocks.items() for net in nets}
    if typed:
        odd = [device for device in found if device.kind is None]
        if odd:
            box = odd[0].box.to_dtype(dbu)
            raise RingError(f"the device at ({box.left:g}, {box.bottom:g}) is neither NMOS nor "
                            "PMOS, so it cannot join a block of one kind")
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_on = {}
    for index, device in enumerate(found):
        for net in device.nets - listed.boundary:
            other = first_on.setdefault((device.kind if typed else None, net), index)
            parent[root(index)] = root(other)
    groups = {}
    for index in range(len(found)):
        groups.setdefault(root(index), []).append(index)

    for members in groups.values():
        nets = set().union(*(found[i].nets for i in members))
        kind = found[members[0]].kind if typed else None
        blocks = sorted({owner[(kind, net)] for net in nets if (kind, net) in owner})
        if len(blocks) > 1:
            raise RingError(f"blocks {' and '.join(blocks)} are joined through their "
                            "devices' nets, so list the net that joins them as a boundary net")
        if blocks:
            for i in members:
                found[i].block = blocks[0]

    # left-over devices join the nearest block device, a chain at a time
    reach = ATTACH / dbu
    loose = [members for members in groups.values() if found[members[0]].block is None]
    while loose:
        placed = [device for device in found if device.block]
        best = None
        for members in loose:
            for i in members:
                for device in placed:
                    if typed and device.kind != found[i].kind:
                        continue
                    gap = distance(found[i].box, device.box)
                    if gap <= reach and (best is None or gap < best[0]):
                        best = (gap, members, device.block)
        if best is None:
            break
        for i in best[1]:
            found[i].block = best[2]
        loose.remove(best[1])

    for block, nets in listed.blocks.items():
        seen = set().union(*(d.nets for d in found if d.block == block))
        absent = sorted(nets - seen)
        if absent:
            raise RingError(f"block {block}: net {absent[0]} is on no device of the layout")
    return found


# ---- Rings ------------------------------------------------------------------

@dataclass
class Ring:
    """A closed tap loop: the tap polygon has a hole."""
    region: kdb.Region
    hole: kdb.Region
    box: kdb.Box
    implant: str = None
    net: str = None
    faults: list = field(default_factory=list)
    well: str = None

    def describe(self):
        if self.implant == "psdm":
            return "p-tap ring"
        if self.implant == "nsdm":
            return "n-tap ring"
        return "tap ring without one implant"


def closed(region):
    return any(polygon.holes() for polygon in region.each())


def holes_of(polygon):
    hole = kdb.Region()
    for index in range(polygon.holes()):
        hole.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return hole.merged()


def _well(extraction, ring):
    """Why the n-well ring and deep n-well around an n-tap ring fall short, or None."""
    for polygon in extraction.shapes["nwell"].interacting(ring.region).each():
        well = kdb.Region(polygon)
        if not (ring.region - well).is_empty():
            continue
        if not polygon.holes():
            return "its n-well is not a closed ring"
        if not (holes_of(polygon) - extraction.shapes["dnwell"]).is_empty():
            return "no deep n-well under the n-well ring's hole"
        return None
    return "no n-well ring under it"


def rings(extraction):
    """Every closed tap loop with what it lacks, and the tap pieces that enclose nothing."""
    regions = extraction.shapes
    found, pieces = [], []
    for polygon in regions["tap"].each():
        region = kdb.Region(polygon)
        covered = [name for name in ("psdm", "nsdm") if (region - regions[name]).is_empty()]
        touched = [name for name in ("psdm", "nsdm") if not (region & regions[name]).is_empty()]
        implant = covered[0] if len(covered) == 1 and touched == covered else None
        if not polygon.holes():
            pieces.append((polygon.bbox(), implant))
            continue
        ring = Ring(region, holes_of(polygon), polygon.bbox(), implant)
        if implant is None:
            ring.faults.append("its implant is not one kind all the way round")
        if ring.implant == "psdm" and not (region & regions["nwell"]).is_empty():
            ring.faults.append("it sits in n-well")
        for layer, what in (("li", "li"), ("met1", "metal1")):
            if not closed(region & regions[layer]):
                ring.faults.append(f"its {what} is open")
        for layer in ("licon", "mcon"):
            cuts = region & regions[layer]
            if not (region - cuts.sized(round(CUT_REACH / extraction.dbu))).is_empty():
                ring.faults.append(f"its {layer} cuts leave a gap")
        if ring.implant == "nsdm":
            ring.well = _well(extraction, ring)
        ring.net = extraction.net("tap", inside_point(region))
        found.append(ring)
    found.sort(key=lambda ring: ring.hole.area())
    return found, pieces


# ---- Matching ---------------------------------------------------------------

@dataclass
class Result:
    expected: Expected
    ring: Ring = None
    gap: float = None
    why: str = ""


def _blocks_box(found, blocks):
    box = kdb.Box()
    for device in found:
        if device.block in blocks:
            box += device.box
    return box


def gap_of(ring, box):
    """Largest distance from the block's box to the ring's inner edge, any side."""
    hole = ring.hole.bbox()
    return max(box.left - hole.left, box.bottom - hole.bottom, hole.right - box.right,
               hole.top - box.top)


def fault(expected, ring, found, dbu):
    """What keeps a closed ring from being the expected one, or None."""
    problems = list(ring.faults)
    implant, description = KINDS[expected.kind]
    if ring.implant and ring.implant != implant:
        problems.append(f"it is a {ring.describe()}, not a {description}")
    elif expected.kind == "dnw" and ring.well:
        problems.append(ring.well)
    if ring.net != expected.net:
        problems.append(f"it is on net {ring.net or 'without a label'}, not {expected.net}")
    own = kdb.Region()
    others = {}
    for device in found:
        if device.block in expected.around:
            own.insert(device.box)
        elif device.block is not None:
            others.setdefault(device.block, kdb.Region()).insert(device.box)
    if not (own - ring.hole).is_empty():
        problems.append(f"it does not enclose all of {', '.join(expected.around)}")
    for block in sorted(others):
        if not (others[block] & ring.hole).is_empty():
            problems.append(f"it also encloses block {block}")
    gap = gap_of(ring, own.bbox()) * dbu
    if gap > expected.within + 1e-9:
        problems.append(f"its inner edge is {gap:.3f} um from {', '.join(expected.around)}, "
                        f"over the {expected.within:g} um limit")
    return "; ".join(problems) or None


def match(listed, found, closed_rings, pieces, dbu):
    """Each expected ring matched to exactly one closed ring, tightest limit first."""
    order = sorted(range(len(listed.rings)), key=lambda i: listed.rings[i].within)
    fits = {i: [r for r, ring in enumerate(closed_rings)
                if fault(listed.rings[i], ring, found, dbu) is None] for i in order}
    taken = {}

    # A free ring is taken before a matched one is moved, so an entry keeps
    # the innermost ring that fits it.
    def seat(entry, visited):
        for r in fits[entry]:
            if r not in taken:
                taken[r] = entry
                return True
        for r in fits[entry]:
            if r in visited:
                continue
            visited.add(r)
            if seat(taken[r], visited):
                taken[r] = entry
                return True
        return False

    for entry in order:
        seat(entry, set())
    seated = {entry: r for r, entry in taken.items()}

    results = []
    for index, expected in enumerate(listed.rings):
        box = _blocks_box(found, expected.around)
        if index in seated:
            ring = closed_rings[seated[index]]
            results.append(Result(expected, ring, gap_of(ring, box) * dbu))
            continue
        results.append(Result(expected, why=_why(expected, box, seated, listed,
                                                 found, closed_rings, pieces, dbu)))
    return results


def _why(expected, box, seated, listed, found, closed_rings, pieces, dbu):
    """The innermost tap around the block that falls short, and how."""
    blocks = ", ".join(expected.around)
    implant = KINDS[expected.kind][0]
    owners = {r: listed.rings[e].name for e, r in seated.items()}
    around = [(ring.box.area(), r) for r, ring in enumerate(closed_rings)
              if not (ring.hole & kdb.Region(box)).is_empty()]
    same = [item for item in around if closed_rings[item[1]].implant == implant]
    free = [item for item in same if item[1] not in owners]
    free += [(piece.area(), None) for piece, kind in pieces
             if kind == implant and piece.contains(box.p1) and piece.contains(box.p2)]
    others = [item for item in around if item[1] not in owners and item not in same]

    # a free tap of the right kind first, then one matched elsewhere, then any
    for candidates in (free, same, others):
        if not candidates:
            continue
        _, r = min(candidates, key=lambda item: item[0])
        if r is None:
            return f"open: the tap around {blocks} has no hole"
        ring = closed_rings[r]
        problem = fault(expected, ring, found, dbu)
        if problem is None:
            return f"the {ring.describe()} around {blocks} is matched to {owners[r]}"
        return f"the {ring.describe()} around {blocks}: {problem}"
    return f"no closed ring around {blocks}"


# ---- Extracted netlist ------------------------------------------------------

def extracted(path, cell):
    """Transistor count and node names of one cell in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"extracted netlist {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise RingError(f"extracted netlist {path} cannot be read: {error}") from error
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)

    inside, seen, transistors, nodes = False, False, 0, set()
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
            nodes.update(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and "fet" in plain[-1].lower():
                transistors += 1
            nodes.update(plain[:-1])
    if not seen:
        raise RingError(f"extracted netlist {path} has no subcircuit {cell}")
    return transistors, nodes


# ---- Check ------------------------------------------------------------------

@dataclass
class Report:
    cell: str
    results: list

    @property
    def missing(self):
        return sum(1 for result in self.results if result.ring is None)


def check(gds, lists=None, netlist=None):
    """Every expected ring of the layout's top cell, found or missing.

    Given the extracted netlist of the same cell, its transistors and nets
    must agree with the layout, so the GDS checked is the one extracted.
    """
    lists = load() if lists is None else lists
    layout, top = read(gds)
    if top.name not in lists:
        raise RingError(f"layout {gds} has top cell {top.name}, which the ring list lacks")
    listed = lists[top.name]
    extraction = Extraction(layout, top)
    found = devices(extraction)
    if netlist is not None:
        transistors, nodes = extracted(netlist, top.name)
        if transistors != len(found):
            raise RingError(f"layout {gds} has {len(found)} transistors and the extracted "
                            f"netlist {netlist} has {transistors}, so they differ")
        absent = sorted({ring.net for ring in listed.rings} - nodes)
        if absent:
            raise RingError(f"extracted netlist {netlist} has no net {absent[0]}")
    assign(found, listed, layout.dbu)
    closed_rings, pieces = rings(extraction)
    return Report(top.name, match(listed, found, closed_rings, pieces, layout.dbu))


def lines(report, dbu=tech.DBU):
    text = []
    for result in report.results:
        expected = result.expected
        head = (f"{report.cell} {expected.name}: {KINDS[expected.kind][1]} on {expected.net} "
                f"around {', '.join(expected.around)}")
        if result.ring is None:
            text.append(f"{head}, MISSING, {result.why}")
        else:
            box = result.ring.box.to_dtype(dbu)
            text.append(f"{head}, found at ({box.left:g}, {box.bottom:g}; {box.right:g}, "
                        f"{box.top:g}), inner edge {result.gap:.3f} um from the block "
                        f"(limit {expected.within:g} um)")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Guard rings and deep n-wells of each layout against a fixed list. "
                    "Prints missing_CELL = N and exits 1 if a layout or the list "
                    "cannot be read.")
    parser.add_argument("gds", nargs="+", help="layouts, one top cell each")
    parser.add_argument("--list", default=str(LIST), help="ring list (TOML)")
    parser.add_argument("--netlist", help="extracted netlist of the one layout given")
    args = parser.parse_args(argv)
    if args.netlist and len(args.gds) != 1:
        parser.error("--netlist goes with exactly one layout")
    try:
        lists = load(args.list)
    except RingError as error:
        print(f"FAIL {error}")
        return 1
    failed = 0
    for path in args.gds:
        try:
            report = check(path, lists, args.netlist)
        except RingError as error:
            print(f"{path}: FAIL {error}")
            failed += 1
            continue
        for line in lines(report):
            print(line)
        print(f"missing_{report.cell} = {report.missing}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
