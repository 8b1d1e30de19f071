# ----------------------------------------------------------------------------
# dac_units_case.toml  Unit capacitors of both halves, in fF
# ----------------------------------------------------------------------------

# coupling is each bottom plate to its own summing node less the other's

[positive]
units    = [133.20, 133.25, 133.18, 133.22]
coupling = [0.004, 0.003, 0.005, 0.004]

[negative]
units    = [133.19, 133.21, 133.24, 133.20]
coupling = [0.003, 0.004, 0.004, 0.005]
