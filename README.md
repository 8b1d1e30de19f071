# layoutkit

layoutkit is a Python library of SKY130 analog layout primitives and the
blocks composed from them. Devices are drawn by Magic's sky130 generators,
placed and routed with klayout.db, and every size is read from the xschem
schematic of the cell. The first release is the fully differential
switched-capacitor input integrator of an incremental delta-sigma converter.

## Set-up

On a fresh machine, from the repository's root:

    make          # netlists, layouts and both sign-off runs
    make test     # unit tests, then the same flow

`make crossings` runs the OTA's benches once at the crossings of the
operating range, `make study` runs the modulator model's loop and unit
selection study, both outside CI, and `make pictures` redraws the datasheet
pictures.

## Tools

The flow needs Magic, Netgen, ngspice, xschem and KLayout on PATH, the
sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff run`
judges DRC, LVS, extraction and every bench against the locked specification.
A cell or block is signed off only when the last line of its run is
`SIGNOFF PASS`. Items that are not met yet are listed in `signoff/pending`,
which CI prints at the end of every run.

## Layout

| Path | Contents |
|---|---|
| layoutkit/ | the library: tech, magic, netlist, cell, route, primitives, checks |
| layoutkit/blocks/ | blocks of the integrator drawn from the primitives (the OTA, the DAC array and the bootstrap so far) |
| model/ | the DAC weight reader (`python3 -m model.weights NETLIST`), the modulator model (`python3 -m model.modulator`) and its study |
| xschem/ | schematics and symbols of every cell |
| benches/ | the command benches: the DAC array's weights and the modulator on it, the bootstrap's device voltages and gate couplings |
| xschem/tb/ | testbench schematics, netlisted by `make benches` into build/benches |
| signoff/ | sign-off configurations, locked limits, the pending list and the records of rows out of reach (attempts/) |
| tests/ | pytest tests, own cases and planted faults |
| doc/ | datasheets and the design review table |
