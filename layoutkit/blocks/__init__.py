# ----------------------------------------------------------------------------
# __init__.py  Blocks of the integrator, composed from the primitives
# ----------------------------------------------------------------------------

# block name: module that draws it from the netlist of its own schematic
BLOCKS = {
    "ota":       "layoutkit.blocks.ota",
    "dac_array": "layoutkit.blocks.dac_array",
    "bootstrap": "layoutkit.blocks.bootstrap",
    "cmfb":      "layoutkit.blocks.cmfb",
}
