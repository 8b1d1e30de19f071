# ----------------------------------------------------------------------------
# nets.py  Nets of a layout, extracted with klayout.db
# ----------------------------------------------------------------------------

import klayout.db as kdb

from layoutkit import tech

LABELLED = ["li", "met1", "met2", "met3", "met4", "met5"]

# lower conductor, cut, upper conductor
STACK = [("ends", "licon", "li"), ("tap", "licon", "li"), ("wire", "licon", "li"),
         ("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3_metal", "met4"), ("capm", "via3_plate", "met4"),
         ("met4", "via4", "met5")]


class Nets:
    """Connectivity of one cell and its labels, through the whole hierarchy.

    A res_high_po body carries no net, so poly stops at the resistor marker,
    and a via3 on a MIM plate reaches the plate, not the metal3 under it.
    """

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n
        drawn = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
                 for name in tech.LAYERS if name != "boundary"}
        layers = dict(drawn)
        layers["ends"] = drawn["diff"] - drawn["poly"]
        layers["wire"] = drawn["poly"] - drawn["polyres"]
        layers["via3_plate"] = drawn["via3"] & drawn["capm"]
        layers["via3_metal"] = drawn["via3"] - drawn["capm"]
        for name in ("ends", "wire", "via3_plate", "via3_metal"):
            l2n.register(layers[name], name)

        for lower, cut, upper in STACK:
            for name in (lower, cut, upper):
                l2n.connect(layers[name])
            l2n.connect(layers[lower], layers[cut])
            l2n.connect(layers[cut], layers[upper])
        for metal in LABELLED:
            labels = l2n.make_text_layer(layout.layer(*tech.LABEL[metal]), metal + "_label")
            l2n.connect(layers[metal], labels)
        l2n.extract_netlist()
        self.layers = layers

    def probe(self, layer, point):
        """Name of the net under a point (its label, or a number), or None."""
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.name or net.expanded_name()
