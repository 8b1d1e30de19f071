# ----------------------------------------------------------------------------
# rings_case.toml  Ring lists of the ring check's test layouts
# ----------------------------------------------------------------------------

# Each layout rings the pair of tests/cases/pair_case.spice, whose devices sit
# 2.63 um inside a substrate ring's inner edge on its farthest side.

# ---- One p-tap ring ---------------------------------------------------------

[guarded]
boundary = ["VSS", "VDD"]
blocks   = { pair = ["DA", "DB", "GA", "GB", "S"] }

[[guarded.ring]]
name   = "guard"
kind   = "ptap"
net    = "VSS"
around = ["pair"]
within = 3.5

# ---- Deep n-well ------------------------------------------------------------

[isolated]
boundary = ["VSS", "VDD"]
blocks   = { pair = ["DA", "DB", "GA", "GB", "S"] }

[[isolated.ring]]
name   = "pwell"
kind   = "ptap"
net    = "VSS"
around = ["pair"]
within = 3.5

[[isolated.ring]]
name   = "well"
kind   = "dnw"
net    = "VDD"
around = ["pair"]
within = 5.0

[[isolated.ring]]
name   = "substrate"
kind   = "ptap"
net    = "VSS"
around = ["pair"]
within = 6.5

# ---- Two blocks, each in its own ring, inside one outer ring ----------------

[nested]
boundary = ["VSS", "VDD"]
blocks   = { left = ["DA", "DB", "GA", "GB", "S"], right = ["DC", "DD", "GC", "GD", "T"] }

[[nested.ring]]
name   = "left"
kind   = "ptap"
net    = "VSS"
around = ["left"]
within = 3.5

[[nested.ring]]
name   = "right"
kind   = "ptap"
net    = "VSS"
around = ["right"]
within = 3.5

# the outer ring sits 3.765 um from each block's far side
[[nested.ring]]
name   = "outer"
kind   = "ptap"
net    = "VSS"
around = ["left", "right"]
within = 4.5

# ---- Two blocks, the ring drawn around the other one ------------------------

[wrong_block]
boundary = ["VSS", "VDD"]
blocks   = { left = ["DA", "DB", "GA", "GB", "S"], right = ["DC", "DD", "GC", "GD", "T"] }

[[wrong_block.ring]]
name   = "guard"
kind   = "ptap"
net    = "VSS"
around = ["left"]
within = 3.5
