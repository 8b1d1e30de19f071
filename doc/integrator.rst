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
signed off whole. Of its blocks, only the OTA with its bias cell is built so
far. The CMFB, the DAC array, the bootstrap and the integrator top are listed
in ``signoff/pending``.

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
     - 16, 32
     - 2, 2
     - 8
     - tail source and cascode, 40 uA
   * - MPP, MPN, MPPC, MPNC
     - pfet_01v8, pfet_01v8_lvt
     - 16, 32
     - 2, 2
     - 2
     - folded-branch sources and cascodes, 10 uA each
   * - MPR, MPCR
     - pfet_01v8, pfet_01v8_lvt
     - 16, 32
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
     - 8, 16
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
     - 16, 0.69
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
metal3 straps on the left. The centroid check measures 0.0 nm between the
matched groups of every row (``make centroids``).

.. image:: figures/ota.png
   :width: 100%

The cell measures 31466 um2 (``signoff run signoff/integrator.toml``). It is
clean in the kit's KLayout DRC deck and in Magic's full rules, and it matches
its schematic in LVS.

1.4 Performance
---------------

The rows of the OTA are listed in the following table with their worst value
over the four corners. Every figure was measured by ``signoff run
signoff/integrator.toml`` (signoff 1.6c) on the extracted netlist, on
2026-12-20. The gain and phase margin are taken with 1.4 pF on each output,
with the output common mode held at 0.9 V by an ideal servo on CMC and the
inputs held at VCMI by a level-shifted feedback path that opens above 1 Hz.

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
     - 74.16 dB
     - 4.16 dB
     - ff_cold
   * - Phase margin (``ota_phase_margin``)
     - at least 65 deg
     - 68.43 deg
     - 3.43 deg
     - ff_cold
   * - Input common mode less VCMI
     - within 20 mV
     - 0.0 mV
     - 20 mV
     - all
   * - DC gain at ss, low R and C, 125 C
     - at least 73 dB
     - 76.22 dB
     - 3.22 dB
     - ss_lowrc_125
   * - Bias start-up after VDD reaches 1.62 V
     - at most 10 us
     - 0.46 us
     - 9.54 us
     - ss_lowrc_125

The figures at each corner are listed in the following table. The columns
that no row holds were printed by the same benches in the same run. The
current is the OTA's supply current with its bias cell. The swing column
gives the DC gain with the outputs pushed 0.25 V apart from 0.9 V on each
side, the first integrator's planned output range, with the inputs still at
VCMI. The headroom is the least drain-source voltage above saturation among
the input device, the sink, both cascodes and both PMOS sources, at the
output common mode, printed by the operating-point bench on the schematic
(``make crossings``).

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
     - 75.81
     - 75.14
     - 69.21
     - 22.2
     - 91.8
     - 0.37
     - 104
   * - ss_hot
     - 76.70
     - 74.87
     - 68.70
     - 21.5
     - 104.1
     - 0.45
     - 150
   * - ff_cold
     - 74.16
     - 73.77
     - 68.43
     - 24.3
     - 86.7
     - 0.28
     - 78
   * - ss_lowrc_125
     - 76.22
     - 70.37
     - 69.08
     - 30.3
     - 175.4
     - 0.46
     - 160

The bias current at ss_lowrc_125 is 1.9 times that at tt, and at ff with
high resistors and capacitors and -40 C (section 1.6) it is 0.61 times, so
the table and the crossings span the range the stacks are sized for.

1.5 Gain by hand
----------------

The gain at tt is checked by hand from the operating point of the
schematic's output stack, as printed by ``signoff sim signoff/crossings.toml
ota_op --schematic --corner tt``. The values for one side of the OTA are
listed in the following table.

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
     - 4.121
   * - MNPC, NMOS cascode
     - 200.5
     - 42.0
     - 1.181
   * - MPPC, PMOS cascode
     - 137.1
     - 30.7
     - 0.978
   * - MPP, PMOS source
     - 123.1
     - 31.6
     - 1.424

The sink and the input device load the folding node in parallel with
1/(4.121 + 1.400) uS = 181 kOhm. The NMOS cascode raises this by
(gm + gmb) ro = 242.5 uS x 847 kOhm = 205, which gives 38.2 MOhm looking
down from the output. Looking up, the PMOS cascode gives 167.7 uS x
1022 kOhm x 702 kOhm = 120.4 MOhm, plus its own and its source's output
resistance, 122 MOhm. The output resistance is 38.2 MOhm in parallel with
122 MOhm, 29.1 MOhm, and the gain is gm of the input device times it,
216.9 uS x 29.1 MOhm = 6310, or 76.0 dB. The bench gives 75.81 dB at tt on
the schematic and on the extracted netlist, 0.2 dB below the estimate.

1.6 Crossings
-------------

The crossings of the operating range were run once outside CI by ``make
crossings``, which runs ``ota_ac`` and ``ota_startup`` on the extracted
netlist and the operating-point bench on the schematic with ``signoff sim
signoff/crossings.toml``, on 2026-12-20. The figures are listed in the
following table, with the columns of section 1.4.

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
     - 75.22
     - 74.32
     - 68.27
     - 74.5
     - 0.77
     - 77
   * - ff, 125 C, 1.62 V
     - 73.85
     - 66.60
     - 69.15
     - 102.7
     - 0.35
     - 121
   * - ss, 125 C, low R and C
     - 76.22
     - 70.37
     - 69.08
     - 175.4
     - 0.46
     - 160
   * - ff, -40 C, high R and C
     - 73.27
     - 72.98
     - 68.88
     - 56.3
     - 0.31
     - 72

Every crossing keeps the gain above 73 dB, so the gain-boost trigger is not
reached, and every device of the stacks keeps at least 72 mV above its
saturation voltage at the output common mode. The swing is the weak point at
high temperature. With the outputs 0.25 V apart from 0.9 V the gain falls to
70.4 dB at ss, low R and C and 125 C, and to 66.6 dB at ff, 125 C and
1.62 V, where the stack of the high output runs short of headroom. The swing
row at 1.62 V (SR-03) is still open in ``signoff/pending``, because its
window and the first coefficient come from the model study.

1.7 Cascode fault
-----------------

The planted fault ``tests/faults/cascode_short.patch`` cuts the NMOS cascode
of the core to the kit's minimum length of 0.15 um. Its signal-path
transistors MNPC and MNNC stand in one matched row with their reference MNCR
and the dummies MNDC, which the mirror primitive refuses to draw at unequal
sizes, so the patch cuts all four and the faulted copy is still drawn. A
copy with the patch applied passed ``signoff run signoff/integrator.toml
--only drc,lvs`` on 2026-12-20. The full run catches the fault on
``ota_dc_gain``, with 59.2 dB to 60.1 dB over the four corners on the
extracted netlist.
