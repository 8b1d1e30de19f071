# ----------------------------------------------------------------------------
# __main__.py  Draw the integrator's blocks from their netlists
# ----------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

from layoutkit import library
from layoutkit.blocks import BLOCKS


def draw(name, netlists):
    module = importlib.import_module(BLOCKS[name])
    return module.draw(Path(netlists) / f"{name}.spice")


if __name__ == "__main__":
    sys.exit(library.main(names=list(BLOCKS), draw_one=draw, what="the integrator's blocks"))
