# ----------------------------------------------------------------------------
# __main__.py  Draw the integrator's blocks from their netlists
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

from layoutkit.blocks import BLOCKS
from layoutkit.tech import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the integrator's blocks.")
    parser.add_argument("netlists", help="folder of xschem netlists, BLOCK.spice")
    parser.add_argument("gds", help="folder for the layouts, BLOCK.gds")
    parser.add_argument("blocks", nargs="*", help="blocks to draw, all by default")
    args = parser.parse_args(argv)
    for name in args.blocks or BLOCKS:
        if name not in BLOCKS:
            raise LayoutError(f"no block {name}")
        module = importlib.import_module(BLOCKS[name])
        layout = module.draw(Path(args.netlists) / f"{name}.spice")
        path = layout.write(Path(args.gds) / f"{name}.gds")
        print(f"{name:16s} {layout.area_um2():9.1f} um2  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
