# ----------------------------------------------------------------------------
# library.py  Signed-off primitive cells and their placement patterns
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from layoutkit.primitives import mim_array, mirror, pair, resistor, rings, tgate
from layoutkit.tech import LayoutError

# Each cell's sizes come from build/netlist/CELL.spice; this table holds only
# what the schematic cannot say: the family, the pattern, the groups and the
# ring nets.
CELLS = {
    "pair_n1":        ("pair",   {"pattern": "DABBAD"}),
    "pair_n2":        ("pair",   {"pattern": "DABBAABBAD"}),
    "pair_n3":        ("pair",   {"pattern": "DABBAD"}),
    "pair_p1":        ("pair",   {"pattern": "DABBAD"}),
    "pair_p2":        ("pair",   {"pattern": "DABBAABBAD"}),
    "pair_p3":        ("pair",   {"pattern": "DABBAABBAD"}),
    "mirror_n1":      ("mirror", {"pattern": "DABBAD"}),
    "mirror_n2":      ("mirror", {"pattern": "DBABBABD"}),
    "mirror_p1":      ("mirror", {"pattern": "DABBAD"}),
    "mirror_p2":      ("mirror", {"pattern": "DBABBABD"}),
    "ring_pair_n1":   ("ring",   {"inner": "pair_n1", "net": "VSS"}),
    "ring_mirror_n2": ("ring",   {"inner": "mirror_n2", "net": "VSS"}),
    "ring_mirror_p1": ("ring",   {"inner": "mirror_p1", "net": "VSS"}),
    "dnw_pair_n1":    ("dnw",    {"inner": "pair_n1", "well": "VDD", "bulk": "VSS"}),
    "dnw_pair_n2":    ("dnw",    {"inner": "pair_n2", "well": "VDD", "bulk": "VSS"}),
    "dnw_mirror_n1":  ("dnw",    {"inner": "mirror_n1", "well": "VDD", "bulk": "VSS"}),
    "mim_ratio1":     ("mim",    {"groups": {"A": ["CA"], "B": ["CB"]},
                                  "pattern": ["ABBA", "BAAB"]}),
    "mim_ratio8":     ("mim",    {"groups": {"A": ["CA"], "B": ["CB"]},
                                  "pattern": ["BBB", "BAB", "BBB"]}),
    "mim_pair4":      ("mim",    {"groups": {"A": ["CAP", "CAN"], "B": ["CBP", "CBN"]},
                                  "pattern": ["AbAb", "BaBa"]}),
    "res_ref":        ("resistor", {"groups": {"A": [f"RA{i}" for i in range(10)],
                                               "B": [f"RB{i}" for i in range(10)],
                                               "I": ["RI"]},
                                    "pattern": "DABBAABBAABIBAABBAABBAD"}),
    "res_pair":       ("resistor", {"groups": {"A": [f"RA{i}" for i in range(4)],
                                               "B": [f"RB{i}" for i in range(4)]},
                                    "pattern": "DABBAABBAD"}),
    "res_wide":       ("resistor", {"groups": {"A": [f"RA{i}" for i in range(4)],
                                               "B": [f"RB{i}" for i in range(4)]},
                                    "pattern": "DABBAABBAD"}),
    "tg_ref":         ("tgate",  {"pattern": "DABBAD"}),
    "tg_top":         ("tgate",  {"pattern": "DABBAD"}),
    "tg_cmfb":        ("tgate",  {"pattern": "DABBAD"}),
}


def draw(name, netlists, cells=None):
    """Draw one cell of the table from the netlist of its own schematic."""
    cells = cells or CELLS
    if name not in cells:
        raise LayoutError(f"no cell {name} in the library")
    family, options = cells[name]
    path = Path(netlists) / f"{name}.spice"
    if family in ("pair", "mirror"):
        module = pair if family == "pair" else mirror
        return module.draw(path, name, options["pattern"])
    if family == "mim":
        return mim_array.draw(path, name, options["groups"], options["pattern"])
    if family == "resistor":
        return resistor.draw(path, name, options["pattern"], options["groups"], ["RD0", "RD1"])
    if family == "tgate":
        return tgate.draw(path, name, options["pattern"])

    inner_name = options["inner"]
    inner_family, inner_options = cells[inner_name]
    module = pair if inner_family == "pair" else mirror
    inner = module.draw(path, inner_name, inner_options["pattern"])
    if family == "ring":
        return rings.substrate_ring(inner, name, options["net"])
    if family == "dnw":
        return rings.deep_nwell(inner, name, options["well"], options["bulk"], options["bulk"])
    raise LayoutError(f"cell {name} has an unknown family {family}")


def main(argv=None, names=None, draw_one=None, what="the library's cells"):
    """Draw the named cells, each from its own netlist, into a GDS folder."""
    names = names if names is not None else list(CELLS)
    draw_one = draw_one or draw
    parser = argparse.ArgumentParser(description=f"Draw {what}.")
    parser.add_argument("netlists", help="folder of xschem netlists, CELL.spice")
    parser.add_argument("gds", help="folder for the layouts, CELL.gds")
    parser.add_argument("cells", nargs="*", help="cells to draw, all by default")
    args = parser.parse_args(argv)
    for name in args.cells or names:
        if name not in names:
            raise LayoutError(f"no cell {name} among {what}")
        layout = draw_one(name, args.netlists)
        path = layout.write(Path(args.gds) / f"{name}.gds")
        print(f"{name:16s} {layout.area_um2():9.1f} um2  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
