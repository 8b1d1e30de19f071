# ----------------------------------------------------------------------------
# cell.py  Layout cells, instances, pins and labels
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from layoutkit import tech
from layoutkit.tech import LayoutError


class Cell:
    """One layout cell drawn with klayout.db, in um."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.name = name
        self.top = self.layout.create_cell(name)
        self.pins = {}
        self.wells = []

    # ---- Layers ---------------------------------------------------------------

    def layer(self, name):
        if isinstance(name, tuple):
            number, datatype = name
        elif name in tech.LAYERS:
            number, datatype = tech.LAYERS[name]
        else:
            raise LayoutError(f"unknown layer {name!r}")
        return self.layout.layer(number, datatype)

    def region(self, name):
        """All shapes on a layer, merged, through the whole hierarchy."""
        region = kdb.Region(self.top.begin_shapes_rec(self.layer(name)))
        return region.merged()

    def extent(self, names=None):
        """Box of the drawn layers, without the boundary layer."""
        names = names or [n for n in tech.LAYERS if n != "boundary"]
        box = kdb.Box()
        for name in names:
            box += self.region(name).bbox()
        return box.to_dtype(tech.DBU)

    # ---- Shapes ---------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, bottom, right, top):
            if not tech.on_grid(value):
                raise LayoutError(f"shape on {layer} is off grid at {value}")
        self.top.shapes(self.layer(layer)).insert(kdb.DBox(left, bottom, right, top))
        return kdb.DBox(left, bottom, right, top)

    def pin(self, net, layer, x1, y1, x2, y2):
        """Drawn metal, pin shape and label of one port."""
        shape = self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*tech.PIN[layer])).insert(shape)
        label = kdb.DText(net, kdb.DTrans(shape.center().x, shape.center().y))
        self.top.shapes(self.layout.layer(*tech.LABEL[layer])).insert(label)
        self.pins.setdefault(net, []).append((layer, shape))
        return shape

    def label(self, net, layer, x, y):
        """Text naming the net under a point, with no pin shape."""
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise LayoutError(f"label {net} is off grid at ({x}, {y})")
        self.top.shapes(self.layout.layer(*tech.LABEL[layer])).insert(
            kdb.DText(net, kdb.DTrans(x, y)))

    # ---- Instances ------------------------------------------------------------

    def read_cell(self, gds):
        """Copy the top cell of a GDS file into this layout, once."""
        gds = Path(gds)
        if not gds.is_file():
            raise LayoutError(f"layout {gds} not found")
        source = kdb.Layout()
        source.read(str(gds))
        top = source.top_cell()
        existing = self.layout.cell(top.name)
        if existing is not None:
            return existing
        target = self.layout.create_cell(top.name)
        target.copy_tree(top)
        return target

    def place(self, child, x, y, mirror=False):
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise LayoutError(f"instance of {child.name} placed off grid at ({x}, {y})")
        trans = kdb.DTrans(kdb.DTrans.M90 if mirror else kdb.DTrans.R0, kdb.DVector(x, y))
        self.top.insert(kdb.DCellInstArray(child.cell_index(), trans))

    def merge(self, other, x=0.0, y=0.0):
        """Draw another cell's contents, pins included, into this one at (x, y)."""
        holder = self.layout.create_cell(other.name)
        holder.copy_tree(other.top)
        self.place(holder, x, y)
        for net, shapes in other.pins.items():
            for layer, shape in shapes:
                self.pins.setdefault(net, []).append((layer, shape.moved(x, y)))
        self.wells += [(box.moved(x, y), net) for box, net in other.wells]
        self.top.flatten(-1, True)

    # ---- Output ---------------------------------------------------------------

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

    def area_um2(self):
        box = self.extent()
        return box.width() * box.height()
