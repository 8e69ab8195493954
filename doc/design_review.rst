Design review table
===================

The converter's plan, and each design step after it, was worked through by a
review with no part in it. Every finding below gives the failing case, its
severity, the fix or the reason for none, and the test file, make target,
signoff check or ``project:`` row of signoff/pending that covers it. A
finding is serious where a binding row or a check could pass a failing
design, and minor otherwise. W5 and W10 found no fault and carry none.

The table holds no measured figures. Today's figures are in the documents
named in each row, and those of the review decks, of the reviews' own runs
and of earlier design points are in the operating-point study (Review
cases). The robustness run is ``python3 -m blocks.vi_converter.span
1.05-1.40 --width 1.3 --robustness``.

First review of the plan
------------------------

The plan was worked through on its own sizes before design work began, for
ordinary operation, for the corners and limits and for the budgets. Every
fix went into the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gate node of P3 to P5 is a pole inside the loop, and with P3 a
       quarter of P4 at gm/ID = 3 V⁻¹ it leaves the plan's crossover too
       little phase margin.
     - serious
     - The crossover is held to half of this pole and of N1's drain pole. P3
       was made half of P4, and went back to a quarter with the Miller
       network (Operating-point study, Compensation and supply).
     - ``make loop`` in ``make test`` (Amplifier and loop, Loop bench),
       ``project:review:R1`` for the extracted ac bench and
       ``project:weakness:g1_pole``.
   * - R2
     - No lone diode meets both VBIAS budgets, because its overdrive ratio
       between ss 130 °C and ff −30 °C falls outside the band that both
       need.
     - serious
     - The study chose a diode whose feed from P10 leaves saturation at
       ss 130 °C and stops VBIAS inside the headroom budget.
     - ``make study`` (Operating-point study, VBIAS generator),
       ``make check-design`` with tests/test_check_design.py, and
       ``project:weakness:vbias_headroom``.
   * - R3
     - The triode margin was taken against VBIAS − Vtn, but in the kit's
       model N1 saturates at vdsat, well under that.
     - serious
     - The margin is taken from vdsat(N1) at each corner and reported, and
       the linearity budget decides how small it may be.
     - ``make study`` (Operating-point study, The seven corners) and
       ``project:weakness:n1_triode_margin``.
   * - R4
     - The ac bench ran at mid-span only, yet the loop gain moves widely
       across the span, so the bottom can fail unseen.
     - serious
     - The ac bench runs at the bottom, middle and top and prints the least
       ``f3db_mhz`` and the largest ``peaking_db``.
     - ``spec:bandwidth`` in ``signoff run`` (Converter benches and the
       design check, Results on the schematic) and
       tests/test_converter_benches.py.
   * - R5
     - A half-length N2 passes every binding row at the plan's span, because
       the uncancelled square term adds little error over it.
     - serious
     - The fault is planted in the layout alone, in both views and against
       ``spec:linearity`` (Operating-point study, Half-length N2 at the
       chosen span).
     - tests/test_check_design.py with tests/faults/n2_half_length_both.patch,
       and ``project:review:R5`` for the faults of signoff.
   * - R6
     - The mirror-ratio budget did not close. I1's share of Iout was low,
       P6/P7 were left out, and a row with no corners is sampled at tt alone.
     - serious
     - The row samples all seven corners to \|mean\| + 3.7σ ≤ 1.5 %, so
       σ(P4/P5) ≤ 0.31 %, with the bench fed from {vdd}.
     - ``spec:mirror_ratio`` in ``signoff run`` (Output mirror, Results
       after extraction) and tests/test_output_mirror_bench.py.
   * - R7
     - The locked pending row ``vi_converter:faults:*`` would hide the loss
       of a fault already caught.
     - serious
     - The locked list names one row for each planned fault, dropped when
       its catch lands.
     - signoff's lock check, with ``project:fault:`` rows for the faults not
       yet listed.
   * - R8
     - The compensation capacitor was sized at bare oxide density, though
       only part of its cell lies under gate.
     - minor
     - The density is measured on the drawn cell and carried into the area
       budget.
     - tests/test_capacitor.py (Primitives, Capacitor) and
       ``project:review:T7``.

Second review of the plan
-------------------------

Three cases were filed with the requirements against the plan's sizes, and
each was checked with the shortest simulation that shows it. The table keeps
the cases that held.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop gain holds gm(P4)/gN1, and gN1 falls steeply from the hot
       span bottoms to the cold span tops, so one capacitor cannot give both
       the bandwidth floor and the phase margin.
     - serious
     - The amplifier was planned again around the crossover formula (T1 to
       T7), and the span and VBIAS are chosen with the loop bench.
     - tests/test_review_decks.py (s1_ss_hot, s1_ff_cold) and ``make loop``
       (Operating-point study, The seven corners).
   * - S2
     - Only the output mirror was sampled, yet a small VBIAS error against
       N1's threshold uses up the supply row's margin at ff −30 °C.
     - serious
     - The transfer and supply benches run the whole converter with 30
       fixed seeds at the rows' corners, to the locked limits.
     - tests/test_review_decks.py (s2_ff_cold), the two mismatch rows in
       ``signoff run`` (Converter benches and the design check, Mismatch)
       and ``project:review:S2``.
   * - S3
     - A ring rule that reads labels, and LVS, pass a p-tap ring with no
       metal wire to VSS, because Magic joins the substrate into one node.
     - serious
     - The rule traces every ring contact to the cell's declared body net
       through metal, vias and contacts alone.
     - ``make rings`` and tests/test_ring_rule.py (Guard-ring rule, What is
       checked).

Review of the output mirror
---------------------------

The output mirror's sizing, layout and extraction were checked at the
provisional point, with P3 at half of P4 and 42.5 µA in it, in ngspice runs
at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The G1 pole was measured at the provisional current alone, and at the
       lower I1 of ss 130 °C it caps the crossover near the 5 MHz row.
     - serious
     - The mirror_pole bench takes the least I1 of the chosen point, and
       ``make loop`` holds the crossover to half of the pole that N5 splits.
     - The mirror_pole bench (Output mirror, Results after extraction),
       tests/test_loop_bench.py and ``project:weakness:g1_pole``.
   * - M2
     - σ of P4 against P5 lies just above its 0.31 % share at ff −30 °C,
       though \|mean\| + 3.7σ holds.
     - minor
     - Kept, because a longer finger lowers the G1 pole of M1.
     - ``spec:mirror_ratio`` and ``project:weakness:p4_p5_sigma``.
   * - M3
     - The extracted mean depends on the VDD ring's resistance, which signoff
       simulates at nominal sheet values at every corner.
     - minor
     - The mirror row runs again with the wire resistance of the kit's hrhc
       and lrlc extract styles.
     - ``make wire-rc``, tests/test_wire_rc.py and ``project:tool:wire_rc``.
   * - M4
     - A mirror record accepted a copy draining into another group's gate,
       and two diodes on one gate net.
     - minor
     - Both records are refused before anything is drawn.
     - tests/test_records.py.

Review of the revised amplifier plan
------------------------------------

The amplifier was planned again for S1 and worked through with a loop model
of kit devices and an ideal first stage. The fixes were run with the loop
bench at the study's starting sizes over 1.05 V to 1.25 V (Operating-point
study, The chosen point).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The Miller capacitor splits the G1 pole, but the crossover still holds
       gm4/gN1, so an 8 MHz floor at ss 130 °C leaves ff −30 °C, span top
       with no margin.
     - serious
     - The 8 MHz floor was dropped, and a nulling device in series with the
       Miller capacitor adds a zero near the fast crossover.
     - ``make loop`` and tests/test_loop_bench.py (Device characterisation
       and the loop bench, Loop bench).
   * - T2
     - A MOS capacitor from G1 to X sits in depletion, because G1 − X
       changes sign over the corners.
     - serious
     - The Miller capacitor is a MIM capacitor drawn over the output mirror.
     - ``make characterisation`` (Amplifier and loop, Miller capacitor at
       its bias) and tests/test_capacitor.py.
   * - T3
     - Tying N2's gate to N1's drain cost margin and kept the lag through
       the P6 to P7 pole.
     - serious
     - N2's gate stays at VIN.
     - tests/test_converter.py and ``spec:linearity`` in ``signoff run``.
   * - T4
     - The dynamic-linearity table used a gN1 and Iout that no kit operating
       point gives, so the 8 MHz floor was wrong.
     - serious
     - The bandwidth row and the linearity bench set the floor.
     - tests/test_converter_benches.py (Converter benches and the design
       check, Miller capacitor and linearity).
   * - T5
     - An isolated p-well with a body bias fails a rule that wants every
       p-tap ring on VSS.
     - serious
     - Each cell declares its body net, and the rule traces the ring to it.
     - tests/test_ring_rule.py (Guard-ring rule, Declared body nets).
   * - T6
     - The mismatch supply row leaves so little room against its 3σ that a
       good design fails on a fair share of seeds.
     - minor
     - The design target is mean + 3.7σ.
     - ``spec:supply_current_mismatch`` (Converter benches and the design
       check, Mismatch).
   * - T7
     - The area budget's capacitor did not match the one that the crossover
       implies.
     - minor
     - The MIM capacitor is to lie over the output mirror.
     - ``project:review:T7`` and ``project:weakness:miller_plate``.

Review of the nulling device
----------------------------

The nulling device was worked through with a real first stage at the
starting sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The 5 MHz row and 55° at ss −30 °C let an ideal gm1 move only a
       little over temperature, and a real pair on a fixed tail moves more.
     - serious
     - The span top moved to 1.25 V with a fixed 2 µA tail, which the tail
       that rises with temperature (A1) later replaced.
     - ``make loop`` and ``make span`` (Operating-point study, Tail that
       rises with temperature).
   * - U2
     - The N3/N4 mirror pole takes margin that the ideal model did not
       count, and a large P2 on N1's drain costs far more.
     - serious
     - N3/N4 and P2 are kept small, and the loop bench carries the real
       first stage.
     - ``make loop`` and tests/test_loop_bench.py (Amplifier and loop,
       Sizing).
   * - U3
     - A 1/1 NMOS with its gate at VDD cannot hold the plan's 7 kΩ to
       12 kΩ over the corners.
     - serious
     - The device is sized in the loop as a MOS, 2.8/1 with its gate at
       VBIAS.
     - ``make loop`` and tests/test_study.py (Operating-point study, The
       seven corners).
   * - U4
     - ss −30 °C at 3.6 V lies inside the supply range but outside the
       seven locked corners.
     - minor
     - It is one of the crossings, run outside CI.
     - ``project:review:U4`` and ``project:crossings``.

Review of the operating point
-----------------------------

The study's first point, with a 1/1.3 nulling device whose gate was at VDD
and a 0.65 pF Miller capacitor, was worked through in ngspice at the worst
corners, under mismatch, and with junctions and the low MIM value added by
hand. Extracted netlists, the crossings, the mirror's mismatch and the area
were not run. The fixes gave the study's first choice.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss −30 °C, span top the loop crossed past half of the G1 pole
       estimate with little gain margin, and fell under 55° at mean − 3σ.
     - serious
     - The nulling gate moved to VBIAS, the device became 3/1 and the
       Miller capacitor 0.74 pF.
     - ``make loop``, ``make study`` (Operating-point study, Mismatch) and
       ``project:weakness:loop_mismatch``.
   * - V2
     - N1's vdsat lies under the span top at the three −30 °C corners, so
       N1 saturates there and gm4/gN1 rises.
     - serious
     - Kept, because a VBIAS high enough at −30 °C takes Iout and the supply
       past their limits (Operating-point study, Budgets).
     - ``make study`` (Operating-point study, The seven corners) and
       ``project:weakness:n1_triode_margin``.
   * - V3
     - The decks had no junctions and the typical MIM value at every corner,
       and both cost margin at ff −30 °C, span top.
     - serious
     - The loop bench takes the corner's MIM value, and the chosen point is
       run with 0.5 µm of diffusion on every finger.
     - tests/test_converter.py, tests/test_study.py, the robustness run
       (Operating-point study, Input span) and ``project:review:V3``.
   * - V4
     - The 1/1.3 nulling device at VDD fell outside 7 kΩ to 12 kΩ, and no
       other width or length cleared both −30 °C corners.
     - minor
     - The gate moved to VBIAS, so the resistance falls as temperature rises.
     - ``make study`` (Operating-point study, Compensation and supply).

Review of the drawn core cells and the ring rule
------------------------------------------------

The N1/N2 array at 1.39/3.5 and the VBIAS generator with the tail P9 in its
mirror were built and run through DRC, LVS and extraction, with the
generator bench and small decks on the extracted cells, and 19 drawn GDS
cases went through the ring rule. ``make test``, the faults check and DRC
and LVS of the drawn cases were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A second VSS label on a bus that no metal joins to the ring passed,
       which is case S3 again.
     - serious
     - Every port name must label exactly one net.
     - tests/test_ring_rule.py.
   * - W2
     - A long p-tap ring with contacts only in two opposite corners passed.
     - minor
     - Sides are taken without corners, and no stretch over 1 µm may lack a
       contact.
     - tests/test_ring_rule.py.
   * - W3
     - A p-tap ring outside the deep n-well, a device across its edge and an
       untied deep n-well passed.
     - minor
     - Device and ring must lie in the deep n-well, and an n-tap ring must
       tie it to the declared ``deep_nwell`` net.
     - tests/test_ring_rule.py.
   * - W4
     - An n-tap ring on another n-well than its PMOS, and a p-tap ring in an
       n-well, passed.
     - minor
     - An n-tap ring must lie in its devices' n-well, and a p-tap ring must
       touch no n-well.
     - tests/test_ring_rule.py.
   * - W5
     - Seven more drawn cases gave the right verdict, the fault's patch
       failed ``make rings``, and ``orient()`` left the mirror's GDS alone.
     - none
     - None needed.
     - The fault ``missing_guard_ring`` (Guard-ring rule, Tests and the
       fault).
   * - W6
     - VBIAS at ss 130 °C on 3.0 V lay just inside the headroom budget, but
       no check held it.
     - minor
     - ``make check-design`` holds it from the last signoff run.
     - tests/test_check_design.py and ``project:weakness:vbias_headroom``.
   * - W7
     - VBIAS follows VDD at ss 130 °C, where P10 leaves saturation, and
       moves Iout far past the line-sensitivity stretch row.
     - minor
     - None, because the row needs a feed that does not follow VDD.
     - The line bench in ``signoff run`` and
       ``project:stretch:line_sensitivity``.
   * - W8
     - The vbias bench holds TAIL at 0 V, so P9's current there differed from
       that with the pair on the extracted TAIL.
     - minor
     - Kept, because VBIAS does not depend on TAIL. P9 now sits in the
       tail_mirror cell (Core and generator cells, Tail).
     - ``make loop`` and the converter benches, in which P9 feeds the pair.
   * - W9
     - The array and the generator take far more than the plan's area for
       them.
     - minor
     - Kept, with a new estimate (Core and generator cells, Area).
     - ``spec:area`` on the converter's layout (``project:review:T7``).
   * - W10
     - The VBIAS wire, the VBIAS ripple under the triangle and the
       generator's current at ff −30 °C on 3.6 V gave no fault.
     - none
     - None needed.
     - No test of its own. ``spec:linearity`` and ``spec:supply_current``
       take the generator with the whole schematic.

Review of the span, the design check and the floorplan
------------------------------------------------------

The plan's span-widening step, floorplan and design check were worked
through with a deck of the review's own at the first choice.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A check holding G and Ires to equation (5) cannot pass every nominal
       corner and fail a half-length N2 at every corner.
     - serious
     - The check holds the paper's sizing conditions and the VBIAS headroom,
       and prints G and Ires against equation (5) ungated.
     - tests/test_check_design.py (Converter benches and the design check,
       Design check), ``project:review:X1`` and
       ``project:weakness:equation5``.
   * - X2
     - Widening the span lowers the bandwidth at the hot span bottoms, where
       it is already least.
     - serious
     - The span study holds 6 MHz on the schematic and names the hot bottoms
       as a limit.
     - ``make span`` (Operating-point study, Input span) and
       ``project:review:B2``.
   * - X3
     - CI had no budget in runs, and the sampled rows and faults would add
       hundreds.
     - serious
     - signoff is counted in simulations to about 30 minutes, and each fault
       is caught by its cheapest check.
     - ``make test`` and tests/test_check_design.py. No check fails on the
       time.
   * - X4
     - The tail P9 runs out of headroom before the pair at a wider top at
       ss −30 °C on 3.0 V.
     - minor
     - Named as a span limit.
     - ``make span`` and tests/test_span.py, and ``project:review:B4``.
   * - X5
     - The PMOS rows lay apart yet shared a well, and the MIM plate stands
       taller than the mirror and needs no via 2 under it.
     - minor
     - The PMOS rows abut, the plate rules and bus exits are stated, and a
       merged ring moves the missing_guard_ring patch with it.
     - ``project:review:X5`` and ``project:weakness:miller_plate``.

Review of the drawn amplifier
-----------------------------

The first drawn amplifier, at the first choice's span and tail, held P1/P2
as four 0.6/1 fingers, N5 as two 10/1 fingers, a 0.2 pF MIM capacitor from
VBIAS to VSS and a 3.2/1 nulling device. It was worked through in decks of
the review's own, under mismatch, with 0.5 µm of diffusion on every finger
and with the kit's libs.tech/ngspice library. Start-up, the DC point, N5's
gm and the bandwidth under mismatch found no fault.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - In the second library ff −30 °C, span top fell far under 55° under
       mismatch, and the bypass and the new pair with N5 each took margin.
     - serious
     - The bypass was removed and the nulling device made 2.8/1.
     - Operating-point study, The kit's other library, and
       ``project:weakness:second_library``.
   * - Y2
     - With 0.5 µm of diffusion ff −30 °C, span top fell under 55°.
     - serious
     - As Y1. Without the bypass the 2.8/1 device held 55° with diffusion
       in the review's decks.
     - The robustness run, ``project:review:B1`` and ``project:review:V3``.
   * - Y3
     - The bypass met the half-pole rule by moving the 3 dB point of N1's
       drain impedance, which is no single pole, and added no margin.
     - serious
     - The bypass was removed, and N1's drain pole is taken from the lag at
       the crossover, which the rule holds to 26.6°.
     - ``make loop`` and tests/test_loop_bench.py (Amplifier and loop, Loop
       bench).
   * - Y4
     - At ss −30 °C, span top the crossover passed half of N1's drain pole
       in some samples, and the G1 pole estimate left out X.
     - minor
     - The estimate takes X, and the spread under mismatch is listed.
     - tests/test_loop_bench.py and ``project:weakness:loop_mismatch``.
   * - Y5
     - Four 0.6/1 fingers raise gm1 most where the margin is least, more so
       in the second library.
     - minor
     - Kept, because 0.5 µm fingers miss the 6 MHz budget (Amplifier and
       loop, Sizing).
     - ``project:weakness:second_library``.

Second review of the drawn amplifier
------------------------------------

The amplifier after Y1 to Y5, at the previous point (Operating-point study,
The seven corners), was worked through by Tian's method at N1's drain and at
X, which matched the loop bench. Start-up at every corner and span point, a
search for a second crossover and the DC point found no fault.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Seed 1176 of 330 at ss −30 °C, span top fell under 55°, because a
       low VBIAS and a high nulling threshold raised the loop gain above the
       zero.
     - serious
     - Not made, because the kit poly resistor that held every sample has
       no primitive in the library.
     - ``project:weakness:loop_mismatch``. The robustness run samples seeds
       1 to 30 only.
   * - Z2
     - No criterion held the gain margin, and seed 1068 passed on phase
       margin with little gain margin and strong peaking.
     - serious
     - ``make loop`` reports the gain margin, which no limit holds.
     - tests/test_loop.py and ``project:weakness:gain_margin``.
   * - Z3
     - N1's drain pole share was greatest at ff −30 °C, span top, not at the
       fastest case, and passed half with diffusion.
     - minor
     - ``make loop`` prints both shares of every case, and the measured
       margins stay the criterion.
     - tests/test_loop.py and ``project:weakness:loop_mismatch``.
   * - Z4
     - In the second library ff −30 °C, span top fell under 55°.
     - minor
     - Already listed. A tail that falls at −30 °C restored it in the
       review's decks.
     - ``project:weakness:second_library``.

Review of the first widened span
--------------------------------

The span study first chose 1.03 V to 1.33 V with the fixed 2 µA tail and N1
and N2 re-centred. The review reproduced the change's figures in decks of
its own and worked the loop under mismatch and with junctions. The change
was withdrawn (Operating-point study, Input span).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The margin at ff −30 °C, span top lay barely over 55° and fell under
       it under mismatch and with diffusion.
     - serious
     - The tail P9 is fed from N7 at VBIAS over N8, so the tail rises with
       temperature, and the span was chosen again.
     - The robustness run (Operating-point study, Input span) and
       ``project:review:B1``.
   * - A2
     - At ss −30 °C, span top the gain margin was small, and the phase
       margin fell far under 55° under mismatch.
     - serious
     - The same tail, which lowers the loop gain at the cold corners.
     - The robustness run and ``project:weakness:gain_margin``.
   * - A3
     - At tt 130 °C, span bottom the bandwidth fell under 6 MHz in many
       samples.
     - minor
     - The new tail raises gm1 at 130 °C.
     - The robustness run and ``project:review:B2``.
   * - A4
     - N2 at the ss −30 °C bottom was in moderate inversion, and the tail's
       vds − vdsat hid a fall of its gm/gds.
     - minor
     - N2's gate must lie 0.15 V over its constant-current threshold, which
       sets the bottom at 1.05 V.
     - ``make span`` and tests/test_span.py (Operating-point study, Input
       span).
   * - A5
     - The mirror row and the budgets were not run again at the new drains.
     - minor
     - signoff and the study measure every budget at the chosen point.
     - ``spec:mirror_ratio`` and ``make study`` (Operating-point study,
       Budgets).

Review of the tail that rises with temperature
----------------------------------------------

The chosen point, 1.05 V to 1.40 V with N1 and N2 at 1.30/3.5 and the tail
of A1 mirrored 3:6 by P11 and P9, was worked through in decks of the
review's own, which reproduced its figures. Forced starting states and
supply and IBIAS ramps found no second operating point, and the first stage
does not slew.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With 0.5 µm of diffusion on every finger ff −30 °C, span top and the
       crossing ff 130 °C on 3.0 V fall under 55°.
     - serious
     - Not made. The cells' extracted netlists fail the 55° budget at the
       span tops too, because the drawn output mirror loads D1 and G1.
     - The robustness run (Operating-point study, Input span) and
       ``project:review:B1``.
   * - B2
     - At ss 130 °C, span bottom the bandwidth falls under the 6 MHz budget
       at mean − 3.7σ, above the 5 MHz row.
     - minor
     - The bottom stays at 1.05 V, and the sampled bandwidth is reported.
     - The robustness run, ``spec:bandwidth`` and ``project:review:B2``.
   * - B3
     - The tail's σ is large at ss −30 °C, though it moves the margin and
       the cold bandwidth little.
     - minor
     - Not made. Four times the gate area of P11 and P9 and twice that of N7
       and N8 would halve it.
     - ``project:review:B3``.
   * - B4
     - At 130 °C the tail follows VDD with VBIAS, and P9's least headroom
       lies at ss 130 °C, span top.
     - minor
     - The supply extremes are crossings, to run outside CI.
     - ``project:crossings`` and ``project:review:B4``.
   * - B5
     - The change reported neither N1's triode margin nor gN1 at the top,
       and called gm1 held over temperature, though it rises.
     - minor
     - The study reports both, and the tail is described as rising.
     - ``make study`` (Operating-point study, The seven corners).

The review's decks also showed closed-loop peaking that the ac bench, swept
to 1 GHz, does not show. The difference was not examined.
