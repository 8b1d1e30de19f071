# ----------------------------------------------------------------------------
# render.py  Layout pictures for the datasheets
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from layoutkit import tech

HIDDEN = {tech.LAYERS["boundary"]}


def render(gds, png, width=1200, height=700):
    """PNG of a GDS file in the kit's layer colours, every level shown."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} not found")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    properties = tech.require_kit(tech.KIT) / "libs.tech" / "klayout" / "tech" / f"{tech.KIT}.lyp"
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render layouts to PNG.")
    parser.add_argument("folder", help="folder for the pictures")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    for gds in args.gds:
        print(render(gds, Path(args.folder) / (Path(gds).stem + ".png")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
