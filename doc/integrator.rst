.. ----------------------------------------------------------------------------
.. integrator.rst  Datasheet of the first integrator and its blocks
.. ----------------------------------------------------------------------------

================================================
First integrator of the incremental delta-sigma
================================================

The first integrator is a fully differential switched-capacitor integrator
with bottom-plate sampling, a bootstrapped input switch and a 5-level
unit-capacitor DAC, clocked at 2 MHz in two non-overlapping phases. It is
built from the layoutkit primitives, and each of its blocks is signed off on
its own as a cell of ``signoff/integrator.toml`` before the integrator is
signed off whole. Of its blocks, the OTA with its bias cell, the DAC array,
the bootstrap and the CMFB are built so far. The integrator top is listed in
``signoff/pending``.

The figures below were measured on the extracted netlist of each cell. The
sign-off corners are listed in the following table, together with the
crossing of slow devices, low resistors and 125 C, which the project signs
off as a fourth corner because it nearly doubles the bias current.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
   * - ss_hot
     - ss
     - 1.8
     - 125
     - high
   * - ff_cold
     - ff
     - 1.8
     - -40
     - low
   * - ss_lowrc_125
     - ss
     - 1.8
     - 125
     - low

1 Operational transconductance amplifier
========================================

The OTA is a fully differential folded cascode with a PMOS input pair. The
input common mode VCMI is 0.45 V, which the kit's pfet_01v8 cannot take with
its threshold of about 1.0 V, so the input pair and every PMOS cascode are
pfet_01v8_lvt devices, and the PMOS current sources stay pfet_01v8 for their
output resistance. The input pair sits in its own n-well, tied to its source
node (TAIL), so its threshold does not depend on the common mode. The NMOS
sinks take their gate from the common-mode control input CMC, which the CMFB
drives around VBN, the gate voltage of the sinks' own reference unit. Every
current source and cascode is at least 1.5 um long.

A constant-gm cell with a res_high_po resistor sets every current of the
block. Its reference branch gives 5 uA at tt, so the input pair carries
20 uA on each side, each folded branch 10 uA and each NMOS sink 30 uA. The
cascode gates come from replica devices of the cascodes, each fed with a
copy of the bias current and standing on a res_high_po resistor. The drop
across that resistor is the bias current times a multiple of the
constant-gm resistor, so it follows the overdrive of the devices as the
current moves, and each current source keeps its drain-source headroom
from 0.7 to 1.9 times the nominal current. A start-up device pulls the
PMOS mirror's gate and the PMOS cascode line low until the bias runs.

1.1 Ports
---------

The OTA has the ports listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - differential input, common mode 0.45 V (VCMI)
   * - OUTP, OUTN
     - output
     - differential output, common mode set by CMC
   * - CMC
     - input
     - gate of the NMOS sinks, driven by the CMFB
   * - VBN
     - output
     - gate of the sinks' reference unit, the CMFB's reference level
   * - VDD, VSS
     - supply
     - 1.8 V and ground

1.2 Circuit
-----------

The core and the bias cell are drawn in ``xschem/ota_core.sch`` and
``xschem/ota_bias.sch`` and shown below. The pictures are written by
``make pictures``.

.. image:: figures/ota_core.svg
   :width: 100%

.. image:: figures/ota_bias.svg
   :width: 100%

The devices of the core are listed in the following table. The sizes are
those of the schematic, from which the layout reads them. A unit is one
generated device of two fingers, and M is the number of units.

.. list-table::
   :header-rows: 1
   :widths: 18 20 10 10 8 34

   * - Instances
     - Model
     - W (um)
     - L (um)
     - M
     - Role
   * - MIP, MIN
     - pfet_01v8_lvt
     - 16
     - 2
     - 4
     - input pair, 20 uA each
   * - MPT, MPTC
     - pfet_01v8, pfet_01v8_lvt
     - 16, 96
     - 2, 2
     - 8
     - tail source and cascode, 40 uA
   * - MPP, MPN, MPPC, MPNC
     - pfet_01v8, pfet_01v8_lvt
     - 16, 96
     - 2, 2
     - 2
     - folded-branch sources and cascodes, 10 uA each
   * - MPR, MPCR
     - pfet_01v8, pfet_01v8_lvt
     - 16, 96
     - 2, 2
     - 1
     - PMOS reference, 5 uA from the bias cell
   * - MNP, MNN
     - nfet_01v8
     - 12
     - 4
     - 6
     - sinks on CMC, 30 uA each
   * - MNPC, MNNC
     - nfet_01v8
     - 5
     - 1.5
     - 6
     - NMOS cascodes, 10 uA each
   * - MNR, MNCR
     - nfet_01v8
     - 12, 5
     - 4, 1.5
     - 1
     - NMOS reference, 5 uA from the bias cell, gives VBN

The devices of the bias cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 20 10 10 8 34

   * - Instances
     - Model
     - W (um)
     - L (um)
     - M
     - Role
   * - MB1, MB2
     - nfet_01v8
     - 1
     - 2
     - 2, 8
     - constant-gm pair, ratio 4
   * - RS0, RS1
     - res_high_po
     - 0.69
     - 18
     - 2 in series
     - constant-gm resistor
   * - MQR, MQ1, MQ2, MQ3 and cascodes
     - pfet_01v8, pfet_01v8_lvt
     - 8, 48
     - 2, 2
     - 2 each
     - PMOS mirror of the bias, 5 uA per output
   * - MB3, MB4
     - nfet_01v8
     - 1
     - 2
     - 2 each
     - current out of VBP and out of the PMOS replica
   * - MRN, RBN0 to RBN4
     - nfet_01v8, res_high_po
     - 5, 0.69
     - 1.5, 18
     - 2, 5 in series
     - NMOS cascode replica, gives VBCN
   * - MRP, RBP0 to RBP4
     - pfet_01v8_lvt, res_high_po
     - 48, 0.69
     - 2, 18
     - 2, 5 in series
     - PMOS cascode replica, gives VBCP
   * - MS1, MS2, MS3, MS4
     - nfet_01v8, pfet_01v8_lvt
     - 1, 0.84
     - 1, 20
     - 2, 1
     - start-up

1.3 Layout
----------

The layout is drawn by ``layoutkit/blocks/ota.py`` from the netlist of the
schematic. Every row is a library primitive: the input pair is an
interdigitated pair, the current sources are cascode mirrors with the
reference in the middle of the row, and the replica and start-up devices
stand in common-centroid rows of their own. The NMOS rows of the core and of
the bias cell each sit in an isolated p-well over deep n-well, with the
n-well ring tied to VDD, and the core and the bias cell each have their own
p-tap ring on VSS. Nets that land on more than one track are joined by
metal3 straps on the left. The centroid check (``make centroids`` on
2026-12-21) measures 0.0 nm between the matched gates of every row, and
0.0 nm between the resistor bodies of S, N and P in the bias row, which it
matches to the instances of ota_bias by the nets that the OTA labels.

.. image:: figures/ota.png
   :width: 100%

The cell measures 42760 um2 (``signoff run signoff/integrator.toml``). It is
clean in the kit's KLayout DRC deck and in Magic's full rules, and it matches
its schematic in LVS.

The ring check reads the OTA's eight rings on its GDS against the ``ota``
entry of the ring list, and ``ota_rings`` holds the number not found to 0.
The list names four blocks by their own nets and their kind of device,
because the NMOS and PMOS of each cell share nets: the core's NMOS (CMC,
XNR), the core's PMOS (INP, INN, TAIL, XPR), the bias cell's NMOS (NB, YN)
and its PMOS (XQR, XQ1, XQ2, XQ3, YP). The bias lines VBN, VBP, VBCP and VBCN
are boundary nets. So that the check can read these nets, the layout labels
every net that is no port on one of its metal2 tracks with its name in the
schematic, which LVS accepts unchanged. The rings found by ``signoff run
signoff/integrator.toml -j 3`` on 2026-12-21 are listed in the following
table. Each limit is the drawn distance rounded up to the next half
micrometre, plus 0.5 um, and stays under the distance of the next ring of
the same kind.

.. list-table::
   :header-rows: 1
   :widths: 20 34 14 16 16

   * - Ring
     - Kind, around
     - Net
     - Distance (um)
     - Limit (um)
   * - core_pwell
     - p-tap, core NMOS
     - VSS
     - 2.630
     - 3.5
   * - core_well
     - n-tap over deep n-well, core NMOS
     - VDD
     - 4.065
     - 5.0
   * - core_substrate
     - p-tap, core NMOS
     - VSS
     - 5.965
     - 6.5
   * - core_guard
     - p-tap, whole core
     - VSS
     - 7.100
     - 8.0
   * - bias_pwell
     - p-tap, bias NMOS
     - VSS
     - 3.630
     - 4.5
   * - bias_well
     - n-tap over deep n-well, bias NMOS
     - VDD
     - 5.065
     - 6.0
   * - bias_substrate
     - p-tap, bias NMOS
     - VSS
     - 6.965
     - 7.5
   * - bias_guard
     - p-tap, whole bias cell
     - VSS
     - 8.100
     - 9.0

1.4 Performance
---------------

The rows of the OTA are listed in the following table with their worst value
over the four corners. Every figure was measured by ``signoff run
signoff/integrator.toml -j 5`` (signoff 1.6c) on the extracted netlist, on
2026-12-21, with the PMOS cascodes at 96 um and VCMO at 0.855 V. The gain
and phase margin are taken with 1.4 pF on each output, with the output
common mode held at VCMO by an ideal servo on CMC and the inputs held at
VCMI by a level-shifted feedback path that opens above 1 Hz.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 22

   * - Row
     - Limit
     - Worst
     - Margin
     - Where
   * - DC gain (``ota_dc_gain``)
     - at least 70 dB
     - 73.76 dB
     - 3.76 dB
     - ff_cold
   * - Phase margin (``ota_phase_margin``)
     - at least 65 deg
     - 69.24 deg
     - 4.24 deg
     - ff_cold
   * - Unity-gain frequency (``ota_unity_gain``)
     - at least 15 MHz
     - 20.81 MHz
     - 5.81 MHz
     - ss_hot
   * - Phase of the gain at 0.1 Hz (``ota_gain_sense``)
     - within 45 deg
     - -0.002 deg
     - 45.0 deg
     - all
   * - Rings not found (``ota_rings``)
     - 0
     - 0
     - 0
     - all
   * - Input common mode less VCMI
     - within 20 mV
     - 0.0 mV
     - 20 mV
     - all
   * - DC gain at ss, low R and C, 125 C
     - at least 73 dB
     - 75.83 dB
     - 2.83 dB
     - ss_lowrc_125
   * - Gain with 0.19 V swing at 1.62 V (``ota_swing_1v62``)
     - at least 70 dB
     - 71.33 dB
     - 1.33 dB
     - ss_lowrc_125
   * - Bias start-up after VDD reaches 1.62 V
     - at most 10 us
     - 0.58 us
     - 9.42 us
     - ss_lowrc_125

The figures at each corner are listed in the following table. The columns
that no row holds were printed by the same benches in the same run. The
current is the OTA's supply current with its bias cell. The swing column
gives the DC gain with the outputs pushed 0.25 V apart from VCMO on each
side, with the inputs still at VCMI. The headroom is the least
drain-source voltage above saturation among the input device, the sink,
both cascodes, both PMOS sources and the tail source and its cascode, at
the output common mode, printed by the operating-point bench on the
schematic (``make crossings``, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 12 12 10 10

   * - Corner
     - Gain (dB)
     - Gain at 0.25 V swing (dB)
     - Phase margin (deg)
     - Unity gain (MHz)
     - Current (uA)
     - Start-up (us)
     - Headroom (mV)
   * - tt
     - 75.44
     - 74.77
     - 69.73
     - 21.6
     - 91.8
     - 0.44
     - 105
   * - ss_hot
     - 76.34
     - 74.33
     - 69.28
     - 20.8
     - 104.1
     - 0.56
     - 152
   * - ff_cold
     - 73.76
     - 73.38
     - 69.24
     - 23.3
     - 86.7
     - 0.30
     - 79
   * - ss_lowrc_125
     - 75.83
     - 68.09
     - 69.66
     - 29.4
     - 175.5
     - 0.58
     - 190

The bias current at ss_lowrc_125 is 1.9 times that at tt, and at ff with
high resistors and capacitors and -40 C (section 1.6) it is 0.61 times, so
the table and the crossings span the range the stacks are sized for.

1.5 Gain and unity-gain frequency by hand
-----------------------------------------

The gain at tt is checked by hand from the operating point of the
schematic's output stack, as printed by ``signoff sim signoff/crossings.toml
ota_op --schematic --corner tt`` on 2026-12-21, with the outputs at
VCMO = 0.855 V. The values for one side of the OTA are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Device
     - gm (uS)
     - gmb (uS)
     - gds (uS)
   * - MIP, input pair
     - 216.9
     - 53.2
     - 1.400
   * - MNP, sink
     - 456.4
     - 110.3
     - 4.130
   * - MNPC, NMOS cascode
     - 200.6
     - 42.0
     - 1.210
   * - MPPC, PMOS cascode
     - 166.9
     - 38.8
     - 1.358
   * - MPP, PMOS source
     - 123.2
     - 31.6
     - 1.383

The sink and the input device load the folding node in parallel with
1/(4.130 + 1.400) uS = 181 kOhm. The NMOS cascode raises this by
(gm + gmb) ro = 242.6 uS x 826 kOhm = 200, which gives 37.3 MOhm looking
down from the output with the cascode's own output resistance. Looking up,
the PMOS cascode gives 205.7 uS x 736 kOhm x 723 kOhm = 109.5 MOhm, plus
its own and its source's output resistance, 111.0 MOhm. The output
resistance is 37.3 MOhm in parallel with 111.0 MOhm, 27.9 MOhm, and the
gain is gm of the input device times it, 216.9 uS x 27.9 MOhm = 6050, or
75.6 dB. The bench gives 75.44 dB at tt on the schematic, 0.2 dB below the
estimate.

The settling budget of the plan (Section 5.2) leaves 230 ns of the phase,
of which slewing takes about 15 ns, and 0.05 % needs 7.6 time constants, so
the time constant must stay within 215 ns / 7.6 = 28 ns. At the feedback
factor of 0.48 with 1.73 pF of load this needs gm of 1.73 pF / (0.48 x
28 ns) = 129 uS, which drives 1.4 pF to unity gain at 129 uS / (2 pi x
1.4 pF) = 14.6 MHz. The row ``ota_unity_gain`` holds 15 MHz on the gain
bench, which has 1.4 pF on each output. From the input device's gm of
216.9 uS the same formula gives 24.7 MHz at tt. The bench gives 23.16 MHz
on the schematic (``signoff sim signoff/integrator.toml ota_ac --schematic
--corner tt``, 2026-12-21), which puts 0.09 pF of the devices' own
capacitance on each output, and 21.58 MHz on the extracted netlist, where
the wiring brings it to 0.20 pF.

The gain bench also prints the phase of OUTP less OUTN against INP less INN
at 0.1 Hz, and ``ota_gain_sense`` holds it within 45 degrees, so an OTA
whose input gates are crossed in both the schematic and the layout fails a
row of its own. With the gates crossed the bench's feedback turns positive
and the outputs latch, so the gain never reaches 0 dB (-108.8 dB at 0.1 Hz,
which misses ``ota_dc_gain`` as well). The bench then prints no unity-gain
frequency or phase margin, and those rows are not measured.
``tests/test_benches.py`` runs the gain bench at tt on the schematic with
the gates as drawn and crossed (-0.0015 and -179.9984 deg), and with the
tail source and its cascode at half their units (14.25 MHz against
23.16 MHz, 0.62 times, near the 0.71 that a gm going with the square root of
the current gives).

1.6 Crossings
-------------

The crossings of the operating range were run outside CI by ``make
crossings``, which runs ``ota_ac`` and ``ota_startup`` on the extracted
netlist and the operating-point bench on the schematic with ``signoff sim
signoff/crossings.toml``, on 2026-12-21 with the PMOS cascodes at 96 um and
VCMO at 0.855 V. The figures are listed in the following table, with the
columns of section 1.4.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 12 12 14

   * - Crossing
     - Gain (dB)
     - Gain at 0.25 V swing (dB)
     - Phase margin (deg)
     - Current (uA)
     - Start-up (us)
     - Headroom (mV)
   * - ss, -40 C, 1.62 V
     - 74.77
     - 74.24
     - 68.91
     - 74.5
     - 0.95
     - 78
   * - ff, 125 C, 1.62 V
     - 73.91
     - 71.24
     - 69.68
     - 102.7
     - 0.56
     - 123
   * - ss, 125 C, low R and C
     - 75.83
     - 68.09
     - 69.66
     - 175.5
     - 0.58
     - 190
   * - ff, -40 C, high R and C
     - 72.81
     - 72.53
     - 68.81
     - 56.3
     - 0.32
     - 73

The gain-boost trigger of 73 dB is judged at ss, low R and C and 125 C,
where the gain is 75.83 dB, so the gain boost is not needed. At ff, -40 C
with high R and C the gain is 72.81 dB, above the 70 dB of ``ota_dc_gain``
but below 73 dB, because the bias current falls to 0.61 times nominal
there. Every device of the stacks keeps at least 73 mV above its saturation
voltage at the output common mode.

The swing is the weak point at high temperature and low supply. The
first integrator's largest output, 0.136 V on each side from the model
study (section 3), plus the 50 mV that the common mode may move, puts each
output 0.19 V from VCMO. At 1.62 V in the crossing of ss, low R and C and
125 C the first design, with 32 um PMOS cascodes and VCMO at 0.9 V, gave
65.3 dB there (SR-03). Two changes together bring it to 71.33 dB
(``ota_swing_1v62``): the PMOS cascodes and their replicas are three times
wider, which lowers the cascodes' saturation voltage while the replica
keeps the sources' headroom, and VCMO is taken from tap T9 of the reference
string (0.855 V), which moves 45 mV of the window from the PMOS stack to
the NMOS stack. The records are signoff/attempts/ota_swing_replica.txt (a
wider replica alone, not kept) and signoff/attempts/ota_swing_cascodes.txt
(kept). The cell grows from 31466 um2 to 42760 um2.

1.7 Planted faults
------------------

The planted fault ``tests/faults/cascode_short.patch`` cuts the NMOS cascode
of the core to the kit's minimum length of 0.15 um. Its signal-path
transistors MNPC and MNNC stand in one matched row with their reference MNCR
and the dummies MNDC, which the mirror primitive refuses to draw at unequal
sizes, so the patch cuts all four and the faulted copy is still drawn. A
copy with the patch applied passed ``signoff run signoff/integrator.toml
--only drc,lvs`` on 2026-12-20. The faults stage of ``signoff run
signoff/integrator.toml -j 5`` on 2026-12-21, with the cascodes of the
present design, caught it on ``ota_dc_gain`` with 58.85 dB to 59.60 dB over
the four corners on the extracted netlist.

The planted fault ``tests/faults/ota_deep_nwell_removed.patch`` draws the
NMOS rows of the core and of the bias cell without their deep n-well. The
n-well rings, the p-tap rings and every device stay as they were, so the
NMOS sit in the substrate. A copy with the patch applied passed ``signoff
run signoff/integrator.toml --only drc,lvs -j 2`` on 2026-12-21. The
faults stage of ``signoff run signoff/integrator.toml -j 3`` on 2026-12-21
caught it on ``ota_rings``, with 2 rings not found at every corner (core_well
and bias_well, each with no deep n-well under the n-well ring's hole), and
``tests/test_ring_check.py`` draws the OTA with the patch and finds the
same two.

2 DAC array
===========

The DAC array holds every capacitor of the first integrator in one
common-centroid array of cap_mim_m3_1 units of 8 um by 8 um. Each half has
four sampling and DAC units, whose top plates share the net XP or XN and
whose bottom plates have a net of their own, and N_i integration units
between the summing node (SP or SN) and the output side (FP or FN). N_i is 8,
which gives the first coefficient k1 = 0.5 that the model study chose
(section 3.1), and it is the multiplier of CIP and CIN in
``xschem/dac_array.sch``. A ring of 32 dummy units on VSS surrounds the
array.

DAC unit j is the pair of CPj on the P half and CNj on the N half, and its
differential weight is C(BPj,XP) + C(BNj,XN) - C(BPj,XN) - C(BNj,XP). The
two units of each pair sit point-symmetric about the centre of the array,
and so do the integration units of the two halves, so a linear gradient
cancels in every weight. The DAC units of each half share their centroid with
that half's integration units, so a gradient leaves k1 alone as well. Every
column holds the top plates of one net only, so no line of a summing node
runs over a DAC unit. The centroid check measures the pairs and the
integration units on the GDS (section 2.3).

2.1 Ports
---------

The DAC array has the ports listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - XP, XN
     - inout
     - top plates of the four sampling and DAC units of each half
   * - BP0 to BP3, BN0 to BN3
     - inout
     - bottom plate of DAC unit j on the P and the N half
   * - SP, SN
     - inout
     - plates of the integration units on the OTA's summing nodes
   * - FP, FN
     - inout
     - other plates of the integration units, to the OTA's outputs
   * - VSS
     - supply
     - dummies, grounded lines, shield plane, fence and p-tap ring

2.2 Units
---------

The units of the schematic are listed in the following table. The layout
reads their size and count from the netlist of the schematic, and it
refuses a dummy count that does not fill the ring.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 10 10 8 30

   * - Instances
     - Top
     - Bottom
     - W (um)
     - L (um)
     - M
     - Role
   * - CP0 to CP3
     - XP
     - BP0 to BP3
     - 8
     - 8
     - 1
     - sampling and DAC units, P half
   * - CN0 to CN3
     - XN
     - BN0 to BN3
     - 8
     - 8
     - 1
     - sampling and DAC units, N half
   * - CIP, CIN
     - SP, SN
     - FP, FN
     - 8
     - 8
     - 8
     - integration units (N_i)
   * - CD
     - VSS
     - VSS
     - 8
     - 8
     - 32
     - dummy ring

2.3 Layout
----------

The layout is drawn by ``layoutkit/blocks/dac_array.py`` with the MIM array
primitive. The units stand in 2 rows of 12 columns in the pattern below,
where A, B, C and E are DAC units 0 to 3 and F the integration units, in
capitals on the P half and in lower case on the N half. The top row is
given first.

.. list-table::
   :widths: 8 8 8 8 8 8 8 8 8 8 8 8

   * - F
     - A
     - F
     - F
     - C
     - F
     - f
     - e
     - f
     - f
     - b
     - f
   * - F
     - B
     - F
     - F
     - E
     - F
     - f
     - c
     - f
     - f
     - a
     - f

A grounded metal3 line and a grounded metal4 line run in every gap between
units, between the outer units and the dummies, and between the dummies and
the frame that ends them. Metal3 keeps Magic's 1.34 um from every MIM plate
that is not its own. The generator brings each bottom plate up to a metal4
strip on the right of the unit, and a grounded metal5 line covers every
strip with the metal4 line beside it, so no top-plate line sees another
unit's bottom plate. The bottom plates leave through a via2 stub onto a
metal2 track in the channel under the metal3 line on their right, and the
tracks run down to metal3 buses below the array. The top plates are cut up
to metal5 lines over their own column, which run up to metal4 buses above
it. A metal1 plane on VSS lies under the whole array, and a fence of
stacked vias from metal1 to metal4 stands on a p-tap ring around it, with
metal2 opened only where the tracks leave.

.. image:: figures/dac_array.png
   :width: 100%

The cell measures 11970 um2. It is clean in the kit's KLayout DRC deck and in
Magic's full rules, and it matches its schematic in LVS, in ``signoff run
signoff/integrator.toml`` (signoff 1.6c) on 2026-12-20. The extraction
keeps capacitance only, because Magic's resistance extraction can fail on a
cell with no MOS device.

The centroid check (section 6 of the primitives' datasheet) finds every unit
on the GDS by the nets of its plates and gives it to its instance. It takes
each DAC pair and the integration units as one group each (A, B, C, E and
F), so it confirms that the five groups share one centre, not that each half
does on its own. ``make centroids`` on 2026-12-21 measured 0.0 nm.

The planted fault ``tests/faults/dac_units_in_dummy_ring.patch`` moves CP0
and CN1 from the top row one pitch up into the dummy ring, each with its
own track and cuts, and draws the two dummies in their places. The array
keeps its units and its extent but groups A and B rise by half a pitch. A
copy of the project with the patch applied was built by ``make layouts``
and passed ``signoff run signoff/integrator.toml --only drc,lvs -j 2`` on
2026-12-21, with the DAC array clean in both DRC decks and matching its
schematic in LVS. On that copy the fault's own command printed the
following line and exited 1.

.. code-block:: text

   build/gds/dac_array.gds: passives FAIL matched groups are 5840.0 nm apart, more than 2.5 nm

The 5840 nm is half of the 11.68 um row pitch. The fault is registered in
``signoff/integrator.toml``, and the faults stage of the CI run at 9e42100
(2026-12-21) caught it with the same message.

2.4 Weights
-----------

The weight reader (``model/weights.py``) reads the flat extracted netlist
that signoff writes and returns each unit's differential weight. Each term
counts the MIM device at the capacitance that the kit's combined model gives
its drawn size, 2 fF/um2 x (8 + 0.15) um x (8 + 0.15) um = 132.845 fF at tt,
and adds every parasitic capacitor between the two nets. The ``dac_weights``
bench reads the same netlist, prints the reader's figures and measures each
weight again by an AC simulation, driving BPj and BNj by plus and minus half
a volt and taking the charge into XP less the charge into XN. The figures in
the following table were printed by ``signoff run signoff/integrator.toml``
on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Reader
     - AC charge
     - Row
   * - Weight of each of the units 0 to 3, tt
     - 278.620 fF
     - 278.620 fF
     - within 1 %, 0 % measured
   * - Spread, largest less smallest over the mean
     - 0
     -
     - at most 6.7 % (section 3.3)
   * - Largest bottom-plate to summing-node coupling
     - 2.08 aF
     - 2.08 aF
     - at most 5 aF

Each weight is two units of 132.845 fF plus the plate-to-plate capacitance
that the extraction finds beside each unit, 6.480 fF for a unit in the upper
row and 6.450 fF for one in the lower row. Every pair holds one unit of each
row, so the four weights are equal. The spread is below the resolution of
the extracted values, 0.01 aF or 4e-8 of a weight. The rooms that the design
review gives the DAC schemes are about 3e-6 for fixed order and 1e-4 for
DWA (DR-06), so the layout's own spread fits both. The model study chose
decimator-weighted selection (section 3.2), whose room is 6.7 % of a pair
weight, and the row ``dac_weight_spread`` holds the spread to it. The kit's mismatch, not the layout, sets the weights'
spread on silicon (Section 2.5), and the row ``mismatch_conversion_error``
of SR-01 judges it on mismatch samples of the extracted array (section 3.4).

The weights at the other corners move with the kit's capacitance per area,
to 316.121 fF at ss_hot and 243.914 fF at ff_cold and ss_lowrc_125, which
scales every unit alike. The reader counts the typical capacitance, so its
comparison with the AC run is a row at tt only.

A DAC bottom plate coupled to a summing node adds a charge that follows the
change of its reference from one cycle to the next, which no unit selection
cancels. The summing-node plates are the top plates of the integration
units, which face only grounded lines, and the largest coupling from any DAC
bottom plate to SP or SN is 2.08 aF, against the 5 aF that the row
``dac_sum_coupling`` allows. It is found beside the units of the upper row
only. The AC run reads the same 2.08 aF, which the row
``dac_coupling_check`` holds to within 0.5 aF of the reader.

2.5 Mismatch
------------

The ``dac_mc`` bench measures the capacitance of every DAC unit to its top
net, C(BPj,XP) and C(BNj,XN), by AC simulation on the extracted array over
the 50 mismatch samples of the locked row. The kit's model gives a unit the
relative sigma 0.0047/sqrt(wc x lc) with wc = lc = 8.15 um, 577 ppm of the
MIM alone. The 6.48 fF of parasitic beside the unit carries no mismatch, so
the hand calculation for the measured capacitance is 577 ppm x 132.845 fF /
139.325 fF = 550 ppm.

The locked row takes one value a sample, so ``unit_ff`` is the capacitance
of unit (seed - 1) mod 8, and over the 50 samples it pools every unit. Own
rows hold each unit alone to the same limit, and the row
``dac_mismatch_model`` holds the pooled figure to between 0.7 and 1.4 times
the hand calculation, which catches a mismatch that is missing or doubled.
The figures in the following table were printed by ``signoff run
signoff/integrator.toml`` on 2026-12-20, at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - sigma/mean
     - Limit
     - Row
   * - ``unit_ff``, every unit pooled
     - 457 ppm
     - at most 3000 ppm
     - ``dac_unit_sigma`` (locked)
   * - ``unit_ff`` against the hand calculation of 550 ppm
     - 457 ppm
     - 385 to 770 ppm
     - ``dac_mismatch_model``
   * - Unit 0 to 3, P half
     - 553, 513, 616, 509 ppm
     - at most 3000 ppm
     - ``dac_unit0_sigma`` to ``dac_unit3_sigma``
   * - Unit 0 to 3, N half
     - 572, 452, 535, 588 ppm
     - at most 3000 ppm
     - ``dac_unit4_sigma`` to ``dac_unit7_sigma``

With 50 samples the estimate of a sigma is good to about 10 % at one
standard deviation, and every unit lies within 18 % of the hand calculation.
The limit of 0.3 % is met with a factor of 4.9 to spare. The weight of a pair of units then varies by
about 550 ppm / sqrt(2) = 390 ppm from chip to chip, far more than the
layout's own spread, which is why the model study judges the unit selection
scheme under Monte Carlo weights.

3 Modulator model and study
===========================

The converter is the third-order CIFF incremental modulator of Design
Techniques for Low Power ADCs, Section 4.1, with a 5-level quantizer and
M = 100 cycles a conversion. Its model (``model/modulator.py``, with the unit
selection logic in ``model/selection.py`` and the DAC weights in
``model/dac.py``) converts every input of a grid at once and prints
error_ratio, the worst DC conversion error over the bound 6 Vref/(M(M-1)(M-2)),
judged on 20001 inputs over the range and on a second grid offset by half a
step. The bound is 1/161700 of Vref, 5.57 uV at the differential Vref of
0.9 V. The model also prints the input where the worst error occurs, the
largest first-integrator input and output, the largest quantizer input, the
largest state of the selection logic, and the SNDR of a sampled sine converted
one sample at a time.

The model takes the DAC weights of both halves. The input is sampled on the
same units that form the DAC, so the input charge is the sum of all unit
weights, and the DAC charge of a code is the sum of the selected units'
weights less the rest. Each unit's bottom-plate to summing-node coupling adds
its charge from one cycle to the next as a code difference, starting from the
previous conversion's last code. The first integrator leaks through the OTA's
finite gain (70 dB) with a feedback factor of 0.5.

The readings that the references leave open are stated in the model's code.
Every integrator delays by one cycle and the quantizer reads the input and
the feed-forward sum in the same cycle, which is the timing under which the
triple sum of Design Techniques for Low Power ADCs, Section 2.2, holds. The
input enters the first integrator through k1, on the DAC's own units, and the
quantizer with a gain of 1. Other feed-in gains can be given (``--feedin``),
one for each integrator and one for the quantizer as in the delta-sigma
toolbox's b vector, and the decimator then divides by the input's own weight
in the triple sum, C(M,3) by default, so that its DC gain stays 1. The
quantizer levels lie at multiples of 0.5 Vref, and the residue step reads the
third integrator alone for one extra cycle with a gain of 1/1.2 and adds its
level with the weight of the bound.

The OTA's offset is outside the model. Without chopping, 1 mV of OTA offset
adds about 1.1 mV of input offset, about 200 times the bound, so the offset
over mismatch is reported beside the conversion error when the integrator is
built, and chopping or a converter-level offset calibration removes it.

3.1 Loop, range and decimator
-----------------------------

The figures of this section and the next were printed by ``make study``
(``python3 -m model.study --jobs 6``) on 2026-12-20, which took 1526 s on six
cores, except those of the thesis's loop. The loop is the best one of the
planning study, with the integrator gains k = (0.5, 1, 0.5) and the
feed-forward gains f = (3, 1.5, 0.75). Its figures with equal units are
listed in the following table for both input ranges and both decimators,
beside those of the loop of Design Techniques for Low Power ADCs, Section 4.1,
with the OTA ideal or at its 70 dB as each row states.

.. list-table::
   :header-rows: 1
   :widths: 10 26 10 11 15 14 14

   * - Loop
     - Decimator, OTA gain
     - Range (Vref)
     - error_ratio
     - Largest u - d (Vref)
     - First integrator (Vref)
     - Quantizer input (Vref)
   * - Planning
     - CoI alone, ideal
     - 0.8
     - 1.396
     - 0.691
     - 0.302
     - 1.242
   * - Planning
     - CoI alone, ideal
     - 0.7
     - 1.419
     - 0.704
     - 0.302
     - 1.187
   * - Planning
     - CoI and residue step, ideal
     - 0.8
     - 0.300
     - 0.691
     - 0.302
     - 1.242
   * - Planning
     - CoI and residue step, 70 dB
     - 0.8
     - 0.308
     - 0.691
     - 0.302
     - 1.242
   * - Planning
     - CoI and residue step, 70 dB
     - 0.7
     - 0.310
     - 0.704
     - 0.302
     - 1.182
   * - Thesis
     - CoI alone, ideal
     - 0.8
     - 2.736
     - 0.613
     - 0.551
     - 1.086
   * - Thesis
     - CoI alone, ideal
     - 0.7
     - 2.790
     - 0.620
     - 0.557
     - 1.037
   * - Thesis
     - CoI and residue step, ideal
     - 0.8
     - 1.536
     - 0.613
     - 0.551
     - 1.086
   * - Thesis
     - CoI and residue step, 70 dB
     - 0.8
     - 1.536
     - 0.613
     - 0.551
     - 1.086
   * - Thesis
     - CoI and residue step, 70 dB
     - 0.7
     - 1.611
     - 0.620
     - 0.556
     - 1.032

These reproduce the planning study. The CoI decimator alone leaves 1.40 to
1.42 times the bound, the residue step brings the ideal error to 0.300, and
the OTA's finite gain adds 0.01. On a grid of 200001 inputs the quantizer
input reaches 1.2506 Vref at plus and minus 0.8 Vref, past its overload point
of 1.25, and 1.201 Vref at 0.7 Vref, so the range is plus and minus 0.7 Vref.
The largest first-integrator input grows to 0.706 Vref on that grid, so the
settle bench takes a step of 0.72 Vref times k1, and the model's ``--max-step``
option, which a test holds, fails on any larger step (DR-11).

The thesis's loop takes its c = (0.9, 0.6, 0.2) as the integrator gains k and
its a = (1.15, 0.9, 0.8) as the feed-forward gains f. Its b = 0.9 is read as
the input's gain into the first integrator, which equals c1, so the input
reaches that integrator on the DAC's own units as in the planning loop. The
input's gain into the quantizer is 1, because the section gives an STF of 1,
which a CIFF loop has only with b = (c1, 0, 0, 1). Its integrators are read as
delaying, as in the model, because with that timing the printed a1 and a2
give the section's NTF to within their rounding. The loop is
linear in the input, the quantizer levels and the states, so the coefficients
hold at any common scale, and the thesis's 5-level quantizer with its 1 V
reference maps onto the model's levels at multiples of 0.5 Vref unchanged.
The thesis's converter resets every 230 cycles (Section 4.9), and the model
keeps M = 100.

The rows of the thesis's loop were printed on 2026-12-21 by
``python3 -m model.modulator --gains 0.9,0.6,0.2 --feedforward 1.15,0.9,0.8
--feedin 0.9,0,0,1 --no-sine``, with ``--decimator coi`` for CoI alone,
``--gain-db inf`` for the ideal OTA and ``--span`` set to the range. With the
CoI decimator alone it leaves 2.736 and 2.790 times the bound, and 2.736 and
2.811 with the OTA's 70 dB, above the planning study's 2.5 to 2.6. The printed
a3 = 0.8 places the NTF's poles at 0.648 and 0.658 +/- 0.359j instead of the
section's 0.570 and 0.695 +/- 0.363j. With a3 = 0.9 they fall within 0.005 of
the section's, and the loop leaves 2.556 and 2.602 ideal
(``--feedforward 1.15,0.9,0.9``), which is the planning study's figure. The
residue step takes only 1.2 of the bound off the thesis's loop, because its
residue reading reaches 2.28 to 2.34 against the quantizer's overload point
of 1.25. The gain of 1/1.2 was set for the planning loop, whose reading stays
at 1.18 or less.

The decimator is the cascade of three integrators with the residue step.

The first integrator's output is 0.302 Vref at most with k1 = 0.5, which is
0.136 V on each output at a differential Vref of 0.9 V. With k1 = 0.8, the
gain of four units over five integration units, it is 0.483 Vref or 0.217 V on
each output, close to the 0.25 V at which the OTA's gain falls to 66.6 dB at
ff, 125 C and 1.62 V (section 1.6). The first coefficient is therefore
k1 = 0.5, eight integration units on each half with the products of the loop
held, which leaves the same error_ratio. The DAC array draws them (section
2.2).

The second-order loop, k = (0.5, 1) and f = (3, 1), was run against its own
bound 2 Vref/(M(M-1)) as a study. It gives 0.458 at plus and minus 0.8 Vref
and 0.483 at 0.7 Vref with CoI alone, and 0.302 and 0.303 with the residue
step and 70 dB.

3.2 Unit selection
------------------

Each selection scheme was run with 1000 fixed-seed draws of every capacitor
of both halves, at the unit sigma that ``dac_mc`` measured pooled on the array
of five integration units (5.1e-4) and at the specification's limit of 3e-3, over plus and minus 0.7 Vref with
the residue step and 70 dB. Calibration is the equation-solving calibration
of Design Techniques for Low Power ADCs, Section 3.2, modelled with 64
calibration conversions for each pointer and the sampled kT/C noise of
180 uV rms differential in each. The results are listed in the following
table, with the yield at an error_ratio of 1.0.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Scheme
     - Sigma
     - Median
     - p99
     - Worst
     - Yield
     - Run (s)
   * - Fixed order
     - 5.1e-4
     - 30.4
     - 75.6
     - 103.1
     - 0 %
     - 62
   * - DWA
     - 5.1e-4
     - 0.765
     - 1.692
     - 2.143
     - 75.7 %
     - 95
   * - Vector mismatch shaping, second order
     - 5.1e-4
     - 0.343
     - 0.436
     - 0.479
     - 100 %
     - 151
   * - Decimator-weighted selection
     - 5.1e-4
     - 0.312
     - 0.312
     - 0.312
     - 100 %
     - 162
   * - Calibration
     - 5.1e-4
     - 0.858
     - 0.926
     - 0.961
     - 100 %
     - 60
   * - Fixed order
     - 3e-3
     - 178.4
     - 444.3
     - 606.8
     - 0 %
     - 55
   * - DWA
     - 3e-3
     - 3.110
     - 8.709
     - 11.266
     - 3.6 %
     - 101
   * - Vector mismatch shaping, second order
     - 3e-3
     - 0.664
     - 1.170
     - 1.722
     - 96.7 %
     - 181
   * - Decimator-weighted selection
     - 3e-3
     - 0.322
     - 0.359
     - 0.377
     - 100 %
     - 184
   * - Calibration
     - 3e-3
     - 0.859
     - 0.976
     - 1.015
     - 99.6 %
     - 78

The array of eight integration units reads 457 ppm pooled and 452 to 616 ppm
per unit (section 2.5), between the two sigmas of the table, and the
mismatch row of section 3.4 runs the kit's own mismatch on it directly.
Decimator-weighted selection is chosen, on merit alone: it is the only scheme
that holds every draw at the limit, with its worst draw at 0.377. Its counters
need 15 bits with their sign. Calibration is limited by its own noisy
conversions and keeps 0.86 at both sigmas. The two-phase DAC of A High
Resolution Multi-Bit Incremental Converter Insensitive to DAC Mismatch Error
was run as a study: its single-bit first phase runs away in this third-order
loop above about 0.3 to 0.5 Vref, so it was left out of the table.

With the extracted weights of the DAC array (section 2.4) and its coupling
(2.08 aF at most), every scheme other than calibration gave 0.354 when the
first cycle's coupling charge follows the previous conversion's last code,
the worst of the five possible codes, on the array as it stood with five
integration units a half. With RST held through the first PH1, which clears
that charge, they gave 0.310 to 0.312. The present array of eight
integration units gives 0.3605 at tt in the same configuration (section 3.4). The chosen configuration
converts a sine of 0.7 Vref with an SNDR of 113.2 dB. The figure below shows
the error against the input with the extracted weights and the chosen scheme,
on 2001 inputs for the picture only.

.. image:: figures/model_error.svg
   :width: 100%

3.3 Resized unit
----------------

One capacitor of one half was drawn larger by 0.05 % to 40 % in 56 steps,
each unit in turn, with the other units equal, and the model was run on each
copy. The resize that each scheme tolerates is the largest below which every
step holds the bound, and the break is the smallest step that gives 2.0 or
more. Both are listed in the following table for the least and the most
sensitive unit. One capacitor moves its pair weight by half the resize.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Scheme
     - Tolerated (%)
     - Breaks twice from (%)
     - Units
   * - Fixed order
     - below 0.05
     - 0.05
     - every unit
   * - DWA
     - 0.12 to 0.24
     - 0.35 to 0.57
     - 0 and 3, then 1 and 2
   * - Vector mismatch shaping
     - 1.04 to 1.18
     - 3.12
     - every unit
   * - Decimator-weighted selection
     - 13.4 to 15.1
     - 35.4 to 40
     - 1 and 2, then 0 and 3
   * - Calibration
     - 15.1 to 40
     - not reached
     - every unit

Under the chosen scheme a unit capacitor may be 13.4 % off before the bound
is broken, a pair weight 6.7 %, against the measured unit sigma of 5.1e-4,
and the extracted spread of section 2.4 becomes the row
``dac_weight_spread``, at most that 6.7 %. The least sensitive units are 0
and 3, whose capacitor must be drawn 40 % larger, a side of about 9.5 um in
place of 8 um, to give twice the bound. The resized-unit fault of section 3.5
is drawn at that size.

3.4 Extracted array
-------------------

The ``dac_modulator`` bench (``benches/dac_modulator.py``) runs the chosen
configuration on the extracted DAC array for every corner and every mismatch
sample. It drives XP and then XN with 1 V in an AC simulation of the
extracted netlist, with the header of the run, and reads the charge into
every bottom plate, so each unit capacitance carries the kit's own mismatch
of that sample. Unit j is C(BPj,XP) - C(BPj,XN) on the P half and
C(BNj,XN) - C(BNj,XP) on the N half. The parasitic capacitors carry no
mismatch, so each bottom plate's coupling to SP and SN is taken from the
weight reader on the same netlist. The model then runs the loop, range,
decimator and selection of sections 3.1 and 3.2 (``CHOSEN`` and
``chosen()`` in ``model/study.py``), with the first cycle's coupling charge
from the worst previous code. The bench also prints the pair weight spread
of the AC capacitances.

Two rows hold the bench's error_ratio to at most 1.0. The row
``conversion_error_dac_array`` holds it at every corner, and
``mismatch_conversion_error`` holds it on each of 20 mismatch samples at tt,
where every sample must meet the bound. The locked row ``conversion_error``
stays in ``signoff/pending`` until the integrator is built. The figures at
each corner are listed in the following table. They were printed by
``signoff run signoff/integrator.toml -j 2`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - error_ratio
     - Worst input (Vref)
     - Pair weight spread
   * - tt
     - 0.3605
     - -0.4606
     - 0
   * - ss_hot
     - 0.354
     - 0.6906
     - 0
   * - ff_cold
     - 0.368
     - 0.5020
     - 0
   * - ss_lowrc_125
     - 0.368
     - 0.5020
     - 0

Without its coupling, the same array gives 0.310. The 2.08 aF of coupling
is the same at every corner, while the unit capacitance follows the kit's
capacitance per area, so the corners with the smaller units (ff_cold and
ss_lowrc_125) give the larger error. The study's 0.354 of section 3.2 was
printed on the array before it took eight integration units, and the model
on the reader's weights of the present netlist gives 0.3605 at tt, the same
as the bench.

The figures over the 20 mismatch samples of the same run are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Range
     - Worst sample
   * - error_ratio
     - 0.3605 to 0.363
     - 1 (also 3, 8, 13, 14 and 17)
   * - Pair weight spread
     - 1.2e-4 to 1.43e-3
     - 13

The kit's mismatch adds at most 0.0025 to the 0.3605 of the nominal array
at tt, and the largest pair spread of 1.43e-3 is about 2 % of the scheme's
room of 6.7 % (section 3.3). Each run takes 5.1 s to
6.0 s on one core, 135 s for the 24 runs of the two rows.

3.5 Resized-unit fault
----------------------

The planted fault ``tests/faults/dac_unit_resized.patch`` draws CP0, the
P-half capacitor of DAC unit 0, at 9.5 um by 9.5 um in place of 8 um by
8 um. The size is changed in the schematic, so LVS compares equal sizes. The
MIM array primitive refuses units of unequal size, so the patch takes that
refusal out and computes the pitch, the grounded lines and the bottom-plate
channels from the largest unit. Every unit keeps its place in the pattern,
and its via2 stub and via4 cuts are placed from its own generated shapes, as
in the clean array. The larger pitch leaves the metal4 tie of each dummy in
the left column 1.15 um long between the frame and the dummy's top plate,
which Magic's met4.5a rule flags, so the patch also widens the dummies' ties
from 2 um to 3.2 um. The faulted array measures 14576 um2 against 11970 um2.

A copy of the project with the patch applied was built by ``make netlists
layouts`` and passed ``signoff run signoff/integrator.toml --only
drc,lvs,pex -j 2`` on 2026-12-20: the array is clean in DRC and matches its
schematic in LVS. Its weights were read by ``python3 -m model.weights
build/signoff/integrator/netlists/dac_array.spice`` and again by the AC
charge run of ``signoff sim signoff/integrator.toml dac_weights --corner tt``
in the same copy, which agree to within 1e-13 %. They are compared with the
clean array (section 2.4) in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Clean
     - Faulted
     - Change
   * - MIM of CP0
     - 132.845 fF
     - 186.245 fF
     - 53.400 fF
   * - Plate-to-plate capacitance beside CP0
     - 6.480 fF
     - 8.812 fF
     - 2.332 fF
   * - Plate-to-plate capacitance beside CN0
     - 6.450 fF
     - 6.465 fF
     - 0.015 fF
   * - Weight of unit 0
     - 278.620 fF
     - 334.368 fF
     - 55.748 fF
   * - Weight of each of the units 1 to 3
     - 278.620 fF
     - 278.668 fF
     - 0.048 fF
   * - Spread, largest less smallest over the mean
     - 0
     - 0.190
     -

By hand, the drawn size adds 2 fF/um2 x (9.65 x 9.65 - 8.15 x 8.15) um2 =
53.400 fF to the weight of unit 0, which is 40.2 % of the capacitor and
19.2 % of the pair weight. The extraction finds 55.748 fF, or 20.0 %. The
difference of 2.348 fF is the wiring: 2.332 fF more plate-to-plate
capacitance beside the larger unit and 0.015 fF beside CN0, whose
surroundings moved with the pitch. The pitch also adds 0.048 fF to every
other weight.

The model on the faulted copy's extracted weights, ``python3 -m
model.modulator --weights build/signoff/integrator/netlists/dac_array.spice
--scheme weighted --span 0.7 --gain-db 70`` on 2026-12-20, gives an
error_ratio of 2.78 (2.7815, at -0.690 Vref), the same as the resize study
with ideal other units. The same command on the clean array gives 0.361. The
fault therefore breaks the bound by 2.78 times and must fail the row
``conversion_error_dac_array``, which is its entry in
``signoff/integrator.toml``. The full run ``make signoff`` on 2026-12-20
catches it there with 2.50 to 2.78 over the four corners.

The faulted copy also misses three DAC rows that see the larger unit. Its
spread of 0.190 misses ``dac_weight_spread`` (at most 0.067), and ``dac_mc``
pools the 195 fF unit with the 139 fF ones, so ``dac_unit_sigma`` and
``dac_mismatch_model`` read 0.133 (``signoff sim signoff/integrator.toml
dac_mc --corner tt`` in the copy). Each unit alone keeps within 628 ppm. The
largest coupling to a summing node is 4.99 aF against the 5 aF of
``dac_sum_coupling``, up from 2.08 aF on the same four upper-row units, so it
follows the wider pitch and not the larger unit.

4 Bootstrapped input switch
===========================

Each half has one bootstrap circuit, after the bootstrapped switch of Design
Techniques for Low Power ADCs, Section 4.3, which drives the gates of that
half's four NMOS input switches (``xschem/bootstrap.sch``). While PH1D is low,
the boost capacitor CB is charged to VDD by MPC and MNB, and the boosted gate
GATE is held at VSS through MNP and MND. When PH1D rises, the inverter MPI and
MNI turns MNB and MND off, and one inverter later, through MPJ and MNJ, MNX
pulls the gate of MPG (PASS) down to BOTTOM. MPG then places CB between GATE
and BOTTOM, and MNT connects BOTTOM to the input, so GATE is held near
IN + VDD. MNH holds PASS at BOTTOM while GATE is high, and MPX pulls PASS up
to TOP, turning MPG off, once GATE is low. MNP, whose gate is at VDD, keeps the
boosted gate voltage away from MND. The PMOS devices MPC, MPX and MPG sit in an
n-well of their own, tied to the top of CB (TOP), so their junctions stay
reverse-biased while TOP is above VDD.

The second inverter exists so that MND is off before MNX turns MPG on. In the
first schematic MNX took PH1D itself, and MND still held GATE at VSS while MPG
opened, which pulled TOP down and BOTTOM to -0.38 V. The sizes were then set
on the extracted cell at VDD = 1.98 V (Section 4.6). MNT is 2 um wide so that
BOTTOM follows the input before GATE has drawn much of CB's charge, MPG is
0.42/0.3 um so that GATE rises in about a nanosecond and the units follow it,
MNB is 6 um wide so that BOTTOM falls quickly when PH1D falls, and CB is
14 um by 14 um so that CB loses only a small part of its voltage to the gate
node's load. The schematic is shown below.

.. image:: figures/bootstrap.svg
   :width: 100%

4.1 Ports
---------

The bootstrap has the ports listed in the following table. GATE is an
internal net and is probed as ``v(x1.gate)``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - one side of the differential input, 0.9 V plus and minus 0.315 V
       (plus and minus 0.7 Vref differential, the range set by the model
       study, Section 3.1)
   * - B0 to B3
     - inout
     - bottom plates of the four sampling units of the half
   * - PH1D
     - input
     - delayed sampling phase, the switches are on while it is high
   * - VDD, VSS
     - supply
     - 1.8 V and ground

4.2 Devices
-----------

The devices of the schematic are listed in the following table. Every
transistor is a 1.8 V device with one finger.

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 40

   * - Device
     - Kind
     - W/L (um)
     - Role
   * - MS0 to MS3
     - nfet_01v8
     - 1/0.15
     - input switch of unit j, IN to Bj
   * - MNT
     - nfet_01v8
     - 2/0.15
     - IN to BOTTOM while GATE is high
   * - MNB
     - nfet_01v8
     - 6/0.15
     - BOTTOM to VSS while PH1D is low
   * - MPC
     - pfet_01v8
     - 2/0.3
     - VDD to TOP while GATE is low
   * - MPG
     - pfet_01v8
     - 0.42/0.3
     - TOP to GATE while PH1D is high
   * - MPX
     - pfet_01v8
     - 0.42/0.15
     - turns MPG off while GATE is low
   * - MNX, MNH
     - nfet_01v8
     - 0.42/0.15
     - turn MPG on, by PH1DD and then by GATE
   * - MNP
     - nfet_01v8
     - 0.84/0.15
     - discharge of GATE, gate at VDD
   * - MND
     - nfet_01v8
     - 0.84/0.15
     - discharge of GATE while PH1D is low
   * - MPI, MNI
     - pfet_01v8, nfet_01v8
     - 0.84/0.15, 0.42/0.15
     - inverter, PH1D to PH1DB
   * - MPJ, MNJ
     - pfet_01v8, nfet_01v8
     - 1.68/0.15, 0.84/0.15
     - inverter, PH1DB to PH1DD
   * - CB
     - cap_mim_m3_1
     - 14/14
     - boost capacitor, top plate on TOP

4.3 Layout
----------

The layout is drawn by ``layoutkit/blocks/bootstrap.py`` from the library's
device rows and MIM primitive, with every size read from the netlist. Four
rows stand one above the other. From the bottom, they hold the input switches
with MNT, the TOP n-well row with MPX, MPG and MPC, the NMOS row of the clock
and discharge devices, and the VDD n-well row with MPI and MPJ. The outputs
B0 to B3 and the input IN leave the switch row downwards on metal3 at the
bottom edge, and PH1D and VDD enter at the top. In each of the three lower
rows, the GATE track runs on metal2 between two grounded metal2 lines, with a
grounded metal1 strip under it. The three tracks meet at one link on the
right, a metal3 line between grounded metal3 lines over a grounded metal2
plane. CB stands to the right of the link. The ties from single devices to
the GATE tracks, up to about 4 um long on metal1, are not shielded. A p-tap
ring on VSS closes around the whole cell.

.. image:: figures/bootstrap.png
   :width: 100%

The cell measures 36.035 um by 39.660 um, 1429.1 um2, with an empty corner of
about 10 um by 20 um above CB. It is clean in the kit's KLayout DRC deck and
in Magic's full rules, and it matches its schematic in LVS (18 devices and 8
ports). Its extraction keeps wire resistance (``parasitics = "rc"``), 313
resistors and 109.6 fF of wiring. The ring check (``rings_bootstrap``, with the entry
in ``layoutkit/checks/rings.toml``) finds the p-tap ring closed, on VSS and
around the devices of the ports, with its inner edge 20.465 um from them on
the side of CB, and the row ``bootstrap_rings`` holds the count of missing
rings to 0. These results are from ``signoff run signoff/integrator.toml`` on
2026-12-21.

The extracted capacitance from GATE to each other net, read by the
``bootstrap_coupling`` bench from the extracted netlist (the ``Cw`` elements
between any piece of GATE and any piece of the other net, summed) in
``signoff run signoff/integrator.toml`` on 2026-12-21, is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - To GATE (aF)
     - Remark
   * - B0, B1, B2, B3
     - 29.7, 29.6, 29.3, 28.6
     - inside the switches, from drain to gate
   * - IN
     - 187.7
     - port
   * - PH1D
     - 66.1
     - port
   * - VDD
     - 199.0
     - port
   * - VSS
     - 21815.2
     - shield lines and planes
   * - TOP, GUARD, PASS, BOTTOM
     - 968.4, 699.0, 255.8, 225.0
     - internal, at the unshielded ties
   * - PH1DD, PH1DB
     - 218.9, 106.0
     - internal
   * - all nets
     - 24858.3
     - total

No port of the bootstrap meets a top-plate net. B0 to B3 meet the units'
bottom plates, which the switches hold at the input while GATE is steady, and
the GATE edge that ends PH1D comes after the top-plate switch has opened, when
the charge on the top-plate net no longer depends on the bottom-plate
voltage. The coupling that DR-14 bounds, from GATE to XP and XN, can therefore
be read only on the integrator's layout, which is not drawn
(``plan:design:boosted_gate_shield`` in ``signoff/pending``). The shield costs
boost, because its 21.8 fF to VSS loads GATE (Section 4.4).

4.4 Boosted gate by hand
------------------------

CB is 2 fF/um2 x 14.15 um x 14.15 um = 400.4 fF, and the extraction adds
18.2 fF of wiring from TOP to BOTTOM beside it, 418.6 fF in all. The gate node
carries 24.9 fF of extracted wiring, the channel and overlap capacitance of
the four input switches (4 x 1.6 fF) and of MNT (3.2 fF), of MNH and MPX
(2 x 0.7 fF) and of MPC (5.7 fF), and about 0.9 fF of drain junction of MPG
and MNP, 42.4 fF in all. TOP carries 7.3 fF of wiring to nets other than
BOTTOM and GATE. The load is thus Cp = 42.4 + 7.3 = 49.7 fF.

The first-order value is IN + VDD x CB/(CB + Cp), with a boost of
418.6/468.3 = 0.894. The charge-sharing value counts the load against VSS,
where it sits: before PH1D rises, CB holds VDD, GATE is at VSS and TOP's load
is at VDD, so GATE = (CB x (VDD + IN) + 7.3 fF x VDD)/(CB + Cp). The schematic
netlist has no wiring and no junction areas, so its load is the 16.6 fF of
the devices alone. The hand values and the simulated ones, the highest GATE
of the ``bootstrap_voltage`` testbench at VDD = 1.98 V, tt, in ``signoff run
signoff/integrator.toml`` (extracted) and ``signoff sim signoff/integrator.toml
bootstrap_voltage --schematic --corner tt`` (schematic) on 2026-12-21, are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input, netlist
     - First order (V)
     - Charge sharing (V)
     - Simulated (V)
     - Simulated boost
   * - 1.215 V, schematic
     - 3.116
     - 3.068
     - 3.088
     - 0.946 VDD
   * - 1.215 V, extracted
     - 2.985
     - 2.887
     - 2.849
     - 0.825 VDD
   * - 0.585 V, extracted
     - 2.355
     - 2.324
     - 2.268
     - 0.850 VDD

The charge-sharing value holds the simulation within 1.3 % at the high end
and 2.5 % at the low end. The first-order value is 3.5 % to 5 % high on the
extracted cell, because the shield's capacitance to VSS divides IN as well as
VDD. At the high end the switches see 1.63 V from gate to source, and at
VDD = 1.62 V, ss and 125 C the extracted cell still boosts GATE to 2.28 V at
the high end (a scratch run of the voltage testbench on 2026-12-21 with CB at
10 um, where the boost is smaller).

4.5 Sampled charge
------------------

The ``bootstrap_sample`` testbench (``xschem/tb/bootstrap_sample.sch``) drives
eight copies of the cell, each with four loads of 133 fF to ground: both ends
of the input range (1.215 V and 0.585 V), with every unit starting from VREFP
(1.35 V) or VREFN (0.45 V) by an initial condition, each once with a 250 ns
PH1 and once with a 5 us PH1. PH1D rises 5 ns after PH1 with 1 ns edges, and
each unit is read when PH1 falls, while PH1D is still high, because the
charge is fixed when the top-plate switch opens.

A ``meas`` result keeps only 7 significant digits, which is 1 uV at 1.215 V.
Each unit is therefore read from its node's vector, interpolated linearly
between the two time points around its sampling instant, and the figures are
printed with 12 digits. A source whose edges ngspice takes as breakpoints
holds the step to 0.25 ns from the rise of PH1D until 15 ns after it reaches
VDD, and a second one places a time point on each sampling instant. Elsewhere
the largest step is 10 ns. The run stops when the long PH1D falls, and the
short PH1D falls after its own readings, so neither fall is held to the fine
step. The bench runs at reltol = 1e-6, abstol = 1e-15 A and vntol = 1e-9 V
with the KLU solver, and then runs again with every step halved and reltol
and vntol ten times tighter. abstol is left at 1e-15 A, because 1e-16 A held
the second run for more than ten minutes. A node that cannot be read, because
its vector is missing or the run ends before its instant, is not counted, and
the bench then prints an error and no figure.

Its figure ``sample_err_uv`` is the largest difference between the two
readings of a unit, over the four units, both range ends and both previous
references, times 2. The factor is the differential input: the other half
can err by the same amount with the opposite sign. ``sample_offset_uv`` is
the largest difference, taken the same way, between a 5 us reading and the
input, because a switch that never closes leaves both readings at the
previous reference. ``sample_resolution_uv`` is the largest change of any
reading, 250 ns or 5 us, from the first run to the second, times 2. The row
``bootstrap_sampled_charge`` holds the first to a quarter of the bound,
6 x 0.9 V/(100 x 99 x 98)/4 = 1.392 uV, ``bootstrap_sample_offset`` holds
the second to the same 1.392 uV, and ``bootstrap_sample_resolution`` holds
the third to a tenth of that, 0.139 uV. The cases of
``tests/test_sample_bench.py`` run the bench's own control code on an ideal
cell. They read 0.8 uV from a unit 0.4 uV off at 1.215 V, which ``meas``
would round away, take the worst unit in either order, fail each row
0.001 uV past its limit, and print no figure for a missing node or for a run
that ends before the long instant.

The figures on the extracted cell were taken by ``signoff sim
signoff/integrator.toml bootstrap_sample --corner CORNER -j 2`` at each
corner on 2026-12-21. They are listed in the following table with the time
of each corner's ngspice run, both runs on one core of a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - sample_err_uv
     - sample_offset_uv
     - sample_resolution_uv
     - Run time (s)
   * - tt
     - 0.006511
     - 0.004127
     - 3.7e-6
     - 23
   * - ss_hot
     - 0.008827
     - 0.06597
     - 1.6e-5
     - 26
   * - ff_cold
     - 0.004948
     - 0.003150
     - 7.3e-6
     - 26
   * - ss_lowrc_125
     - 0.009585
     - 0.07219
     - 2.6e-5
     - 28

Every 250 ns reading lies within a few nanovolts of its 5 us reading, because
each switch's time constant is below 0.2 ns, and the 5 us readings stand some
tens of nanovolts from the input at most, furthest at the 125 C corners. The
rows therefore catch a switch that stays off or boosts too little, not a slow
one of this size. The two runs agree far better than the resolution row asks.
Scratch runs at tt on 2026-12-21 whose first run took a 4 ns grid and a 200 ns
largest step, or reltol = 1e-3, still gave at most 0.0003 uV of
``sample_resolution_uv``, because each unit settles onto a DC input. The bench
took about 165 s a corner while it read each unit with ``meas`` at a fixed
1 ns step and then 0.5 ns, and it read 0 for every figure at every corner,
because both runs rounded to the same 7 digits.

With CB at 10 um that form of the bench read 0.2 uV of ``sample_err_uv`` at
ss_lowrc_125, one rounding step of its ``meas`` at the low end (0.1 uV,
doubled). With the sizes of the second schematic (MPG 0.42/0.5, MNB 1 um,
CB 8 um) the extracted gate never rose above 0.33 V, and ``sample_err_uv``
read 140.4 uV, from the units' slow drift over 5 us, which is why the offset
row was added.

The fault ``bootstrap_small_boost``
(``tests/faults/bootstrap_small_boost.patch``) draws CB at 3 um by 3 um in the
schematic. Its copy stays clean in DRC and LVS, and GATE stays at 0.09 V.
``signoff run signoff/integrator.toml --only faults -j 2`` on 2026-12-21, with
the bench as described above, caught it on ``bootstrap_sample_offset`` with
1.54e6 uV at every corner, the units left at their references. The same runs
read 689 uV to 957 uV of ``sample_err_uv`` and 0.30 uV to 0.47 uV of
``sample_resolution_uv``, because the floating units drift over the 5 us and
the two runs differ on that drift. On this copy the resolution row fails as
well.

4.6 Device voltages
-------------------

The ``bootstrap_voltage`` command bench (``benches/bootstrap_voltage.py``)
runs the ``bootstrap_voltage`` testbench (``xschem/tb/bootstrap_voltage.sch``)
on the netlist under test, four copies of the cell at VDD = 1.98 V for two
PH1D cycles, at both range ends and from both references, and reads every node
from the ngspice ascii file with the device voltage check
(``layoutkit/checks/voltages.py``). For each device it takes the largest
Vgs, Vgd and Vds, the gate-to-bulk voltage while the channel is off (both Vgs
and Vgd below 0.3 V, above -0.3 V for PMOS), and the largest reverse and
forward voltage of each source and drain junction. The testbench also runs
two inverters alone on the same clock, whose largest Vds it prints as
``inverter_vds_v``.

The input switches MS0 to MS3 and MNT do not switch between the rails, so the
bench takes their Vgs, Vgd and Vds apart from the rest (``switch_vgs_v``,
``switch_vgd_v``, ``switch_vds_v``). The extraction renumbers the devices, so
the check selects them by their nets, every device whose gate is on GATE and
whose source or drain is on IN, counting the pieces of an extracted net
(``gate__a_190_1054t6``) under the net's own name. The same selection on the
schematic netlist gives the count that the extraction must reach, 5, and the
bench fails when it finds fewer. The figures of the input switches on the
extracted cell, from ``signoff run signoff/integrator.toml`` on 2026-12-21,
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Vgs (V)
     - Vgd (V)
     - Vds (V)
   * - tt
     - 1.6830
     - 1.8203
     - 1.2251
   * - ss_hot
     - 1.7041
     - 1.9310
     - 1.2232
   * - ff_cold
     - 1.6362
     - 1.7402
     - 1.2245
   * - ss_lowrc_125
     - 1.6414
     - 1.8798
     - 1.2232

The rows ``bootstrap_switch_vgs``, ``bootstrap_switch_vgd`` and
``bootstrap_switch_vds`` hold them to 1.98 V and are met at every corner.
Vgs is the boosted gate over the input, about 1.64 V as Section 4.4 gives,
and Vds is MNT's, BOTTOM at VSS against the input at the high end. Vgd is
the largest, and it is MNT's as PH1D falls: MNB pulls BOTTOM towards VSS
while GATE is still being discharged through MNP and MND (at ss_hot GATE
stood at 2.483 V and BOTTOM at 0.552 V at that instant, in a scratch run of
the bench on the extracted cell). This is the race that also opens MPG's
junction below, and it leaves 49 mV to the limit at ss_hot. The fault ``bootstrap_switch_overstress``
(``tests/faults/bootstrap_switch_overstress.patch``) draws the input switches
at 0.42 um and MPG at 4/0.15 um, so that GATE rises before the narrow
switches have pulled their units from VREFN, and it must fail
``bootstrap_switch_vgd``. The CI run of a fresh clone at d6f4b78 on
2026-12-21 caught it there at every corner, with 2.119 V, 2.188 V, 2.053 V
and 2.134 V at tt, ss_hot, ff_cold and ss_lowrc_125.

The figures of the whole cell, from the same run, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Vgs (V)
     - Vgd (V)
     - Vds (V)
     - Gate to bulk, off (V)
     - Reverse (V)
     - Forward (V)
     - Lone inverters, Vds (V)
   * - tt
     - 2.0129
     - 2.0094
     - 2.0304
     - 1.5093
     - 2.848
     - 0.323
     - 2.0188
   * - ss_hot
     - 2.0115
     - 2.0113
     - 2.0268
     - 1.4685
     - 2.871
     - 0.302
     - 2.0240
   * - ff_cold
     - 2.0215
     - 2.0068
     - 2.0285
     - 1.4297
     - 2.797
     - 0.368
     - 2.0256
   * - ss_lowrc_125
     - 2.0115
     - 2.0113
     - 2.0268
     - 1.4538
     - 2.799
     - 0.359
     - 2.0279

The rows ``bootstrap_vgb_off`` (at most 1.98 V) and
``bootstrap_junction_reverse`` (at most 5.5 V, the kit's diode rating) are
met at every corner. The rows ``bootstrap_vgs``, ``bootstrap_vgd`` and
``bootstrap_vds`` (at most 1.98 V) and ``bootstrap_junction_forward`` (at
most 0 V, since every junction stays reverse-biased) are missed at every
corner. Each carries its analysis and the records of its attempts as
``out_of_reach`` (``signoff/attempts/``) and stands in ``signoff/pending``.
The largest reverse voltage is that of the boosted gate over VSS at the drain
of MNP, and it equals the highest GATE that ngspice's own ``meas`` prints to
within 0.4 mV (2.848197 V against 2.848549 V at tt, read at different pieces
of the extracted net).

At tt every device other than the input switches and MNT passes 1.98 V, by
0.6 mV to 50 mV, for a fraction of a nanosecond at a clock edge. The largest
are MNJ (2.030 V from drain to source, with PH1DD 51 mV above VDD just after
PH1D falls), MPC (2.013 V from gate to source) and MPG (2.013 V), then MND,
MNB, MNI and MPJ (2.008 V to 2.010 V). These are the nodes that switch
between the rails and swing past them at the edges of their neighbours, and
the two inverters alone on the same clock swing 19 to 28 mV past the rails
as well. Two inverters driven by a clock with 10 ns edges still read 1.981 V
and 1.987 V (a scratch run of an ngspice deck with the kit's tt models on
2026-12-21). A limit of 1.98 V at VDD = 1.98 V leaves no room for any such
excursion, so no CMOS stage that switches between the rails can meet these
three rows, and the bootstrap stays within 12 mV of what the lone inverters
read.

Three junctions open at the edges of PH1D. When PH1D falls, MNB pulls BOTTOM
to VSS and TOP falls with it. CB has given part of its charge to the gate
node, so TOP stands below VDD until MPC has recharged it, and MPC's source
opens into the TOP n-well (0.298 V to 0.368 V over the corners). In the same
fraction of a nanosecond GATE is still being discharged through MNP and MND,
so it stands above TOP at MPG's drain (0.205 V to 0.316 V). PH1DD passes VDD
at MPJ's drain by 0.047 V to 0.049 V, as the lone inverters do. The first
falls with the size of CB, and an n-well of MPC of its own moves it rather
than removes it, as the following record of the attempts shows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Schematic and run
     - Worst Vgs, Vgd, Vds (V)
     - Forward (V)
     - What set the worst
   * - First schematic: one inverter, MNX on PH1D, MNT 0.42 um, MPG
       1/0.15 um, CB 8 um; schematic netlist, tt (scratch run, 2026-12-21)
     - 2.069
     - 0.52
     - MS0 to MS3 gate to drain as GATE rose before the units followed,
       BOTTOM at -0.38 V when MPG opened against MND
   * - Second inverter for MNX, MNT 2 um, MPG 0.42/0.5 um; schematic, tt
       (scratch run, 2026-12-21)
     - 2.056
     - 0.45
     - TOP over GATE when PH1D fell; on the extracted layout the gate did not
       boost at all
   * - Enables from two NOR gates and a NAND gate, so that MNX opens only
       after MND and MNB close only after GATE has risen (34 devices);
       schematic with 25 fF on GATE, tt (scratch runs, 2026-12-21)
     - 2.13 to 2.38
     - 0.31 to 0.70
     - the gates' own inner nodes and outputs past the rails; not kept
   * - Present sizes with CB 10 um; extracted, every corner (``signoff run``,
       2026-12-21)
     - 2.068
     - 0.68
     - MNJ, and the forward voltage at ff_cold
   * - Present sizes with CB 12 um and 14 um; extracted netlist with the
       capacitor resized, ff_cold (scratch runs, 2026-12-21)
     - 2.060, 2.060
     - 0.44, 0.34
     - MNJ; then MPJ and MNJ were doubled
   * - Present schematic with CB 16, 18 and 20 um; its extracted netlist with
       the capacitor resized, ff_cold (scratch runs, 2026-12-21)
     - 2.028, 2.029, 2.037
     - 0.27, 0.22, 0.18
     - MPC's junction falls slowly with CB, while Vgd rises and the cell
       grows; CB stays at 14 um
   * - MPC in an n-well of its own (CWELL), tied to the higher of VDD and TOP
       by two cross-coupled pfets of 0.84/0.15 um, in a fifth device row
       (1655.2 um2); drawn in commit 5e364c7, clean in DRC and LVS,
       extracted, every corner (``signoff run``, 2026-12-21)
     - 2.0317
     - 0.331 to 0.363
     - MPC's drain, TOP over CWELL as TOP rises, since CWELL follows only once
       TOP is a threshold above VDD; MPG's drain at ss_hot and ss_lowrc_125;
       not kept, MPC stays in the TOP n-well
   * - Present schematic, CB 14 um; extracted, every corner (``signoff run``,
       2026-12-21)
     - 2.030
     - 0.368
     - the table above

With its own well, MPC's source stays shut when TOP dips, because CWELL is
then tied to VDD, but its drain opens when PH1D rises: TOP climbs from VDD to
about IN + VDD in a nanosecond, and the pfet from TOP to CWELL conducts only
once TOP is a threshold above VDD. Wider pfets move the figure little
(scratch runs at tt on the present cell's extracted netlist, with the two
pfets and 6 fF from CWELL to VSS added to it, read 0.476 V with 0.42 um and
0.421 V with 0.84 um). The drawn cell kept
every other row of the bootstrap and read 0.331 V, 0.345 V, 0.348 V and
0.363 V at tt, ss_hot, ff_cold and ss_lowrc_125, against 0.323 V, 0.302 V,
0.368 V and 0.359 V for the present cell, a gain of 5 mV on the worst corner
for two devices and 16 % more area. It was taken out again. Any well of MPC
leaves MPG's junction and the clock stages' excursions, so the forward row is
out of reach for this bootstrap at VDD = 1.98 V.

5 Switched-capacitor CMFB
=========================

The CMFB holds the OTA's output common mode at VCMO. Each output has a
capacitor Cc to CMC that is never switched, and a capacitor Cs that is
charged to VCMO less VBN while PH1 is high and placed across Cc while PH2
is high. VBN is the gate voltage of the OTA's sink reference, so CMC settles
where the output common mode equals VCMO. The CMFB draws no static current
and senses the common mode linearly over the whole output swing (DR-04). An
error held on CMC decays only through Cs, by Cc/(Cc + Cs) in each cycle, so
Cs is half of Cc (IR-02). Cc is two 4 um MIM units and Cs one, about 111 fF
in all on the schematic at tt, so that the CMFB's load on each output stays
near the 0.15 pF of the settling budget (plan, Section 5.2).

5.1 Ports
---------

The CMFB has the ports listed in the following table. The switches are
transmission gates, so each clock comes with its inverse.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - OUTP, OUTN
     - input
     - the OTA's outputs, sensed and loaded by Cc and Cs
   * - CMC
     - output
     - common-mode control of the OTA, the bottom plates of Cc
   * - VCMO
     - input
     - output common mode, 0.855 V from tap T9 of the reference string
   * - VBN
     - input
     - the OTA's sink reference gate, the level that CMC settles near
   * - PH1, PH1B
     - input
     - PH1 and its inverse: Cs charged to VCMO less VBN when PH1 is high
   * - PH2, PH2B
     - input
     - PH2 and its inverse: Cs across Cc when PH2 is high
   * - VDD, VSS
     - supply
     - 1.8 V and ground, the switches' bulks

5.2 Circuit
-----------

The cell is drawn in ``xschem/cmfb.sch``, with its capacitors in
``xschem/cmfb_caps.sch``, and shown below.

.. image:: figures/cmfb.svg
   :width: 100%

The devices are listed in the following table, with the sizes of the
schematic, from which the layout reads them. Each switch unit has two
fingers. The pfets are wider than the nfets, so that the channel charge of
the pfet cancels that of the nfet when a switch opens at the voltage it
carries: 1.5 times at about 0.86 V (VCMO and the outputs) and 5 times at
about 0.65 V (VBN and CMC). A probe deck with equal devices (0.84/0.15 um),
the schematic CMFB and the extracted OTA left the output common mode about
47 mV low at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 8 34

   * - Instances
     - Model
     - W / L (um)
     - M
     - Role
   * - CCP, CCN
     - cap_mim_m3_1
     - 4 x 4
     - 2 each
     - Cc, OUTP and OUTN to CMC, never switched
   * - CSP, CSN
     - cap_mim_m3_1
     - 4 x 4
     - 1 each
     - Cs, CSPT to CSPB and CSNT to CSNB
   * - CD
     - cap_mim_m3_1
     - 4 x 4
     - 18
     - dummy ring on VSS
   * - MN1A, MN1B, MP1A, MP1B
     - nfet_01v8, pfet_01v8
     - 0.84, 1.26 / 0.15
     - 2 each
     - PH1: top plates of Cs to VCMO
   * - MN2A, MN2B, MP2A, MP2B
     - nfet_01v8, pfet_01v8
     - 0.84, 4.2 / 0.15
     - 2 each
     - PH1: bottom plates of Cs to VBN
   * - MN3A, MN3B, MP3A, MP3B
     - nfet_01v8, pfet_01v8
     - 0.84, 1.26 / 0.15
     - 2 each
     - PH2: top plates of Cs to OUTP and OUTN
   * - MN4A, MN4B, MP4A, MP4B
     - nfet_01v8, pfet_01v8
     - 0.84, 4.2 / 0.15
     - 2 each
     - PH2: bottom plates of Cs to CMC

5.3 Layout
----------

The layout is drawn by ``layoutkit/blocks/cmfb.py``. The capacitors are one
common-centroid row of the MIM primitive, AABbaa inside its ring of dummies,
grounded lines and fence. The P and N capacitors lie point-symmetric about
the array's centre, and each pair of Cc and of Cs shares the centre. Each
single Cc is not centred on its own (the two Cc lie four pitches apart),
which the kit's mismatch model, without a gradient, does not see. The
switches that reach the top plates sit above the array and those that reach
the bottom plates below it, each pair mirrored so that the P and N plates
meet the same neighbours. The clock tracks run between grounded lines and
leave on the outer sides, so every coupling from a clock to a signal net of
the cell is at most 0.24 fF and the same on both sides within 0.02 fF
(extracted). With the clocks beside the signal straps, as first drawn, the
couplings reached 2.4 fF, one side only, and the output common mode read
-18 mV at tt. One p-tap ring on VSS encloses the cell.

.. image:: figures/cmfb.png
   :width: 100%

The cell measures 4842 um2. It is clean in both DRC decks, matches its
schematic in LVS with pins and device sizes, and is extracted with
capacitance only, because its switches charge 38 fF units at 2 MHz and no
row reads their wire resistance (``signoff run signoff/integrator.toml
-j 5``, 2026-12-21). The ring check finds the p-tap ring 23.240 um from the
switches on its farthest side (``cmfb_rings``, limit 24 um), the array lying
between. The centroid check measures 0.0 nm between the matched gates of
each switch row and between the capacitor groups (``make centroids``).

5.4 Common-mode loop
--------------------

The testbench ``xschem/tb/cmfb_cm.sch`` (deck ``cmfb_cm``) runs the extracted
OTA with the extracted CMFB, clocked at 2 MHz: PH1 is high from 0 to 229 ns
and PH2 from 251 to 480 ns of each 500 ns cycle, with 1 ns edges and
20 ns between the phases. Each output carries 1 pF plus 0.6 pF, which stands
in for Ci in series with the summing node. The inputs are held at VCMI by a
feedback that sets the differential output, as in the gain bench. In the
operating point a current into CMC holds the output common mode at VCMO,
which puts CMC within 2.5 mV of VBN, and it dies away in the first
nanoseconds (IR-01). The differential output is 0 V for two cycles, then
+0.5 V and -0.5 V for two cycles each, read at the end of PH2. Then VCMO
steps by 100 mV just before a PH1, and the error of the output common mode
from the new VCMO is read at the end of each of the next ten PH2s. A
second, static copy of the CMFB with PH2 high gives the capacitance that
one output sees at 1 MHz.

The figures at each corner are listed in the following table, from
``signoff run signoff/integrator.toml -j 5`` on 2026-12-21. The rows are
``cmfb_output_cm`` (the largest of the three common-mode errors, within
50 mV), ``cmfb_stability`` (the decay, at most 0.1) and
``cmfb_stability_sign`` (at most one sign change), and all are met at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 10 10 10 18

   * - Corner
     - CM at 0 V (mV)
     - CM at +0.5 V (mV)
     - CM at -0.5 V (mV)
     - Decay
     - Sign changes
     - Load (fF)
     - CMC - VBN at start (mV)
   * - tt
     - 0.12
     - -1.65
     - -2.57
     - 0.046
     - 0
     - 156
     - -1.52
   * - ss_hot
     - 1.40
     - -0.82
     - -1.93
     - 0.045
     - 0
     - 174
     - -0.92
   * - ff_cold
     - -0.54
     - -2.24
     - -3.12
     - 0.048
     - 0
     - 140
     - -1.75
   * - ss_lowrc_125
     - 1.56
     - -2.48
     - -4.72
     - 0.081
     - 0
     - 141
     - -2.41

The decay in each cycle is Cc/(Cc + Cs) = 2/3 by hand, and ten cycles leave
(2/3)^10 = 0.017 of the step. At tt the errors after the step read -71.2,
-47.9, -32.6, -22.5, -15.8, -11.5, -8.6, -6.6, -5.4 and -4.6 mV, and their
differences fall by 0.61 to 0.70 a cycle, 0.66 on average, as the hand
figure says. The rest of ``cm_decay`` (0.046 at tt, 0.081 at ss_lowrc_125)
is the CMFB's own offset, which the charge of the switches sets, about
-3 mV at tt after the step to 0.955 V. The load is 111 fF on the schematic at
tt, and the extraction adds 45 fF of wiring and switch capacitance. At
156 fF at tt, and 174 fF at ss_hot where the MIM capacitance is highest, it
stands over the 0.15 pF of the settling budget by 6 fF and 24 fF, which the
settle bench will judge.

6 Run times
===========

The benches of ``signoff/integrator.toml`` run at every corner, the mismatch
rows on fixed seeds, with one ngspice thread a run. Their times in the CI run
of a fresh clone at 7867c51 on two cores (``taskset -c 0,1 bash .ci/run``,
2026-12-21), taken from the times of each run's files, are listed in the
following table. Both sign-off runs shared the two cores, so each run's wall
time is up to twice its time on a free core. ``ota_ac`` runs a fifth time at
ss_lowrc_125 with VDD = 1.62 V for ``ota_swing_1v62``.

.. list-table::
   :header-rows: 1
   :widths: 28 14 24 34

   * - Bench
     - Runs
     - Longest run (s)
     - All runs (s)
   * - ota_ac
     - 5
     - 38.7
     - 120
   * - ota_startup
     - 4
     - 45.8
     - 171
   * - rings_ota
     - 4
     - 7.6
     - 28
   * - cmfb_cm
     - 4
     - 74.2
     - 293
   * - rings_cmfb
     - 4
     - 2.0
     - 7
   * - dac_mc
     - 50
     - 10.4
     - 79
   * - dac_weights
     - 4
     - 1.4
     - 5
   * - dac_modulator
     - 24
     - 12.7
     - 217
   * - bootstrap_sample
     - 4
     - 27.6
     - 90
   * - bootstrap_voltage
     - 4
     - 70.0
     - 264
   * - rings_bootstrap
     - 4
     - 0.7
     - 3

The common-mode bench takes 293 s over its four corners, within the 5
core-minutes that the plan gives the CMFB's benches. The spec stage took
666 s (751 s in the CI run at 6041f17, before the CMFB) and the faults
stage 322 s for its six faults, beside the primitives' run, and the whole CI
run took 1592 s.
