.. ----------------------------------------------------------------------------
.. primitives.rst  Datasheet of the layoutkit primitive library
.. ----------------------------------------------------------------------------

===========================
layoutkit primitive library
===========================

layoutkit draws SKY130 analog primitives from their xschem schematics. Each
transistor, MIM capacitor and res_high_po segment is drawn by Magic's sky130
device generator, one unit at a time, and the units are placed, routed and
tapped with klayout.db. The layout code knows only the pattern of units and
the instance names of the schematic. Every width, length, finger count and
multiplier is read from the cell's netlist, so a size changed in the
schematic changes the layout with it.

Every figure in this datasheet was measured by ``signoff run
signoff/primitives.toml`` (signoff 1.6c) on 2026-12-20, unless its section
names a narrower run. The full run on the commit that joins the ring check,
the res_high_po strings and the transmission-gate pairs ended with SIGNOFF
PASS, with DRC (KLayout deck and Magic's full rules), LVS and extraction
clean on all 25 cells, all 51 rows met and both planted faults caught.

1 Construction
==============

1.1 Rows of units
-----------------

A row holds units side by side, with 0.34 um of field between diffusions. A
unit is one generated device with an even number of fingers, so it has a
source strip at each end and its gate contacts at the top only. Under 0.26 um
the generator would place the gate contacts of alternate fingers at the
bottom, so a shorter unit is generated without gate contacts, and one poly
strap above the diffusion joins its fingers to a single contact stack in the
middle, drawn as the generator draws a gate contact at longer lengths. A row
holds one device model, and it starts and ends with a dummy whose terminals
all sit on the bulk net. In a matched row every unit, dummies included, has
the same size. An unmatched row holds groups of their own sizes, such as a
replica device beside start-up devices, and its dummies take the size of the
dummy instance. Every diffusion is centred on the row's axis, and the tap
columns, implants and tracks follow the tallest unit.

Source and drain strips drop on metal1 to one metal2 track for each net below
the row, and gate contacts rise to one metal2 track for each gate net above it.
A net that lands on more than one track is joined by a vertical metal3 strap on
the left of the cell, which also carries its pin. Rows of several primitives
drawn into one block cell are joined the same way by one call, and a metal2
feed that would cross another row is refused.

Tap columns of the row's well type stand at both ends of the row and between
units wherever the diffusion would otherwise run longer than about 20 um,
which keeps every diffusion well inside the kit's latch-up distance of 15 um to
a tap. Inner tap columns are placed symmetrically, which keeps the common
centroid of a mirror-symmetric pattern. A pattern that cannot be
mirror-symmetric, such as one reference unit against two groups of seven,
gets the fewest symmetric columns that shift every group by the same mean
distance, which may be a few more than usual. A single unit too long for its
columns to serve, such as a long-channel device, gets a tap strip along its
bottom edge, joined to the columns on both sides, wherever two columns stand
more than 24 um apart.

The n-well of a PMOS row is one box over its taps and units. It takes in any
n-well that lies within the kit's n-well spacing of 1.27 um, and leaves wells
farther away apart, so a well on TAIL and a well on VDD in one block stay
separate. A row whose well would come within that spacing of a well on another
net is refused. For pfet_01v8_lvt the generator draws an lvtn marker over each
unit, and the row adds one lvtn box over all of its units.

The primitives are called as listed in the following table. Each place call
draws into an existing cell with the first tap column at x and the lowest
track edge at y, and leaves the straps and pins to the block.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Call
     - Result
   * - ``pair.draw(netlist, cell, pattern, groups=None, matched=True)``
     - a new cell holding the row, strapped, with a pin for every port
   * - ``pair.place(layout, netlist, cell, pattern, x, y, groups=None,
       matched=True)``
     - the row drawn into ``layout``, returned as a list of one row
   * - ``mirror.draw(netlist, cell, pattern, groups=None, dummies=None)``
     - a new cell holding the mirror, strapped, with a pin for every port
   * - ``mirror.place(layout, netlist, cell, pattern, x, y, groups=None,
       dummies=None)``
     - the lower row and, with cascodes, the row above it
   * - ``rows.connect(cell, rows, ports, left=None)``
     - metal3 straps, the first at x = ``left``, and the pins of ``ports``
   * - ``rows.moved(row, dx, dy)``
     - a copy of a row's record with every coordinate shifted

1.2 Patterns and groups
-----------------------

A pattern is a string of one letter per unit. Each capital letter other than D
names a group, and D marks a dummy. The pattern must start and end with D, hold
exactly as many units of each group as the schematic's multiplier, and give
every group the same mean position. For example, DABCEECBAD places four groups
of two units each about the middle of the row.

A pair takes its groups as letters mapped to instance names, A and B by
default, and one dummy instance. Every group shares one bulk net. A mirror maps
each letter to a device and its cascode, with A as the reference group, and
uses one pattern for both rows. All its lower devices share one model and size,
and so do all its cascodes, which may be of another model of the same type (in
the OTA, pfet_01v8 sources carry pfet_01v8_lvt cascodes). The gates of the
lower row may sit on different nets, and each cascode has as many units as the
device below it. A mirror without cascodes is a single row.

1.3 Input checks
----------------

Each primitive checks all of its input before it runs Magic or writes a file.
The following table lists what is refused and why.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Reason
   * - a kit other than sky130A
     - the layers, rules and generators are those of sky130A
   * - a size off the 0.005 um grid, or a finger width off 0.01 um
     - the diffusion edge of a centred unit would leave the grid
   * - a finger width under 0.42 um, or a length under 0.15 um (0.35 um for
       pfet_01v8_lvt)
     - the kit's minimum for the model
   * - an odd or zero finger count
     - a unit needs a source strip at each end
   * - an instance missing from the netlist, or named twice
     - the layout would not match the schematic
   * - an empty pattern, a letter that names no group, no dummy at an end,
       counts that differ from the netlist, or group centres apart
     - the pattern cannot give one centroid
   * - groups of different size in a matched row, or a dummy not shorted to
       the bulk
     - the row would not be matched
   * - two models in one row, or groups on different bulk nets
     - a row has one implant, one marker and one tap net
   * - cascodes on some groups only, cascodes of the other type, or a cascode
       with more or fewer units than its device
     - the cascode row would not stand over the row below it
   * - an n-well within 1.27 um of an n-well on another net
     - the wells would be either shorted or too close
   * - a strap feed that would cross another row
     - it would short that row's tracks
   * - a ring around an empty cell, a ring with no net, a clearance under
       0.505 um, or deep n-well around a cell with n-well
     - the ring would be open, floating or illegal

2 Interdigitated differential pairs
===================================

A pair is one row of A and B units between dummies, with a common source. The
A gates, B gates and each drain have their own tracks. The figure below shows
pair_p3, the size of the OTA's input pair.

.. figure:: figures/pair_p3.png
   :width: 100 %

   pair_p3, pfet_01v8, pattern DABBAABBAD.

The signed-off pairs are listed in the following table. W is the width of
one unit and m the number of units on each side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Model
     - W (um)
     - L (um)
     - nf
     - m
     - Pattern
     - Area (um2)
   * - pair_n1
     - nfet_01v8
     - 4
     - 0.5
     - 2
     - 2
     - DABBAD
     - 97.8
   * - pair_n2
     - nfet_01v8
     - 2
     - 1
     - 2
     - 4
     - DABBAABBAD
     - 184.1
   * - pair_n3
     - nfet_01v8
     - 8
     - 0.5
     - 4
     - 2
     - DABBAD
     - 161.3
   * - pair_p1
     - pfet_01v8
     - 4
     - 0.5
     - 2
     - 2
     - DABBAD
     - 98.8
   * - pair_p2
     - pfet_01v8
     - 2
     - 1
     - 2
     - 4
     - DABBAABBAD
     - 186.0
   * - pair_p3
     - pfet_01v8
     - 10
     - 0.5
     - 2
     - 4
     - DABBAABBAD
     - 235.0

The pair_mc bench (xschem/tb/pair_mc.sch) holds both drains of every pair at a
fixed voltage, feeds 20 uA into the common source, and sweeps the B gate
against the A gate at 0.9 V (nfet) or 0.45 V (pfet). The input offset is the
gate difference at which both drain currents are equal. Each row takes 30
mismatch samples at tt and holds the mean plus and minus 3 sigma within a
limit of 1.5 times the Pelgrom estimate, sigma = AVt sqrt(2) / sqrt(W L) with
AVt = 5 mV um and W L the gate area of one side. The results are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - W L per side (um2)
     - Pelgrom sigma (mV)
     - Measured sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Limit (mV)
   * - pair_n1
     - 4
     - 3.54
     - 3.24
     - -10.17
     - 9.28
     - 16
   * - pair_n2
     - 8
     - 2.50
     - 1.82
     - -5.00
     - 5.89
     - 11
   * - pair_n3
     - 8
     - 2.50
     - 1.96
     - -6.05
     - 5.74
     - 11
   * - pair_p1
     - 4
     - 3.54
     - 3.15
     - -9.34
     - 9.55
     - 16
   * - pair_p2
     - 8
     - 2.50
     - 3.07
     - -8.69
     - 9.74
     - 11
   * - pair_p3
     - 20
     - 1.58
     - 2.09
     - -5.94
     - 6.58
     - 7

The nfet pairs come out below the estimate. The pfet pairs pair_p2 and
pair_p3 come out 23 % and 32 % above it, so pair_p3 keeps the least margin
(6.58 mV against 7 mV). With 30 samples the measured sigma itself carries
about 13 % of statistical uncertainty.

3 Cascode current mirrors
=========================

A mirror has two rows. The row next to the rail holds the mirror devices MR
(A) and MO (B), whose gates are tied to IIN. The second row holds the cascodes
MCR and MCO, whose gates are on VBC. IIN is the drain of MCR, so the reference
side is diode-connected through its cascode, and the cascode gate is biased
from outside (in the OTA, by a replica device). The figure below shows
mirror_n2.

.. figure:: figures/mirror_n2.png
   :width: 100 %

   mirror_n2, nfet_01v8, ratio 1:2, pattern DBABBABD in both rows.

The signed-off mirrors are listed in the following table. The mirror devices
are L = 2 um and the cascodes L = 1.5 um, each unit with two fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Model
     - Ratio
     - W of a unit (um)
     - Units MR, MO
     - Pattern
     - Area (um2)
   * - mirror_n1
     - nfet_01v8
     - 1:1
     - 2
     - 2, 2
     - DABBAD
     - 378.5
   * - mirror_n2
     - nfet_01v8
     - 1:2
     - 2
     - 2, 4
     - DBABBABD
     - 493.2
   * - mirror_p1
     - pfet_01v8
     - 1:1
     - 8
     - 2, 2
     - DABBAD
     - 604.1
   * - mirror_p2
     - pfet_01v8
     - 1:2
     - 8
     - 2, 4
     - DBABBABD
     - 786.8

The mirror_dc bench (xschem/tb/mirror_dc.sch) feeds 10 uA into IIN, biases VBC
at 1.1 V (nfet) or VDD - 1.45 V (pfet), and sweeps the output from 0.6 V to
1.2 V. It reports the ratio error at 0.9 V and the output resistance from
0.8 V to 1.0 V. The rows hold the ratio error within 0.5 % and the output
resistance at or above 100 V over the output current at each corner. The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ratio error tt (%)
     - ss_hot (%)
     - ff_cold (%)
     - Rout tt (MOhm)
     - ss_hot (MOhm)
     - ff_cold (MOhm)
     - Rout limit (MOhm)
   * - mirror_n1
     - 0.024
     - 0.049
     - 0.016
     - 55.1
     - 30.9
     - 78.7
     - 10
   * - mirror_n2
     - 0.024
     - 0.049
     - 0.016
     - 27.6
     - 15.5
     - 39.3
     - 5
   * - mirror_p1
     - -0.018
     - -0.006
     - -0.049
     - 134.4
     - 239.5
     - 62.8
     - 10
   * - mirror_p2
     - -0.018
     - -0.006
     - -0.049
     - 67.3
     - 119.8
     - 31.4
     - 5

The nfet mirrors keep the least margin at ss_hot, where the output
resistance falls to three times its limit. With VBC at 1.0 V the same bench
(``signoff sim signoff/primitives.toml mirror_dc --corner ss_hot``, run while
the bias was chosen) gave 9.6 MOhm for mirror_n1, because the mirror device
leaves saturation, so the row does catch a starved stack.

4 Substrate guard rings
=======================

A substrate ring is a closed p-tap ring on a named net, drawn 0.6 um outside
the drawn extent of the cell it encloses. It has tap, p+ implant, local
interconnect and metal1 all the way round, contacts along every side, and its
pin on the bottom side. The figure below shows ring_mirror_p1, where the ring
on VSS encloses a PMOS mirror and the n-wells of its two rows.

.. figure:: figures/ring_mirror_p1.png
   :width: 100 %

   ring_mirror_p1, a p-tap ring on VSS around mirror_p1.

The signed-off rings are listed in the following table. Each is measured by
the bench of the cell inside it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inside
     - Ring net
     - Area (um2)
     - Bench figure
   * - ring_pair_n1
     - pair_n1
     - VSS
     - 152.8
     - offset -8.69 to 10.09 mV (limit 16)
   * - ring_mirror_n2
     - mirror_n2
     - VSS
     - 630.7
     - Rout 15.5 MOhm at ss_hot (limit 5)
   * - ring_mirror_p1
     - mirror_p1
     - VSS
     - 730.3
     - Rout 62.8 MOhm at ff_cold (limit 10)

5 Deep n-well isolation
=======================

An NMOS cell is isolated in its own p-well. Its p-tap ring on the bulk net
sits inside an n-well ring 1.6 um wide with an n-tap ring on the well net.
The deep n-well reaches 1.2 um under that ring, so the n-well encloses it by
0.4 um and it encloses the n-well hole by 1.2 um (the kit asks for 0.4 um and
1.03 um). A substrate ring on VSS runs 0.8 um outside the n-well. When the
bulk net and the substrate net are the same, a metal2 strap joins the two
p-tap rings across the n-well ring, because the deep n-well separates the
isolated p-well from the substrate. The figure below shows dnw_pair_n1.

.. figure:: figures/dnw_pair_n1.png
   :width: 100 %

   dnw_pair_n1, pair_n1 over deep n-well with its n-well ring on VDD.

The signed-off cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inside
     - Well net
     - Area (um2)
     - Bench figure
   * - dnw_pair_n1
     - pair_n1
     - VDD
     - 374.0
     - offset -10.55 to 9.07 mV (limit 16)
   * - dnw_pair_n2
     - pair_n2
     - VDD
     - 626.5
     - offset -7.77 to 8.57 mV (limit 11)
   * - dnw_mirror_n1
     - mirror_n1
     - VDD
     - 880.0
     - Rout 30.9 MOhm at ss_hot (limit 10)

dnw_pair_n2 holds the same pair as pair_n2 but shows a sigma of 2.72 mV
against 1.82 mV, a difference that two sets of 30 samples can show.

6 Centroid check
================

``python3 -m layoutkit.checks.centroid`` extracts the connectivity of a GDS
file with klayout.db and finds the matched devices of a cell on it. Each
group of matched devices gets the area-weighted centre of its pieces, and
the groups that must share one centroid may lie at most 2.5 nm apart. The
figure is the largest distance between two group centres. ``make
centroids`` runs the check before sign-off, on the transistor gates of 19
cells and the OTA, and on the MIM units and resistor bodies of the MIM
arrays, the resistor strings, the DAC array and the OTA's bias resistors.
A layout that cannot be read or measured fails, and the command exits 1 on
any failure.

6.1 Gates
---------

Every gate (poly over diffusion) is named by its gate net and the nets of
the diffusion on both sides. Gates with the same three nets form a group,
dummies are left out, and every row must hold at least two groups.

The gate check was compared with a hand calculation on pair_n1. Its units
are 1.87 um wide on a 2.21 um pitch after a 0.75 um tap column, so the A
units at places 1 and 4 centre on 0.75 + 2.5 x 2.21 + 0.935 = 7.21 um, and
each side has 4.0 um2 of gate. The check measures 7.21 um and 4.0 um2. A
planted fault (tests/faults/centroid_swap.patch) draws the second and third
units of a row in each other's place. The check then finds the groups one
pitch (2.21 um) apart and fails, in the unit tests and as a registered fault
of the sign-off run. The fault draws pair_n1 alone, because the patch
reorders every row and the CMFB, whose routing follows its rows, then
refuses to be drawn.

6.2 MIM units and resistor bodies
---------------------------------

Every capm shape is one MIM unit. Its top net is the net of the plate, and
its bottom net that of the metal3 under the plate's centre. Every
res_high_po marker shape (polyres, 66/13) is one resistor body, and its end
nets are read on the poly just past both ends of its long side. The
extraction stops poly at the marker and takes a via3 on a plate to the
plate, not to the metal3 under it, so neither device shorts its own nets.

Each piece is matched to the instance of the cell's netlist
(build/netlist/CELL.spice, subcircuit ota_bias for the OTA) that has the
same nets. A MIM unit's nets are taken in order, top plate first as LVS
lists them, and a resistor's in either order. Dummies (every terminal on
one net) and pieces with both nets on one net are left out, and every other
instance must have exactly m pieces. The groups are those that the layout
code draws: the groups option of each mim and res cell in
``layoutkit/library.py``, ``GROUPS`` in ``layoutkit/blocks/dac_array.py``,
and the groups of ``BIAS_RESISTORS`` in ``layoutkit/blocks/ota.py``. All
groups of one cell must share one centroid.

The check fails a cell in the cases listed in the following table, besides
groups that lie too far apart.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Reason
   * - no GDS, a GDS that cannot be read, or one with no MIM unit or
       resistor body
     - there is nothing to measure
   * - no netlist, or one that cannot be read
     - the pieces cannot be matched
   * - a piece on a net without a label (an extracted name such as $12)
     - the net cannot be matched by name
   * - a piece that matches no instance, or two instances on the same nets
     - the piece cannot be given to one instance
   * - an instance with a number of pieces other than its m, or a group
       with no piece
     - a unit is missing or extra
   * - a cell that has no groups of passives in the layout code
     - the cell's groups are unknown

The check was compared with a hand calculation on mim_ratio8. Its 8 um units
stand on a pitch of 13.00 um across and 11.68 um up (section 7.3), so the
lone A unit lies two pitches from the lower left dummy in both axes, at the
centre of the array. With that dummy's plate centred on (-0.73, 0) um, A
lies at (-0.73 + 2 x 13.00, 2 x 11.68) = (25.27, 23.36) um. The check
measures A there with 64 um2 of plate, and B at the same centre with
512 um2. A planted fault
(tests/faults/resistor_swap.patch) draws the second and third segments of
every resistor row in each other's place. On res_pair the check then finds
A and B half a segment pitch (585 nm of 1.17 um) apart and fails. This
fault is caught in the unit tests only, and it is not registered in the
sign-off run. The fault of the DAC array is described in section 2.3 of the
integrator's datasheet.

6.3 Results
-----------

The figures in the following table were printed by ``make centroids`` on
2026-12-21. The check prints one decimal, and the unit tests find every
passive cell within 1e-9 um of one centre, the rest being rounding of the
sums.

.. list-table::
   :header-rows: 1
   :widths: 55 25 20

   * - Cells
     - Devices
     - Spread (nm)
   * - pair, mirror, ring, dnw and tgate cells (19)
     - gates
     - 0.0
   * - ota
     - gates
     - 0.0
   * - mim_ratio1, mim_ratio8, mim_pair4
     - MIM units
     - 0.0
   * - res_ref, res_pair, res_wide
     - resistor bodies
     - 0.0
   * - ota (bias resistors S, N and P)
     - resistor bodies
     - 0.0
   * - dac_array
     - MIM units
     - 0.0

7 Common-centroid MIM arrays
============================

7.1 Construction
----------------

A MIM array is a grid of equal cap_mim_m3_1 units, each drawn by the kit's
generator at the W and L of the schematic, with its bottom plate on metal3
and its top plate on metal4. A ring of dummy units surrounds the grid, so
every active unit sees the same neighbours on all four sides. Both plates of
a dummy sit on the dummy net (VSS) and are tied outwards to the frame by 2 um
bridges on metal3 and metal4.

Every gap between two units, dummies included, holds a grounded metal3 line
and a grounded metal4 line, and a 2.4 um frame on both layers ends them. The
metal3 lines keep at least 1.34 um from every capm edge (Magic's spacing of
the plate to other metal3) and 0.4 um from every bottom plate. The generator draws a
metal4 strip on the bottom plate beside the top plate. A grounded metal5 line
covers that strip and the metal4 line next to it, with via4 cuts down to the
metal4 line, so no top-plate line passes over another unit's strip.

The top plates are collected by metal5 lines 1.6 um wide that run over each
column. A unit narrower than 5 um carries one line at the centre of its top
plate, and a wider unit carries two, 1.6 um either side of the centre. Each
unit's top plate has via4 cuts only to the line of its own net. A column can
therefore hold the top plates of two nets, or of one net for units narrower
than 5 um. The lines run up to one metal4 bus for each top net above the
array.

Each bottom plate drops through two via2 cuts to a metal2 stub and its own
metal2 track (0.2 um on a 0.55 um pitch) in the channel on its right, under
the grounded metal3 line. The lowest unit of a column takes the innermost
track. The tracks run down to one metal3 bus for each bottom net below the
array. Every bus has its pin at its left end.

A metal1 plane under the whole array shields the bottom plates from the
substrate. The outer 1.2 um of the frame carries the fence, a ring of metal1
to metal4 joined by stacked via1, via2 and via3 cuts on a p-tap ring, all on
the dummy net. Metal2 of the fence is opened where the tracks leave. The
figure below shows mim_pair4.

.. figure:: figures/mim_pair4.png
   :width: 100 %

   mim_pair4, 4 um units, pattern AbAb over BaBa, in a ring of 16 dummies.

7.2 Groups and patterns
-----------------------

The array is drawn by ``mim_array.draw(netlist, cell, groups, pattern,
dummy="CD")``, and ``mim_array.plan`` makes the same checks without drawing.
Each capital letter of ``groups`` other than D maps to one or two instances of
the schematic. The first instance is written in capitals in the pattern and
the second in lower case, so a differential pair of groups, as in the DAC,
places its P and N units under one letter. The pattern is a list of rows, the
first at the top. Every instance has exactly as many units as its ``m`` in
the netlist, and every group, both instances together, has its mean position
at the centre of the array. The dummy instance has both plates on one net and
exactly 2 (rows + columns) + 4 units, the count of the ring.

The primitive refuses the inputs listed in the following table before it runs
Magic or writes a file, apart from the two width ranges, which it finds on the
generated unit.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Reason
   * - a kit other than sky130A
     - the layers, rules and generators are those of sky130A
   * - no group, an empty group, a group of more than two instances, a letter
       other than one capital, or the letter D
     - a group is one or two instances under one letter, and D marks dummies
   * - a size off the 0.01 um grid, under 2 um or over 30 um
     - the centred unit's edges would leave the grid, or the kit has no such
       device
   * - a model other than cap_mim_m3_1, or units of different sizes
     - the units would not match
   * - an instance missing from the netlist or named twice, a pattern whose
       rows differ in length, a letter that names no instance, or a count
       that differs from the netlist
     - the layout would not match the schematic
   * - a group centred away from the centre of the array
     - the pattern is not common-centroid
   * - a dummy count other than that of the ring, or a dummy with its plates
       on two nets
     - the ring would be open or the dummies would not be grounded
   * - a column holding the top plates of more nets than it has metal5 lines
     - a top plate could not reach the line of its net
   * - a unit width W from 2.0 um to 2.5 um, or from 5.0 um to 5.7 um
     - the grounded metal5 line beside the strip, or its via4 cuts, would not
       fit between the top-plate lines

7.3 Signed-off arrays
---------------------

The signed-off arrays are listed in the following table. Each group's units
are named with their count in parentheses, and each pattern is given from the
top row down. The pitch includes the grounded lines and the tracks, and the
area is that of the cell with its buses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit (um)
     - Pitch (um)
     - Group A
     - Group B
     - Top nets
     - Pattern
     - Area (um2)
   * - mim_ratio1
     - 6 x 6
     - 10.45 x 9.68
     - CA (4)
     - CB (4)
     - T
     - ABBA, BAAB
     - 3138.4
   * - mim_ratio8
     - 8 x 8
     - 13.00 x 11.68
     - CA (1)
     - CB (8)
     - T
     - BBB, BAB, BBB
     - 4585.7
   * - mim_pair4
     - 4 x 4
     - 8.45 x 7.68
     - CAP (2), CAN (2)
     - CBP (2), CBN (2)
     - TP (CAP, CBP), TN (CAN, CBN)
     - AbAb, BaBa
     - 2321.2

The mim_ac bench (xschem/tb/mim_ac.sch) holds every port at 0 V, drives the
top nets with an AC source at 1 MHz and reads the current of a 0 V source on
each bottom net, so C = Im(I) / omega. For mim_ratio1 the ratio error is
C(A)/C(B) - 1, and for mim_ratio8 it is C(B)/(8 C(A)) - 1. mim_pair4 is
judged by its differential weights, wA = C(AP,TP) + C(AN,TN) - C(AP,TN) -
C(AN,TP) and wB likewise, which the bench reads in one run with +1 on TP and
-1 on TN. Its ratio error is wA/wB - 1. A gain-setting ratio of an SC stage
may lose 0.5 % in all, so each row holds the ratio error within 0.5 % at every
corner. The rows take no mismatch samples, so they judge the drawn ratio with
its wiring.

The figures below were measured by ``signoff run signoff/primitives.toml``
(signoff 1.6c) on 2026-12-20, on the extracted netlists.
The run ended with SIGNOFF PASS, with DRC, LVS and extraction clean on all 19
cells. The ratio errors are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (%)
     - ss_hot (%)
     - ff_cold (%)
     - Limit (%)
   * - mim_ratio1
     - -0.00079
     - -0.00069
     - -0.00090
     - 0.5
   * - mim_ratio8
     - -0.00744
     - -0.00656
     - -0.00850
     - 0.5
   * - mim_pair4
     - -0.00105
     - -0.00090
     - -0.00122
     - 0.5

The errors stay below 0.01 %, because every unit of a cell sees the same
neighbours and wiring to within about 10 aF. The largest, in mim_ratio8,
comes from the centre unit, which the extraction gives 6.480 fF of wiring
against 6.470 fF for each unit around it. In mim_pair4 a top-plate line
couples under 4 aF to the bottom plates of the other half.

The bench also prints the capacitance of one unit of group A at tt
(unit_ff_CELL), which is compared in the following table with the model that
signoff simulates, C = 2 fF/um2 (W + 0.15) (L + 0.15), plus the plate-to-plate
capacitance that Magic extracts between the group's nets, divided by its
units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Model (fF)
     - Extracted wiring (fF)
     - Hand total (fF)
     - Measured (fF)
   * - mim_ratio1
     - 2 x 6.15 x 6.15 = 75.645
     - 15.498 / 4 = 3.875
     - 79.520
     - 79.520
   * - mim_ratio8
     - 2 x 8.15 x 8.15 = 132.845
     - 6.480 / 1 = 6.480
     - 139.325
     - 139.325
   * - mim_pair4
     - 2 x 4.15 x 4.15 = 34.445
     - 3.745 / 2 = 1.872
     - 36.317
     - 36.317

The wiring adds 4.9 % to 5.4 % to a unit, and the smaller the unit, the
larger its share. At ss_hot the model takes 2.23 fF/um2 and 0.245 um, and
at ff_cold 1.78 fF/um2 and 0.055 um, which gives 90.845 fF and 69.135 fF for
the 6 um unit, as measured. The extracted wiring does not change with the
corner.

8 Ring check
============

``python3 -m layoutkit.checks.rings`` reads the GDS of a ring cell against a
fixed list of the rings that it must hold (layoutkit/checks/rings.toml). A
ring is found as a tap polygon with a hole, so a ring that is open on any side
is not a ring at all. Its tap must carry one implant all the way round (p+ for
a p-tap ring, n+ for an n-tap ring), with closed loops of local interconnect
and metal1 over it, and every point of it must lie within 0.5 um of a licon
and of an mcon. Its net is the label that the extraction reaches through those
contacts and metal. An n-tap ring must also sit on a closed n-well ring, with
deep n-well under the whole of the n-well ring's hole.

The block that a ring guards is found from its devices, not from the ring
code. Every gate (poly over diffusion) is a device, named by the nets of its
gate and of the diffusion on both sides. The list names each block by its own
nets, and a block is every device reached from those nets through nets that
are not boundary nets (VSS and VDD in the library). Where the NMOS and PMOS
of a stage share nets, as in the OTA, each block of the list names its kind
of device as well, and only devices of that kind are joined. The kind is read
from the implant over the gate. Devices on boundary nets only, such as the
shorted dummies at the ends of a row, join the block of the nearest device of
their kind within 1.5 um, which spans the tap column that can stand between a
dummy and its neighbour. A ring must enclose every device of its blocks and
no device of another listed block, and on its farthest side its inner edge
must lie within the entry's limit of the blocks' devices. The entries are
matched to rings one to one, the tightest limit first, so no ring counts for
two entries. An outer ring therefore cannot stand in for a deleted inner one:
it is either past the inner entry's limit or it encloses another block. The
same list format holds several blocks and a ring around a group of them, which
is what the integrator's layout check needs.

The extraction that names the nets stops poly at the res_high_po marker and
lets a via3 on a MIM plate reach the plate only, so neither a resistor body
nor a capacitor joins its two nets. The centroid check of section 6 uses the
same extraction.

Given the extracted netlist of the same cell (``--netlist``), the check also
requires that it holds the cell and exactly as many transistors as the GDS, so
the layout that is checked is the one that signoff extracted. The check prints
a line for each ring and ``missing_CELL = N``, the number of entries not
matched. It exits with 1 when a layout, the list or the netlist cannot be
read.

Each limit is the drawn distance from the devices to the ring's inner edge,
rounded up to the next half micrometre, plus 0.5 um. The drawn distance is set
by the cell's routing columns and tracks, because a ring is drawn 0.6 um
outside the cell's drawn extent, not outside its devices. Every limit stays
below the distance of the next ring of the same kind, which in a deep n-well
cell lies 3.3 um further out. The list and the figures measured by ``signoff
run signoff/primitives.toml`` (signoff 1.6c) on 2026-12-20 are given in the
following table. That run ended with SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Kind
     - Net
     - Tap outer box (um)
     - Distance (um)
     - Limit (um)
   * - ring_pair_n1
     - guard
     - p-tap
     - VSS
     - (-2.21, -1.01; 15.555, 7.22)
     - 2.630
     - 3.5
   * - ring_mirror_n2
     - guard
     - p-tap
     - VSS
     - (-4.61, -1.25; 45.475, 11.03)
     - 4.950
     - 5.5
   * - ring_mirror_p1
     - guard
     - p-tap
     - VSS
     - (-4.61, -1.25; 34.36, 17.12)
     - 4.950
     - 5.5
   * - dnw_pair_n1
     - pwell
     - p-tap
     - VSS
     - (-2.21, -1.01; 15.555, 7.22)
     - 2.630
     - 3.5
   * - dnw_pair_n1
     - well
     - n-tap over deep n-well
     - VDD
     - (-3.645, -2.445; 16.99, 8.655)
     - 4.065
     - 5.0
   * - dnw_pair_n1
     - substrate
     - p-tap
     - VSS
     - (-5.545, -4.345; 18.89, 10.555)
     - 5.965
     - 6.5
   * - dnw_pair_n2
     - pwell
     - p-tap
     - VSS
     - (-2.21, -1.01; 35.145, 6.22)
     - 2.630
     - 3.5
   * - dnw_pair_n2
     - well
     - n-tap over deep n-well
     - VDD
     - (-3.645, -2.445; 36.58, 7.655)
     - 4.065
     - 5.0
   * - dnw_pair_n2
     - substrate
     - p-tap
     - VSS
     - (-5.545, -4.345; 38.48, 9.555)
     - 5.965
     - 6.5
   * - dnw_mirror_n1
     - pwell
     - p-tap
     - VSS
     - (-4.61, -1.25; 34.305, 11.03)
     - 4.950
     - 5.5
   * - dnw_mirror_n1
     - well
     - n-tap over deep n-well
     - VDD
     - (-6.045, -2.685; 35.74, 12.465)
     - 6.385
     - 7.0
   * - dnw_mirror_n1
     - substrate
     - p-tap
     - VSS
     - (-7.945, -4.585; 37.64, 14.365)
     - 8.285
     - 9.0

Each cell has a command bench, rings_CELL, which runs the check on
build/gds/CELL.gds with the cell's extracted netlist, and a row CELL_rings
that allows no missing ring. signoff takes one cell for each command bench, so
there are six benches. All six rows measured 0 at every corner, because no
corner changes the GDS.

The ring box was compared with a hand calculation on ring_pair_n1. The drawn
extent of pair_n1 is 15.745 um by 6.21 um from (-1.2, 0), where its routing
column starts. The ring's inner edge lies RING_CLEARANCE = 0.6 um outside it
and its tap is TAP_WIDTH = 0.41 um wide, so the tap's outer box is the extent
grown by 1.01 um, (-2.21, -1.01; 15.555, 7.22), 17.765 um by 8.23 um. The
check finds that box, and with the implant's 0.125 um beyond the tap the cell
is 18.015 um by 8.48 um, the 152.8 um2 of section 4. The unit tests make the
same comparison on the test pair.

The unit tests (tests/test_ring_check.py) draw their layouts with layoutkit
around the pair of tests/cases/pair_case.spice and take shapes out of them.
Each of the four sides is deleted in turn from a p-tap ring, from each of
the three rings of a deep n-well cell and from its n-well ring, and the deep
n-well is deleted. A ring on the wrong net, a ring around the wrong block, an
inner ring deleted inside an intact outer ring (two blocks, each with its own
ring, in one outer ring), and a deep n-well cell's p-well ring deleted inside
its substrate ring must each leave one ring missing. A garbled GDS, a
truncated GDS, a missing file and an extracted netlist that disagrees with the
layout must each stop the check.

A planted fault (tests/faults/ring_side_deleted.patch) draws the ring of
ring_mirror_n2 without its right side: tap, implant, li, metal1 and that
side's cuts. DRC and LVS of the faulted ring_mirror_n2 alone (``signoff run
--only drc,lvs`` on a copy of the configuration narrowed to that cell) still
passed, because the cell keeps its own taps and the open ring is still one VSS
net. In the sign-off run above the fault was caught by ring_mirror_n2_rings,
which measured 1 missing ring at every corner ("open: the tap around mirror
has no hole").

9 res_high_po strings
=====================

9.1 Construction
----------------

A string cell is one row of equal res_high_po segments, each drawn by the
kit's generator at the W and L of the schematic without its guard ring. The
poly bodies stand side by side 0.48 um apart, and a dummy segment with every
terminal on VSS ends the row on each side. P-tap columns stand 0.48 um beyond
the dummies, and one p+ implant box and one rpm box cover the whole row. The
generator's rpm marker reaches only 0.2 um past a 1.41 um segment, so without
the common box the gaps between markers would fall under the marker's 0.84 um
spacing. A p-tap ring on VSS runs 0.6 um outside the row, as in section 4.

The segments are connected in series as the schematic says. The primitive
walks each string from one end to the other and places its joints alternately
above and below the row. Every end pad rises or drops on metal1 to a metal2
track of its net, one track for each net along the whole row, so each joint
is a tap on a track of its own. The cell pins every end and every tap on its
track, and any of them can be taken by the block above, for example to move
VCMO by one tap. VSS, which lands above and below the row, is joined by a
metal3 strap on the left and is also pinned on the ring. The figure below
shows res_ref.

.. figure:: figures/res_ref.png
   :width: 100 %

   res_ref, twenty 0.69 x 18 um segments and the VCMI segment, pattern
   DABBAABBAABIBAABBAABBAD.

Two strings, or two parts of one string, that must match are given as groups,
each a letter mapped to the instances of one series string, and are
interleaved by a pattern of one letter per segment with D for the dummies.
The pattern must start and end with D, hold as many segments of each group as
the group has instances, and give every group the same mean position. In
res_ref the upper half of the reference string (A, VREFP to VCMO) and the
lower half (B, VCMO to VREFN) are interleaved on both sides of the centre, so
the VCMO tap does not follow a gradient along the row.

VCMI is taken from the VREFN end of res_ref through a segment of its own (RI,
group I, in the middle of the row). RI carries no DC current, so VCMI sits at
VREFN. The charge that the top-plate switches draw from VCMI comes from the
decoupling capacitor of VCMI and reaches VREFN only through RI, which filters
the kicks before they reach the reference that the DAC also uses. A second
pin on the VREFN net itself could not be told apart from VREFN in the
schematic or by LVS.

The primitive is called as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Call
     - Result
   * - ``resistor.draw(netlist, cell, pattern, groups, dummy)``
     - a string cell in its p-tap ring, with a pin on every end and tap
   * - ``resistor.place(layout, netlist, cell, pattern, groups, dummy, x,
       y)``
     - the row drawn into ``layout`` without straps or pins, returned as a
       list of one row
   * - ``resistor.plan(netlist, cell, pattern, groups, dummy)``
     - the ports, the body net and the segments in row order, drawing
       nothing
   * - ``resistor.taps(segments)``
     - the joints inside each string, in row order

The OTA's bias cell places its constant-gm resistor (S, two segments) and the
two five-segment strings of its cascode replicas (N and P) with
``resistor.place``. Two groups of five cannot share a centre with a pair in
twelve places, so RD1 of ota_bias has a multiplier of 2 and its second
dummy stands between the two S segments, in the pattern DNPPNNSDSPPPNND. The
row is one segment longer than before and narrower than the transistor rows
of the bias cell, so the OTA keeps its extent.

The primitive refuses the inputs listed in the following table before it runs
Magic or writes a file.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Reason
   * - a kit other than sky130A
     - the layers, rules and generators are those of sky130A
   * - a W or L off the 0.005 um grid, a width other than the generator's
       0.35, 0.69, 1.41, 2.85 and 5.73 um, or an L under 0.5 um
     - the generator cannot draw the segment
   * - a model other than res_high_po, an instance missing from the netlist
       or named twice, no group, a group letter other than one letter, the
       letter D, or an empty group
     - the layout would not match the schematic
   * - segments of different W or L, dummies included, or a segment with a
       multiplier other than 1
     - the strings would not match segment for segment
   * - a group whose segments are not one series string, or a shorted
       segment
     - the string cannot be walked from one end to the other
   * - a segment off the body net, or a dummy with a terminal off it
     - the row has one implant and one tap net
   * - an empty pattern, a letter that names no group, no dummy at an end,
       counts that differ from the netlist, or group centres apart
     - the pattern is not common-centroid
   * - a tap that is not a port of the cell (``draw`` only)
     - a string cell gives every tap its pin

The centroid check of section 6 measures the drawn bodies of every string
cell on the GDS as well, and found 0.0 nm on all three (``make centroids``
on 2026-12-21).

9.2 Signed-off strings
----------------------

The signed-off strings are listed in the following table. Every segment of a
cell has the same W and L, and the dummies are counted apart.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segment W x L (um)
     - Segments
     - Pattern
     - Taps
     - Area (um2)
   * - res_ref
     - 0.69 x 18
     - 10 (A), 10 (B), 1 (I)
     - DABBAABBAABIBAABBAABBAD
     - T1 to T19 with VCMO in the place of T10, and VCMI
     - 1166.9
   * - res_pair
     - 0.69 x 18
     - 4 (A), 4 (B)
     - DABBAABBAD
     - A1 to A3, B1 to B3
     - 509.3
   * - res_wide
     - 1.41 x 20
     - 4 (A), 4 (B)
     - DABBAABBAD
     - T1 to T7 with the midpoint T4
     - 766.0

res_ref is the reference string of the integrator. It runs from VREFP
(1.35 V) to VREFN (0.45 V) through 180 kOhm, so it draws 5 uA, and VCMO is its
midpoint at 0.9 V. res_pair is a matched pair of the kind of the OTA's
replica strings, with its ends on A0, A4, B0 and B4. res_wide is a divider of
1.41 um segments from T8 to T0.

9.3 Totals and tap ratios
-------------------------

The res_dc bench (xschem/tb/res_dc.sch) holds the ends of each string at
1.35 V and 0.45 V from ideal sources and leaves every tap open. It reads the
total resistance from the current of the upper source, and for res_pair the
mean of the two strings. The hand value of one segment is taken from the
kit's res_high_po model, 345.83 h / (weff + 0.1558) for the heads plus
rs (L + 0.247) / weff for the body, whose temperature coefficients are
0.514e-3 and 1.22e-6 from 30 C. The corner values are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - rs (ohm/sq)
     - h
     - weff (um)
     - Temperature (C)
   * - tt
     - 325
     - 1
     - W - 0.001
     - 27
   * - ss_hot
     - 370
     - 1.125
     - W + 0.010
     - 125
   * - ff_cold
     - 277
     - 0.875
     - W - 0.012
     - -40

The extracted bodies keep the W and L of the schematic, so each total must
land on its hand value, and each row holds it within 0.2 %. One segment of
res_ref drawn 1 um short moves the total by 0.26 %, and a segment more or
less moves any of the strings by 5 % or more. The figures below were measured
by ``signoff run signoff/primitives.toml`` (signoff 1.6c) on 2026-12-20, on
the extracted netlists. That run ended with SIGNOFF PASS, with DRC, LVS and
extraction clean on all 22 cells. The totals are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt hand (kOhm)
     - tt (kOhm)
     - ss_hot hand (kOhm)
     - ss_hot (kOhm)
     - ff_cold hand (kOhm)
     - ff_cold (kOhm)
   * - res_ref
     - 180.065
     - 180.065
     - 213.532
     - 213.532
     - 151.883
     - 151.883
   * - res_pair
     - 36.013
     - 36.013
     - 42.706
     - 42.706
     - 30.377
     - 30.377
   * - res_wide
     - 39.072
     - 39.072
     - 46.706
     - 46.706
     - 32.689
     - 32.689

The measured totals agree with the hand values to all six digits, because the
extraction adds only capacitance, which does not act at DC.

The tap ratio error of res_ref is (V(VCMO) - VREFN)/(VREFP - VREFN) - 0.5, and
that of res_wide is taken at T4 in the same way. The ratio error of res_pair
is R(A)/R(B) - 1. Each row takes 30 mismatch samples at tt and holds the mean
plus and minus 3 sigma. VCMO sets the output common mode, which may be off by
50 mV in all. The string takes a tenth of it, 5 mV of the 0.9 V between the
references or 0.56 %, so its tap is held within 0.5 %, and res_wide, a divider
of the same kind, takes the same limit. The OTA's replica strings drop about
0.23 V, and its least drain-source headroom is 78 mV (ff_cold), so the two
strings of a pair are held within 3 %, where their mismatch moves a drop by a
tenth of that headroom. The expected sigma comes from the model's mismatch
terms, 2.06 % / sqrt(W L) on the sheet resistance of the body and
6.3 % / sqrt(W) on the heads of each segment. The results are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Expected sigma (%)
     - Measured sigma (%)
     - Mean - 3 sigma (%)
     - Mean + 3 sigma (%)
     - Limit (%)
   * - res_ref
     - 0.073
     - 0.084
     - -0.265
     - 0.236
     - 0.5
   * - res_pair
     - 0.464
     - 0.464
     - -1.337
     - 1.444
     - 3
   * - res_wide
     - 0.078
     - 0.092
     - -0.271
     - 0.282
     - 0.5

res_ref keeps VCMO within 2.4 mV (3 sigma) of 0.9 V. res_ref and res_wide
come out 14 % and 18 % above the expected sigma, which 30 samples can show.

10 Transmission-gate pairs
==========================

10.1 Construction
-----------------

A transmission-gate pair holds two matched CMOS switches, A and B, one for
each half of a differential path. Each gate is an nfet_01v8 (MNA, MNB) and a
pfet_01v8 (MPA, MPB) in parallel between its own two signal nets, INA and
OUTA or INB and OUTB. Every nfet gate sits on CLK and every pfet gate on
CLKB, so one clock pair drives both halves. The nfets form one row and the
pfets a second row above it, both with the pattern DABBAD, so the two gates
of a pair have the same neighbours and share one centroid. Each row ends in
dummies of the same size, MND on VSS and MPD on VDD. The nfet row has p-tap
columns on VSS at both ends, and the pfet row stands in one n-well with
n-tap columns on VDD, so the cell carries its own taps.

Each pfet takes the source and drain of its nfet, so both rows meet the
signal nets in one order. OUT is the drain, the middle strip of each
two-finger unit, and has about half the junction area of IN, so the node
that must see the least capacitance goes on OUT. The signal nets and the
supplies are joined across the two rows by metal3 straps on the left, which
carry their pins, and CLK and CLKB have their pins on their metal2 tracks.
The centroid check of section 6 measures 0.0 nm on all three cells. The
figure below shows tg_ref.

.. figure:: figures/tg_ref.png
   :width: 100 %

   tg_ref, nfet row below, pfet row in its n-well above, pattern DABBAD.

The pair is drawn by ``tgate.draw(netlist, cell, pattern, groups=None,
dummies=None)``, and ``tgate.place(layout, netlist, cell, pattern, x, y)``
draws both rows into a block's cell without straps or pins, as the other
primitives do. The groups default to A = (MNA, MPA) and B = (MNB, MPB), and
the dummies to (MND, MPD). Beside the checks of section 1.3, the primitive
refuses the inputs listed in the following table before it runs Magic or
writes a file.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Reason
   * - a number of groups other than two, or a group without its nfet or
       its pfet
     - a pair is two gates of two devices each
   * - an nfet where the pfet belongs, or the reverse
     - each row holds one device type
   * - MNA and MNB, MPA and MPB, or a device and its dummy differing in
       model, W, L, fingers or units
     - the two gates would not match
   * - an nfet and a pfet of one gate not on the same two signal nets, or a
       gate with both ends on one net
     - it would not be a transmission gate
   * - nfet gates on two nets, pfet gates on two nets, or both on one net
     - the pair shares one clock pair, and a gate clocked alike on both
       devices is never fully on
   * - nfets or pfets on two bulk nets, or both types on one
     - each row has one tap net

Two gates may share a signal net, as the refresh capacitors of the CMFB
share VCMO.

10.2 Sizes
----------

Three sizes are signed off, one for each switch of the integrator. Each gate
must leave at least 15 time constants with its load in a 250 ns phase, so
R_on,max = 250 ns / (15 C_load). The loads are taken as follows.

* tg_ref connects VREFP or VREFN to the bottom plate of one DAC unit in PH2.
  The unit is 139 fF with its wiring (section 7.3), and about 20 fF of
  bottom-plate track, shield and the junctions of both reference switches
  are added, so C_load = 160 fF and R_on,max = 104 kOhm. The gate carries
  0.45 V to 1.35 V. The pfet is twice as wide as the nfet, because the
  nfet alone carries VREFN and the pfet alone carries VREFP.
* tg_top connects XP to VCMI in PH1 or to the OTA input in PH2, both near
  0.45 V, and is swept over 0.35 V to 0.55 V. XP carries four units
  (556 fF) and about 44 fF of wiring, so C_load = 600 fF and R_on,max =
  27.7 kOhm. At 0.45 V the pfet sees 0.45 V of gate drive against a
  threshold near 0.9 V and carries nothing, so it is kept at the minimum,
  and the nfet is 4 um wide. R_on C_load is then 0.4 ns at the worst
  corner, a twentieth of the OTA's 9 ns time constant, so the switch adds
  no pole of note to the PH2 settling.
* tg_cmfb serves the switched-capacitor CMFB. The sense capacitors are
  taken as 100 fF, and the refresh capacitors as equal to them, each with
  about 20 fF of wiring and junctions. A refresh capacitor is charged
  through two switches in series, one at each plate, so the time constant
  is 2 R_on x 120 fF and R_on,max = 69.4 kOhm. The switches on the output
  side carry VCMO (0.9 V) in PH1 and the outputs (0.45 V to 1.35 V at tt)
  in PH2, and those on the CMC side carry about 0.6 V, so one size is swept
  over 0.45 V to 1.35 V. Both devices are at the minimum, because the
  charge that the switches inject shifts the output common mode.

The signed-off sizes are listed in the following table. Every device has
L = 0.15 um and two units of two fingers, and its W is the total of one
gate. The area is that of the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet W (um)
     - pfet W (um)
     - Finger n, p (um)
     - Signal range (V)
     - C_load (fF)
     - R_on limit (kOhm)
     - Area (um2)
   * - tg_ref
     - 1.68
     - 3.36
     - 0.42, 0.84
     - 0.45 to 1.35
     - 160
     - 104
     - 169.9
   * - tg_top
     - 4
     - 1.68
     - 1.0, 0.42
     - 0.35 to 0.55
     - 600
     - 27.7
     - 172.5
   * - tg_cmfb
     - 1.68
     - 1.68
     - 0.42, 0.42
     - 0.45 to 1.35
     - 2 x 120
     - 69.4
     - 163.1

10.3 On-resistance and matching
-------------------------------

The tg_ron bench (xschem/tb/tg_ron.sch) holds CLK at VDD and CLKB at 0 V,
drives INA and INB of each cell from one source, and holds OUTA and OUTB
1 mV above it through their own sources, so R_on = 1 mV / I for each gate.
One DC sweep of 201 points takes every cell over its own range. The first
row of each cell takes the larger of the two gates' peaks, at every corner,
on the extracted netlist with wire resistance (``parasitics = "rc"``).

The second row reads R_A and R_B at one level, where the gate is fully on
and its load settles in use. The levels are 0.45 V for tg_ref (VREFN, the
worse of the two references), 0.45 V for tg_top (VCMI) and 0.6 V for tg_cmfb
(CMC). It takes 30 mismatch samples at tt and holds the mean plus and minus
3 sigma of 100 (R_A - R_B) / R_mean within 50 %. Settling alone would allow
the slower half to reach the first row's limit, that is a mismatch of up to
200 (R_on,max limit / R_on,max - 1) percent, which is over 1000 % for every
cell and so bounds nothing. The 50 % limit keeps both halves of a 3-sigma
pair within about 25 % of the nominal gate that the first row judges.

The figures below were measured by ``signoff run signoff/primitives.toml``
(signoff 1.6c) on 2026-12-20, on the commit that adds the transmission-gate
pairs. That run ended with SIGNOFF PASS, with DRC, LVS and extraction clean
on all 22 cells. The largest on-resistance is given in the following table,
with the signal level of the peak and the margin to the limit.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (kOhm)
     - ss_hot (kOhm)
     - ff_cold (kOhm)
     - Peak at (V)
     - Limit (kOhm)
     - Limit / worst
   * - tg_ref
     - 7.334
     - 5.560
     - 10.376
     - 0.90 to 0.96
     - 104
     - 10.0
   * - tg_top
     - 0.487
     - 0.689
     - 0.354
     - 0.55
     - 27.7
     - 40.2
   * - tg_cmfb
     - 10.656
     - 10.040
     - 10.234
     - 0.96 to 0.98
     - 69.4
     - 6.5

tg_ref and tg_cmfb peak near 0.95 V, where both devices see little more
than their threshold, and tg_top at the top of its range, where the nfet has
the least drive. tg_ref is worst at ff_cold, where the low temperature
raises the thresholds. The worst time constants are 1.7 ns (tg_ref), 0.4 ns
(tg_top) and 2.6 ns (tg_cmfb, both switches), which leave 98 to 600 time
constants in a phase.

The matching row is given in the following table, with the nominal R_on at
the level and the mismatch of the drawn cell without samples.

.. list-table::
   :header-rows: 1

   * - Cell
     - Level (V)
     - R_on at tt (kOhm)
     - Drawn (%)
     - Sigma (%)
     - Mean - 3 sigma (%)
     - Mean + 3 sigma (%)
     - Limit (%)
   * - tg_ref
     - 0.45
     - 1.113
     - -0.20
     - 5.87
     - -16.92
     - 18.30
     - 50
   * - tg_top
     - 0.45
     - 0.410
     - -0.55
     - 1.94
     - -6.53
     - 5.12
     - 50
   * - tg_cmfb
     - 0.6
     - 1.481
     - -0.15
     - 11.85
     - -32.30
     - 38.78
     - 50

In the drawn cell gate B measures 2.3 ohm more than gate A in every size,
because the tracks of INB and OUTB lie farther from the rows than those of
INA and OUTA. The mismatch grows quickly towards the middle of
the range. A copy of the bench with the level at 0.9 V, run by ``signoff sim`` with
30 samples on 2026-12-20, gave 85.5 % for tg_ref and 131.4 % (3 sigma) for
tg_cmfb, because there both devices are close to their threshold. Even then the slower half of such a pair stays
under 1.7 times the mean, inside the margin of the first row. On the
schematic (``signoff sim signoff/primitives.toml tg_ron --schematic
--corner tt``, 2026-12-20) the rows read -28.2 % to 27.1 % (tg_ref), -8.4 %
to 8.2 % (tg_top) and -30.2 % to 29.1 % (tg_cmfb). The schematic draws one
sample for each instance of two units and the extracted netlist one for
each finger, so the two spreads differ.

10.4 Hand calculation
---------------------

At 0.45 V tg_top conducts through its nfet alone, so R_on = 1 / (mu_eff Cox
(W/L) (Vgs - Vth)) can be checked against the bench. The model's bin for
L = 0.15 um to 0.18 um gives u0 = 0.0411 m2/Vs and toxe = 4.148 nm, so
mu_0 Cox = 342 uA/V2. The operating point of MNA in the schematic at tt,
printed by ngspice for the same bias (2026-12-20), gives Vgs = 1.350 V,
Vbs = -0.450 V and Vth = 0.844 V, and the pfet conducts 34 nS, which is
negligible. The model's mobility degradation at the effective field
(Vgs + Vth) / toxe = 0.529 V/nm is 1 - 0.6496 + 0.0055 + 0.9859 = 1.342
(the ua, uc and ub terms), so mu_eff Cox = 255 uA/V2. The calculation is set out in
the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - W / L (two units of two 1 um fingers)
     - 4 / 0.15 = 26.7
   * - Vgs - Vth
     - 1.350 - 0.844 = 0.506 V
   * - channel, 1 / (255 uA/V2 x 26.7 x 0.506 V)
     - 291 ohm
   * - source and drain resistance of the model (0.113 mV of the 1 mV at
       3.02 uA)
     - 37 ohm
   * - hand total
     - 328 ohm
   * - bench on the schematic, ron_a_tg_top_kohm at tt
     - 331 ohm
   * - bench on the extracted netlist, ron_a_tg_top_kohm at tt
     - 410 ohm

The hand total lies 1 % under the schematic bench, so a factor of 2 in
width, mobility or overdrive would show plainly. The extracted netlist adds
79 ohm of contacts and wiring, which Magic extracts with ``parasitics =
"rc"``.

11 Run times
============

The benches of ``signoff/primitives.toml`` run at the three sign-off corners,
the mismatch rows on fixed seeds, with one ngspice thread a run. Their times
in the CI run of a fresh clone at d6f4b78 on two cores (``taskset -c 0,1
bash .ci/run``, 2026-12-21), taken from the times of each run's files, are
listed in the following table. The integrator's sign-off run shared the two
cores, so each run's wall time is up to twice its time on a free core.

.. list-table::
   :header-rows: 1
   :widths: 28 14 24 34

   * - Bench
     - Runs
     - Longest run (s)
     - All runs (s)
   * - mim_ac
     - 3
     - 1.0
     - 3
   * - mirror_dc
     - 3
     - 72
     - 143
   * - pair_mc
     - 30
     - 68
     - 1052
   * - res_dc
     - 33
     - 1.3
     - 38
   * - tg_ron
     - 33
     - 5.6
     - 147
   * - rings (six cells)
     - 18
     - 1.7
     - 29

The spec stage took 729 s and the faults stage 30 s.
