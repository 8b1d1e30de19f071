# ----------------------------------------------------------------------------
# dac_array.py  DAC and integration capacitors of the first integrator
# ----------------------------------------------------------------------------

from layoutkit.primitives import mim_array

CELL = "dac_array"

# DAC unit j is the pair CPj, CNj, and the integration units are CIP, CIN.
# Each pair sits point-symmetric about the centre, and every column holds the
# top plates of one net, so no summing-node line runs over a DAC unit. The
# DAC units of each half share their centroid with its integration units.
GROUPS = {
    "A": ["CP0", "CN0"],
    "B": ["CP1", "CN1"],
    "C": ["CP2", "CN2"],
    "E": ["CP3", "CN3"],
    "F": ["CIP", "CIN"],
}
PATTERN = [
    "FAFFCFfeffbf",
    "FBFFEFfcffaf",
]


def draw(netlist_path):
    return mim_array.draw(netlist_path, CELL, GROUPS, PATTERN, dummy="CD")
