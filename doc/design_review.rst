.. ----------------------------------------------------------------------------
.. design_review.rst  Design review findings, fixes and coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

The plan, *layoutkit: SKY130 analog layout primitives and the first
integrator*, went through a design review before any design work began. The
findings are given in *Design review of the first-integrator plan*, one
section for each ID, and every fix has been folded into the section of the
plan that it changes. No requirement was eased. This document keeps, for each
finding, the failing case, its severity, the fix and the test or run that
covers it. Of the integrator, the OTA with its bias cell, the DAC array,
the bootstrap and the CMFB are built so far, and the entries for the other
blocks are marked "Not built yet".

1 Findings of the design review
===============================

The eleven findings of the design review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 15 36 8 20 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - OTA runs open loop in PH1
     - The summing nodes were held at VCMI through PH1, so the OTA had no
       feedback for 250 ns. With 1.5 mV of input offset sigma and 300 uS
       into 1.75 pF, the output drifts 64 mV at 1 sigma in each PH1, up to
       27 % of Vref at 3 sigma.
     - high
     - Each half gets its own top-plate net, tied to VCMI in PH1 and to the
       OTA input in PH2, and Ci holds the output in PH1.
     - Not built yet. A project row for the output hold during PH1 on
       mismatch samples (integrator).
   * - DR-02
     - Gain bench biases the PMOS pair at 0.9 V
     - A plain DC feedback from the outputs sets the input common mode to
       VCMO = 0.9 V. The pair then carries 4.3 uA at tt and 0.3 uA at
       ff_cold instead of 39 uA, a bias the OTA never has.
     - high
     - An ideal servo on CMC holds the outputs, a level-shifted DC feedback
       holds the inputs at VCMI, and the bench prints the input common mode.
     - The ``ota_ac`` bench and the row ``ota_input_common_mode`` (within
       20 mV of VCMI, 0.0 mV at every corner). ``tests/test_benches.py``
       runs a copy of the bench with plain feedback from the outputs, which
       misses that row by 450 mV.
   * - DR-03
     - Device voltage rule fails by construction at the bootstrap
     - The main switch gate sits near Vin + VDD (up to 3.2 V at 1.98 V)
       with its bulk at VSS, so a rule of any two terminals within 1.98 V
       fails at every corner. The rule was also run only at 1.8 V.
     - high
     - The rule is stated per terminal pair, with gate to bulk held only
       while the channel is off, and is applied at VDD = 1.98 V.
     - The ``bootstrap_voltage`` bench runs the extracted bootstrap at
       VDD = 1.98 V at every corner and reads it with the device voltage
       check (``layoutkit/checks/voltages.py``, tested in
       ``tests/test_voltages.py``). Its rows hold gate to bulk while off
       (met, 1.509 V at worst) and junctions to 5.5 V (met, 2.871 V), and
       Vgs, Vgd and Vds to 1.98 V and every junction to 0 V forward, which
       are missed by 2.030 V and 0.368 V at worst and stand in
       ``signoff/pending`` (the integrator's datasheet, Section 4.6). The
       settle bench's row waits for the integrator.
   * - DR-04
     - Continuous-time CMFB fails at the swing ends
     - With 0.3 V of swing on each output, one NMOS sensing gate sits at
       0.6 V, below threshold at ss_hot and ff_cold. The sensing
       transconductance drops by 19 to 62 dB, which a phase margin taken at
       rest does not show.
     - medium
     - The CMFB is switched-capacitor, clocked by PH1 and PH2, and senses
       the common mode linearly over the whole swing.
     - ``cmfb_output_cm`` on the ``cmfb_cm`` bench, the extracted OTA and
       CMFB with the differential output at 0 V and at plus and minus
       0.5 V: -4.72 mV at worst (ss_lowrc_125) against 50 mV in the
       sign-off run of 2026-12-21 (the integrator's datasheet, Section
       5.4).
   * - DR-05
     - Unit weights miss cross-coupling to the other half and to neighbours
     - A bottom-plate strip couples 0.329 fF to the next unit's top plate, a
       spread of 2.4e-3 on a 139 fF weight. This reads 65 times the bound
       with fixed order and 2.1 times with DWA.
     - high
     - The weight is C(bP,XP) + C(bN,XN) - C(bP,XN) - C(bN,XP), and a
       grounded metal3 and metal4 line runs in every gap of the array.
     - ``tests/test_weights.py`` runs the weight reader on a case netlist,
       where an added C(BP1,XN) lowers that unit's weight by exactly its
       value. The ``dac_weights`` bench measures every weight again by AC
       charge on the extracted array, and the row ``dac_weight_check``
       holds the two within 1 % (0 % measured). With the grounded lines the
       extraction finds no capacitance between a bottom plate and the other
       half's top plate, and the spread is below 4e-8. The row
       ``dac_weight_spread`` holds it to the room of the chosen scheme.
   * - DR-06
     - Fixed unit order tolerates only about 3e-6 of weight spread
     - With the best loop found (0.94 of the bound with an ideal DAC), one
       end unit off by 1e-5 gives 1.14 to 1.40 of the bound. Fixed order
       holds only near 3e-6 (0.4 aF), while DWA holds to about 1e-4.
     - medium
     - The model study states each scheme's room, compares it with the
       extracted spread and chooses the scheme with margin.
     - The model study (``make study``) runs every scheme with 1000 draws
       at the measured sigma and at 3e-3 and chooses decimator-weighted
       selection, which holds every draw (worst 0.377 at 3e-3) and one
       capacitor 13.4 % off. Fixed order breaks the bound twice at 0.05 %.
       The row ``dac_weight_spread`` holds the extracted spread (below 4e-8)
       to 6.7 % of a pair weight.
   * - DR-07
     - Resized-unit fault is invisible under a self-correcting DAC scheme
     - Choosing on Monte Carlo merit picks calibration, which measures a
       unit drawn 1 % larger and subtracts it, or the two-phase DAC, where
       a 1 % resize at k = 90 gives only 0.3 of the bound.
     - high
     - Calibration stays a study, and the resize is sized by hand to break
       the bound by at least 2 times under the chosen scheme.
     - Calibration stays a study and is not chosen. The model study finds
       that unit 0 or 3 drawn 40 % larger breaks the bound twice under the
       chosen scheme. The fault ``dac_unit_resized`` draws the P-half
       capacitor of unit 0 at 9.5 um in place of 8 um, and its faulted copy,
       clean in DRC and LVS, gives an error_ratio of 2.78 on its extracted
       weights. ``signoff run signoff/integrator.toml`` catches it on
       ``conversion_error_dac_array`` with 2.50 to 2.78 over the corners.
   * - DR-08
     - Layout check accepts an outer ring for a deleted inner one
     - The OTA, CMFB and bias share one deep n-well whose ring encloses all
       three. With the OTA's own ring deleted, that ring still closes around
       the OTA, and the check prints 0 missing.
     - medium
     - Each ring of a fixed list must be closed, on its net, and enclose its
       own block and no other, with its inner edge within a set distance.
     - The ring check (``layoutkit/checks/rings.py``) matches each ring of
       a fixed list to exactly one block and holds every ring cell of the
       library to 0 missing. ``tests/test_ring_check.py`` deletes each side
       in turn and an inner ring inside an intact outer one, and the fault
       ``ring_side_deleted`` is caught. The integrator's own list and its
       cases are not built yet (pending).
   * - DR-09
     - ss, low-resistor, 125 C crossing nearly doubles the bias current
     - The constant-gm cell gives 1.92 times nominal current, the stack
       saturation voltages rise to 0.53 V and 0.50 V, and the swing shrinks
       to 0.63 V to 1.20 V. Fixed cascode gates would lose up to 10 dB.
     - medium
     - Replica devices bias the cascode gates, every stack is sized for 0.7
       to 1.9 times nominal current, and the 73 dB gain-boost trigger is
       judged there.
     - The crossing is a fourth sign-off corner, ``ss_lowrc_125``, so every
       row holds there, and the row ``ota_gain_crossing`` holds the OTA's
       gain to 73 dB (76.2 dB measured, with 1.9 times the tt current).
       The swing at 1.62 V in the same crossing is SR-03, still open.
   * - DR-10
     - VCMO at VDD/2 makes PSRR a copy of gain
     - A string from VDD to VSS puts each output at VDD/2, a gain of 0.5
       from VDD by construction. ``psrr_dc`` is then gain plus 6 dB and
       ``psrr_1mhz`` about 39 dB whatever the OTA does.
     - medium
     - VCMO comes from a string between VREFP and VREFN, and PSRR is
       input-referred on the clocked integrator.
     - Not built yet. The ``psrr`` bench on the clocked integrator with its
       row on 10 mismatch samples (integrator).
   * - DR-11
     - Settling step was one DAC level, the loop's largest step is larger
     - The step was one DAC level (0.5 Vref), but the model's largest
       ``|u - d|`` over plus and minus 0.8 Vref was 0.61 Vref with the
       thesis's coefficients and 0.92 Vref with better ones.
     - medium
     - The bench uses the model's largest step times the first coefficient.
     - The model's largest step is 0.704 Vref at plus and minus 0.7 Vref
       (0.706 on 200001 inputs), and ``tests/test_modulator.py`` fails the
       model's ``--max-step`` check just past a given step. The settle bench
       takes 0.72 Vref times k1. The settling row is not built yet
       (integrator).

2 Cases from a second review
============================

A second reader went through the plan and the specification, with nothing
simulated, and raised four cases, each of which holds for the plan as written.
All four concern parts not built yet, so no simulation could show them yet.
They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 15 36 8 20 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-01
     - No row holds the conversion error under real unit mismatch
     - The extracted netlist gives each MIM unit its nominal value, so
       ``conversion_error`` sees only parasitics, and an extracted spread of
       5e-5 fits the DWA room of 1e-4. The kit's unit sigma of about 6e-4 is
       six times that room, so most chips break the bound while every row
       passes (``dac_unit_sigma`` allows 3e-3).
     - high
     - A binding project row holds the chosen scheme's worst ``error_ratio``
       over fixed-seed Monte Carlo draws of extracted weights plus the
       measured unit sigma to at most 1.0.
     - The model study shows decimator-weighted selection at 0.377 on its
       worst of 1000 draws at 3e-3. The ``dac_modulator`` bench runs the
       chosen configuration on the AC unit capacitances of the extracted
       array, and the row ``mismatch_conversion_error`` holds every one of
       20 mismatch samples to 1.0 (0.363 at worst), beside
       ``conversion_error_dac_array`` at every corner (0.368 at worst).
       The locked ``conversion_error`` waits for the integrator (pending).
   * - SR-02
     - No row checks that the input is sampled
     - With a boosted gate that reaches only VDD = 1.8 V and INP at 1.26 V
       (u = 0.8 Vref), the input switch has Vgs = 0.54 V and stays off, and
       each unit keeps its previous reference voltage. The settling row
       compares with the circuit's own final value, ``conversion_error``
       never simulates the switch and the device voltage check has only
       upper limits, so a bootstrap that does not boost passes.
     - high
     - A row at every corner compares the charge sampled in a 250 ns PH1
       with that of a long PH1, at both input range ends and from both
       previous references.
     - The row ``bootstrap_sampled_charge`` on the extracted bootstrap at
       every corner, with ``bootstrap_sample_resolution`` for the bench's
       own resolution, and ``bootstrap_sample_offset`` for the long sample
       against the input: each below 0.1 uV at every corner (datasheet
       Section 4.5). A gate that never boosts leaves both samples at the
       previous reference, so the offset row is the one that sees it: the
       fault ``bootstrap_small_boost`` (CB drawn 3 um) is caught there with
       1.54e6 uV at every corner. The integrator's row is not built yet.
   * - SR-03
     - Planned output swing does not fit at 1.62 V
     - At the ss, low-resistor, 125 C crossing the plan (Section 5.3) gives
       0.63 V to 1.20 V at 1.8 V, and the top, which hangs from VDD, falls to
       about 1.02 V at 1.62 V. This 0.39 V window is short of the 0.50 V
       that 0.9 V plus and minus 0.25 V needs, and at 1.8 V a 50 mV
       common-mode error puts the low peak at 0.60 V, below 0.63 V.
     - high
     - The swing is budgeted at 1.62 V at that crossing less the allowed
       common-mode error, and the first coefficient and stack overdrives
       are fitted to it before layout.
     - ``ota_swing_1v62``, the gain with each output 0.19 V from VCMO (the
       model's 0.136 V plus 50 mV of common mode) at 1.62 V in that
       crossing: 71.33 dB against 70 dB, after the PMOS cascodes were made
       three times wider and VCMO was moved to tap T9 (0.855 V), in the
       sign-off run of 2026-12-21. The first design gave 65.3 dB (the
       integrator's datasheet, Section 1.6, and the records in
       signoff/attempts/).
   * - SR-04
     - Device voltage check never applies the highest input voltage
     - The settle bench sets its input from the largest ``|u - d|``, and with
       DAC levels at multiples of 0.5 Vref a 0.92 Vref step occurs only at
       ``|u|`` = 0.08 or 0.42, so INP reaches at most 1.09 V against the
       1.26 V allowed. At VDD = 1.98 V the boosted gate is then 3.07 V in
       the bench and 3.24 V in use, and a protection NMOS with its gate at
       VDD sees about Vin + Vt, 1.94 V in the bench but 2.11 V in use,
       above 1.98 V.
     - medium
     - The check also runs at both input range ends, with units coming from
       VREFP and from VREFN before the input switches turn on.
     - The ``bootstrap_voltage`` bench runs both ends of the input range,
       with units from VREFP and from VREFN, at VDD = 1.98 V, and its rows
       take the worst of the four cases. The boosted gate reaches 2.871 V at
       the high end (ss_hot). The settle bench of the integrator is not
       built yet.

3 Findings of the converter review
==================================

Section 3 of the plan was rewritten after a planning study, and one more
reviewer went through the new loop and raised four findings. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 15 36 8 20 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Resized-unit fault sized on the pair weight but drawn on one capacitor
     - An 8 % capacitor moves the pair weight by 4 % and gave 0.92 to 0.97
       of the bound at plus and minus 0.8 Vref, so the faulted copy passes.
       The error also depends on which unit is resized.
     - high
     - The fault is sized by running the model on the faulted copy's
       extracted weights, fixed to the least sensitive unit, and the larger
       unit must still fit the array.
     - The model study resizes each capacitor of each half in 56 steps and
       finds the break for each unit, 35.4 % for units 1 and 2 and 40 % for
       units 0 and 3. The fault ``dac_unit_resized`` draws one capacitor of
       unit 0 at 9.5 um, with the array's pitch and grounded lines set by the
       larger unit, and the model gives 2.78 on the faulted copy's extracted
       weights, whose unit 0 grew by 55.7 fF against 53.4 fF by hand. The
       full sign-off run catches it on ``conversion_error_dac_array`` with
       2.50 to 2.78 over the corners.
   * - DR-13
     - DAC bottom plates couple into the summing node
     - A DAC bottom plate beside a summing-node plate adds its coupling
       times the change of its reference from cycle to cycle, which no
       selection cancels. 13 aF per unit gave 0.68 to 1.16 of the bound.
     - high
     - The summing-node plates face only grounded lines, the coupling is
       read from the extraction into the model as a code-difference term,
       a row holds it to 5 aF per unit, and RST stays asserted through the
       first PH1.
     - The summing-node plates are the integration units' top plates, and
       no summing-node line runs over a DAC unit. The row
       ``dac_sum_coupling`` holds the largest coupling to 5 aF (2.08 aF
       measured), and ``dac_coupling_check`` compares it with an AC run.
       The model applies each unit's coupling as a code difference from the
       previous conversion's last code. The rows
       ``conversion_error_dac_array`` and ``mismatch_conversion_error`` run
       that term on the extracted array, with the coupling charge from the
       worst previous code, and give 0.354 to 0.368 over the corners
       against 0.310 without the coupling. RST through the first PH1 is not
       built yet (pending).
   * - DR-14
     - Charge at the PH2 edge and from the boosted gate falls outside the
       weights
     - The reference switches inject charge of opposite sign, whose shared
       part follows the code, and 2.9 aF from a boosted gate into a
       top-plate net breaks the bound. No row sees either.
     - medium
     - A PH2D phase opens the top-plate switch first, the boosted gate
       lines are shielded from XP and XN, and a charge bench on the
       extracted integrator holds the residual below a quarter of the bound.
     - Inside the bootstrap, GATE runs between grounded lines over a
       grounded plane, and its extracted coupling to every net is read by
       the ``bootstrap_coupling`` bench (29 aF to each bottom-plate port, no
       port meets a top-plate net). The coupling to XP and XN, the PH2D
       phase and the charge bench with its residual row wait for the
       integrator.
   * - DR-15
     - Calibration was ruled out because of the fault, not on merit
     - Decimator-weighted selection reached 0.57 at the sigma limit against
       about 0.30 for an ideal calibration.
     - medium
     - The scheme is chosen on merit, with calibration modelled at the
       accuracy of its own noisy calibration conversions.
     - The model study runs calibration with 64 noisy calibration
       conversions for each pointer among the schemes, on the same draws.
       It reaches 0.86 at both sigmas and is not chosen.

4 Findings of the integrator review
===================================

The plan's sections on the switches and reset, the SC CMFB, the floorplan,
the settling budget, the CI budget and the device-voltage rows were changed
before the integrator's design, and one more reviewer went through the
change and raised five findings. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 15 36 8 20 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IR-01
     - Settle bench measures its step before the SC CMFB has settled
     - CMC has no DC path, so the operating point leaves both outputs near
       VSS, and the SC CMFB brings the output common mode within 50 mV of
       VCMO only after 12 to 21 cycles. A step taken after a reset and four
       cycles is read on an OTA out of saturation.
     - high
     - Every clocked bench of the integrator starts from a set state (CMC
       at VBN, outputs at VCMO, summing nodes at VCMI) and fails when
       either common mode is more than 50 mV off.
     - The CMFB's bench ``cmfb_cm`` starts from that set state (CMC within
       2.5 mV of VBN, outputs at VCMO). The integrator's clocked benches are
       not built yet.
   * - IR-02
     - CMFB stability row never exercises the switched capacitor
     - A step forced onto both outputs is restored by the unswitched Cc
       within one phase whatever Cs is, and with Cs = Cc/4 an error held on
       CMC leaves 0.139 of itself after ten cycles.
     - medium
     - The row's step is a 100 mV step of VCMO, and Cs is a third to a half
       of Cc.
     - ``cmfb_stability`` and ``cmfb_stability_sign`` on a 100 mV step of
       VCMO with Cs = Cc/2: 0.081 at worst (ss_lowrc_125) against 0.1, and
       no sign change, in the sign-off run of 2026-12-21; the decay per
       cycle reads 0.66 against 2/3 by hand (the integrator's datasheet,
       Section 5.4).
   * - IR-03
     - CI time budget does not close with the plan's own figures
     - The stage times overlap, and the planned transients with the PH1
       hold and the common-mode step need about 95 core-minutes, about
       51 minutes of CI on two cores.
     - medium
     - The budget is kept in core-minutes, every transient on the
       extracted integrator is listed with its runs, and a run takes at
       most 90 s on one core.
     - The datasheet's table of run times (the integrator's datasheet,
       Section 6) lists every bench of the CMFB and the blocks built so far,
       from the CI run at 7867c51. The integrator's own benches are not
       built yet.
   * - IR-04
     - Device-voltage rows left unmet can no longer catch the SR-04 case
     - Every stage of the bootstrap that switches between the rails passes
       1.98 V by 10 to 50 mV at its edges, so ``bootstrap_vgs``,
       ``bootstrap_vgd`` and ``bootstrap_vds`` stand unmet. They hold the
       input switches as well, and an input switch overstressed at a range
       end would read as the same unmet row, so CI would stay green.
     - medium
     - The devices that do not switch between the rails get their own Vgs,
       Vgd and Vds rows at 1.98 V, which they meet and which then gate.
     - The ``bootstrap_voltage`` bench selects the input switches MS0 to
       MS3 and MNT on the extracted bootstrap by their nets (gate on GATE,
       channel on IN) and fails when it finds fewer than the schematic
       holds (``tests/test_voltages.py``, ``tests/test_bootstrap_bench.py``).
       The rows ``bootstrap_switch_vgs``, ``bootstrap_switch_vgd`` and
       ``bootstrap_switch_vds`` hold them to 1.98 V at every corner and are
       met (1.931 V at worst, Vgd at ss_hot) in the CI run of a fresh clone
       at d6f4b78 on 2026-12-21 (the integrator's datasheet, Section 4.6).
       In the same run the fault ``bootstrap_switch_overstress``, with
       narrow input switches and a fast boost, was caught on
       ``bootstrap_switch_vgd`` with 2.053 V to 2.188 V. The three rows of
       the whole cell carry their records as out of reach. The integrator's
       own switches wait for the integrator.
   * - IR-05
     - Slew estimate uses the tail current, but the folded branch limits it
     - The output whose input device gains current can source only its
       folded branch's 10 uA, so slewing lasts 13 to 15 ns rather than
       7 ns, and the output common mode dips 30 to 40 mV.
     - low
     - The slew is budgeted with the folded-branch current at the
       lowest-current corner, and the dip counts in the swing.
     - Not built yet. The settle bench and the swing row.

5 Open entries
==============

Every entry marked "Not built yet" has a row in the pending list, which CI
prints, until the part that covers it is built with its test or row in place.
