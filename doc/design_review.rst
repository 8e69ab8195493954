Design review table
===================

The converter's plan was reviewed before design work began. Each finding
below gives the failing case, its fix and the test or run that covers it. A
finding whose test is not built yet names the part that will carry it and has
a ``project:review:`` row in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shared gate node of P3, P4 and P5 is a pole inside the loop. With P3
       a quarter of P4 and gm/ID = 3 V⁻¹ it lies at 13 to 14 MHz, so a 15 MHz
       crossover leaves at most 42° of phase margin.
     - serious
     - P3 is half of P4, the mirror runs near gm/ID = 2 V⁻¹ and the crossover
       is held to half of this pole, budgeted together with N1's drain pole.
     - The loop bench on the converter's schematic (``make loop``, run by
       ``make test``) at seven corners and three span points, which fails
       unless the fastest case crosses over at no more than half of the G1
       pole estimate and of N1's measured drain pole. The fastest case,
       ss −30 °C, span top, lies at 0.439 and 0.447 of them (Amplifier and
       loop). The ac bench runs on the schematic at the three span points
       (Converter benches), and on the extracted converter once its layout
       exists (``project:review:R1``). The operating-point study put P3 back at a
       quarter of P4, because with the nulling device and the Miller
       capacitor of the chosen point P3 at half of P4 left 9.4° at
       ss −30 °C, span top. There the crossover stays under 0.32 of the G1
       pole estimated from the gate and drain capacitance on G1 (Operating-point
       study, seven-corner table).
   * - R2
     - No lone diode meets both VBIAS budgets. Its overdrive ratio between
       ss 130 °C and ff −30 °C is 1.58 to 1.71, where 1.24 to 1.43 is needed,
       and a series triode device makes it worse.
     - serious
     - The operating-point study starts from ss 130 °C at 3.0 V, ff −30 °C and
       ss −30 °C and searches generators in the band. The row stays open with
       its best figure if none closes it.
     - The operating-point study, which recorded four generators and an N1
       replica and chose a diode whose feed runs out of headroom at
       ss 130 °C (Operating-point study, VBIAS generator). The transfer bench
       prints ``vbias_v`` at every corner, and ``make check-design`` holds it
       at ss 130 °C to VDD − 0.2 V (Converter benches and the design check).
   * - R3
     - The triode margin was taken against VBIAS − Vtn, but N1 saturates at
       vdsat, about 0.72 to 0.89 of that, so a design meeting the old margin
       saturates N1 at a 1.35 V span top.
     - serious
     - The margin is taken from vdsat(N1) at each corner and reported. The
       ±0.3 % DC linearity budget decides how small it may be.
     - The characterisation run and the study's seven-corner table. N1's
       vdsat lies 0.19 V to 0.21 V under the span top at the three −30 °C
       corners, while the DC error with N1 forced ideally stays at 0.122 % or
       less. The missed margin is listed as
       ``project:weakness:n1_triode_margin``.
   * - R4
     - The ac bench ran at mid-span only, yet the loop gain moves by 19 % to
       38 % across the span. A design with 6 MHz at mid-span can fail at the
       bottom.
     - serious
     - The ac bench runs at the bottom, middle and top, and prints the least
       ``f3db_mhz`` and the largest ``peaking_db``.
     - The ac bench, which runs at the bottom, middle and top of the span and
       prints the least ``f3db_mhz`` and the largest ``peaking_db``. On the
       schematic the least is 6.16 MHz at tt 130 °C, and no case peaks
       (Converter benches).
   * - R5
     - A half-length N2 passes every binding row, because the uncancelled
       square term adds only 0.2 % to 0.5 % of linearity error over the span.
     - serious
     - The fault is planted in the layout alone (LVS), in both views (the
       design check on G and Ires) and against ``spec:linearity`` as a listed
       miss.
     - The tests of ``make check-design``, which fail on a copy with N2 at
       half its length in both views. The three ``n2_half_length`` faults of
       signoff need the converter's layout (``project:review:R5``).
   * - R6
     - The mirror-ratio budget did not close. I1 is about 90 % of Iout,
       P6/P7 were left out of the budget, and a sampled row with no corners is
       sampled at tt alone.
     - serious
     - The locked row samples all seven corners. The target is
       \|mean\| + 3.7σ ≤ 1.5 %, so σ(P4/P5) ≤ 0.31 %, with the P6/P7 drain
       difference in the systematic part and the bench fed from {vdd}.
     - ``spec:mirror_ratio`` in ``signoff run`` at seven corners over 30
       samples on the extracted output mirror, and
       ``tests/test_output_mirror_bench.py`` (Pelgrom comparison at tt).
   * - R7
     - The locked pending row ``vi_converter:faults:*`` would hide the loss of
       a fault already caught.
     - serious
     - The locked pending list names one row for each planned fault, and each
       row is dropped when its catch lands.
     - signoff's lock check, and signoff's rule that a pending row under which
       nothing fails must go. Until a fault is listed its row is a
       ``project:fault:`` row.
   * - R8
     - The compensation capacitor was sized at bare oxide density. Contacts,
       end caps and the ring leave about 70 % of the cell under gate.
     - minor
     - The density is measured on the capacitor's own drawn cell and carried
       into the area budget.
     - The capacitor primitive's characterisation on its drawn cell:
       1.91 fF per µm² of cell at tt for the 19.1 µm plate, against 2.03 fF
       per µm² of plate (Primitives, Capacitor). The area budget places the
       plate over the output mirror.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was checked with the
shortest simulation that shows it, where one could be run before the part
exists. The table keeps the cases that held.


.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The loop gain holds gm(P4)/gN1, and N1's drain conductance gN1 falls
       steeply from ss 130 °C at the span bottom to ff −30 °C at the span top,
       where N1 is close to saturation. A compensation capacitor that gives
       5 MHz at the first point then gives a crossover above the limit set by
       the P3 to P5 gate pole at the second.
     - The operating-point study holds a lower bound on gN1, chosen so that one
       compensation network meets 5 MHz and 55° at every corner, and the span
       top and VBIAS are chosen to keep it.
     - The review decks s1_ss_hot and s1_ff_cold (templates in
       blocks/vi_converter/templates/review/, rendered into
       build/benches/review/ by ``make benches`` and run by
       tests/test_review_decks.py) gave gm(P4)/gN1 = 2.51 at ss 130 °C
       (VIN 1.05 V, VBIAS 2.8 V) and 18.6 at ff −30 °C (VIN 1.35 V,
       VBIAS 2.45 V) with the output mirror's 5 µm by 5.5 µm fingers, where
       N1 is already saturated (vdsat 1.08 V). The spread of 7.4 is far above
       the 2.5 that one capacitor can absorb. The operating-point study
       reports gN1 and gm4/gN1 at every corner, and the loop bench on the
       converter's schematic holds 67.0° at the least with crossovers from
       4.37 MHz to 46.80 MHz (Amplifier and loop).
   * - S2
     - Only the output mirror is sampled for mismatch, yet the supply row has
       about 2 % of margin at ff −30 °C, where about 2.2 µA more Iout reaches
       300 µA. A VBIAS error against N1's threshold of about 20 mV does that.
     - The transfer and supply benches run on the whole converter with 30
       fixed-seed mismatch samples at ss 130 °C and both ff corners, and mean
       ± 3σ is held to the locked limits.
     - The review deck s2_ff_cold, rendered and run in the same way, drew 30
       samples of N1 against an equal diode that sets VBIAS at ff −30 °C and
       gave a 3σ shift of 1.9 µA in I1 from these two devices alone (the
       claim's 17 mV used the PMOS constant, the kit's NMOS constant is
       8.2 mV·µm). The IBIAS copy and the output mirror add to it, so the case
       stands. The transfer and supply benches run on the whole converter
       with 30 samples at the rows' locked corners, and both rows are met on
       the schematic, 79.0 µA and 279.0 µA at the worst (Converter benches).
       The extracted converter needs its layout (``project:review:S2``).
   * - S3
     - The ring rule accepts a ring tied to its supply only in the labels.
       Magic extracts the p substrate as one node, so a p-tap ring whose metal
       wire to VSS is missing still passes LVS, and the extracted simulation
       sees an ideal connection.
     - The ring rule traces each ring to the block's supply pin through
       metal, vias and contacts alone, never through substrate or well, with a
       test in which that wire is missing.
     - The ring rule traces every contact of each ring to the cell's
       declared body net through metal, vias and contacts (Guard-ring rule).
       Its test in which VSS is labelled on a second p-tap ring with no
       metal between the two fails with "wired to no port through metal".
       ``make rings`` runs on every built cell in ``make test``.

Review of the output mirror
---------------------------

The output mirror's sizing, layout and extraction were checked against the
plan in an independent review, with ngspice runs at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The G1 pole was measured only at the provisional 42.5 µA. At ss 130 °C
       the budget leaves about 32.5 µA in P3, and the pole of the extracted
       cell falls from 13.1 MHz to 11.7 MHz, which caps the crossover near
       5.6 MHz against the 5 MHz row.
     - serious
     - The pending row states the figure at the lower current, and the
       mirror_pole bench takes per-corner currents once the operating point
       is fixed. The finger is chosen again against the pole at that current.
     - The mirror_pole bench now sinks the least I1 of the chosen point
       (17.1 µA in P3 at ss 130 °C, span bottom), where the pole of P3's diode
       alone is 6.4 MHz on the extracted cell. The operating-point study
       estimates the pole split by N5 across the Miller capacitor at 62.6 MHz
       to 127 MHz, with the crossover under 0.32 of it. The loop-gain bench on
       the converter's schematic is not built yet
       (``project:weakness:g1_pole``).
   * - M2
     - σ of P4 against P5 is 0.34 % over 30 samples at ff −30 °C and 0.32 %
       from the kit's constant, above the 0.31 % share, though
       \|mean\| + 3.7σ holds.
     - minor
     - Kept, because a longer finger lowers the G1 pole of M1. A finger of
       4.25 µm by 5.8 µm would reach 0.30 % but leaves P4 only 0.24 V above
       vdsat at ss 130 °C.
     - ``project:weakness:p4_p5_sigma`` in signoff/pending.
   * - M3
     - The extracted mean depends on the VDD ring's resistance, and the wire
       R and C are simulated at nominal sheet values at every corner. Scaling
       the wire resistance by 1.5 at ss 130 °C moved the ratio error by 0.03 %.
     - minor
     - ``make wire-rc`` runs the mirror row again with the wire resistance of
       the kit's hrhc and lrlc extract styles, and fails when the shifted row
       leaves the limits. Widening the ring metal is left to a later layout.
     - ``make wire-rc`` in ``make test``, tests/test_wire_rc.py, and
       ``project:tool:wire_rc``.
   * - M4
     - A mirror record with several groups accepted a copy draining into
       another group's gate, and two diodes on one gate net.
     - minor
     - The record is refused in both cases before anything is drawn.
     - tests/test_records.py.

Review of the revised amplifier plan
------------------------------------

The amplifier was rewritten for S1 and reviewed once more with a loop model
of kit devices and an ideal first stage. The loop figures below come from
``make loop SPAN="1.05 1.25"``, which runs blocks/vi_converter/loop.py with
the real first stage and the starting sizes of blocks/vi_converter/design.py
(N1 and N2 1.81/3.5, P1/P2 2/1, N3/N4 1/1, a tail of one ninth of IBIAS,
N5 20/1, a 1/1 nulling NMOS with its gate at VDD, a 0.65 pF MIM capacitor
and VBIAS at 2.45 V, 2.6 V and 2.8 V for −30 °C, 27 °C and 130 °C).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A Miller capacitor across N5 splits the G1 pole, but the crossover
       still holds gm4/gN1. A capacitor sized for 8 MHz at ss 130 °C left the
       fast corner (ff −30 °C, span top, VBIAS 2.45 V) near 57 MHz with −30°
       of margin.
     - serious
     - The 8 MHz floor was dropped, and a nulling device in series with the
       Miller capacitor adds a zero near the fast corners' crossover.
     - The loop bench with double injection at N1's drain, at seven corners
       and three span points. Its least margin was 63.7° (ff −30 °C, span
       top), with crossovers from 4.48 MHz to 52.7 MHz.
       tests/test_loop_bench.py holds the crossover of 4.48 MHz at ss 130 °C,
       span bottom, to the formula under Amplifier (4.65 MHz) and to the
       ideal-first-stage model with the same gm1 (4.66 MHz). The
       operating-point study runs the −30 °C span tops and the 130 °C span
       bottoms first, with the starting sizes and VBIAS held at its starting
       curve, before the generator is chosen.
   * - T2
     - A MOS capacitor from G1 to X sits in depletion, because G1 − X runs
       from −0.31 V to +0.37 V over the corners.
     - serious
     - The Miller capacitor is a MIM capacitor, a fifth primitive drawn over
       the output mirror.
     - The drawn capacitor measured at G1 − X of every corner and span point
       (−0.379 V to +0.550 V) with the corner's MIM section gave one value
       per section, 0.653 pF to 0.835 pF, because the kit's MIM has no
       voltage dependence (views/miller.csv, Amplifier and loop).
   * - T3
     - Tying N2's gate to N1's drain cost about 9° and kept the lag through
       the P6 to P7 pole.
     - serious
     - N2's gate stays at VIN.
     - The loop bench and the linearity bench have N2's gate at VIN. The
       linearity row is met on the schematic at 0.169 % at the worst
       (tt 130 °C).
   * - T4
     - The dynamic-linearity table used a gN1 and Iout that no kit operating
       point gives, so the 8 MHz floor was wrong.
     - serious
     - The floor is set by the bandwidth row and by the linearity bench at
       the loop's real margin.
     - The linearity bench at ss 130 °C with the Miller plate at the
       corner's value and at twice its area gave 0.167 % and 0.288 %, against
       0.126 % and 0.280 % from a first-order loop of the measured bandwidth
       in front of the DC transfer. Its test holds the change to 0.6 to 1.6
       times the model's (Converter benches).
   * - T5
     - An isolated p-well with a body bias fails a ring rule that wants every
       p-tap ring on VSS.
     - serious
     - Each cell declares its body net, and the rule traces the ring to it.
     - Ring-rule cases with an isolated well: tied to its declared bias pin
       it passes, tied to another pin it fails (Guard-ring rule).
   * - T6
     - The mismatch supply row leaves 5.4 µA against a 3σ of about 4.75 µA,
       so a good design fails on about 15 % of seeds.
     - minor
     - The design target is mean + 3.7σ.
     - ``spec:supply_current_mismatch`` on the converter's schematic. The 30
       samples at ff −30 °C give mean + 3.7σ = 281.5 µA (Converter
       benches).
   * - T7
     - The area budget's 0.87 pF did not match the capacitor that the
       crossover implies.
     - minor
     - The area budget places the MIM capacitor over the output mirror.
     - ``spec:area`` on the converter's layout (``project:review:T7``).

Review of the nulling device
----------------------------

The nulling device was worked through once more with a real first stage.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With an ideal first stage, the 5 MHz row and 55° at ss −30 °C allow gm1
       to move only 1.13 times, while a real pair at a fixed tail moves 1.26
       to 1.55 times over temperature.
     - serious
     - The span top moves to 1.25 V, and the tail's bias is chosen to hold
       gm1 over temperature.
     - The loop bench with the real first stage. With the 1.25 V span top
       and a fixed tail, gm1 moved 1.45 times (6.64 µS at ss 130 °C to
       9.65 µS at ff −30 °C), and the least margin was 63.7° (ff −30 °C, span
       top) and the least closed-loop bandwidth 5.51 MHz (ss 130 °C, span
       bottom). The operating-point study chose a 2 µA tail, a fifth of IBIAS.
       gm1 still moves 1.42 times (10.0 µS at ss 130 °C to 14.2 µS at
       ff −30 °C), and the nulling device with its gate at VBIAS and a larger
       N1 hold both ends, with 66.1° and 6.04 MHz at the least.
   * - U2
     - The N3/N4 mirror pole takes margin that the ideal model did not count,
       and a large P2 on N1's drain costs far more.
     - serious
     - N3/N4 and P2 are kept small, and the loop model carries the real first
       stage.
     - The loop bench carries P1/P2, N3/N4 and the tail as kit devices, and
       gave the margins above with N3/N4 at 1/1 and P1/P2 at 2/1. The drawn
       pair is 4 fingers of 0.6/1 a device, 3.3 fF of gate on N1's drain, and
       the N3/N4 mirror pole lies at 393 MHz or more (Amplifier and loop).
   * - U3
     - A triode MOS cannot hold 7 kΩ to 12 kΩ. A 1/1 NMOS with its gate at VDD
       spans 4.66 kΩ to 15.4 kΩ.
     - serious
     - The device is sized in the loop model as a MOS.
     - The loop bench draws the device as a MOS. The operating-point study
       moved its gate from VDD to VBIAS, which rises with temperature, and
       sized it 3/1. It measured 6.3 kΩ to 9.2 kΩ at the −30 °C corners, where
       the zero sets the margin, and 3.6 kΩ to 5.0 kΩ at 130 °C, where the
       crossover lies far below the zero (Operating-point study). With the
       drawn pair the device became 2.8/1, 3.9 kΩ to 10.0 kΩ over the
       corners (Amplifier and loop).
   * - U4
     - ss −30 °C at 3.6 V lies inside the supply range but outside the seven
       locked corners.
     - minor
     - It is one of the crossings, run outside CI.
     - doc/crossings.rst (``project:review:U4``).

Review of the operating point
-----------------------------

The operating point chosen by the study was worked through by one reviewer
with no part in it, given the plan and the change with its rendered decks.
The reviewer ran the decks in ngspice at the worst corners, with mismatch
samples, and with junction capacitance and the low MIM value added by hand.
Extracted netlists, the crossings, the mirror's mismatch and the area were
not run.
The findings below were made on the first chosen point, with the nulling
device at 1/1.3 and its gate at VDD and a 0.65 pF Miller capacitor. The
fixes were then made and run in the study.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss −30 °C, span top, the loop crossed at 71.4 MHz with 69.6° and
       only 4.5 dB of gain margin, at 0.59 of the G1 pole of about 121 MHz
       (R1 asks for 0.5). Over 30 mismatch samples the margin fell to 58.2°,
       and mean − 3σ was 51.8°.
     - serious
     - The nulling device's gate moved to VBIAS and the device to 3/1, and
       the Miller capacitor to 0.74 pF. The zero no longer lies so far
       under the crossover at ss −30 °C.
     - The study's seven-corner table gives the crossover over the G1 pole
       estimate at every corner (0.32 at most, ss −30 °C). Its mismatch run
       gave 77.1° at the least at ss −30 °C, span top, and 63.8° at
       ff −30 °C, span top, with mean − 3σ of 78.3° and 62.4°.
   * - V2
     - N1's vdsat lies 0.19 V to 0.21 V under the span top at the three
       −30 °C corners, and under the span bottom at ff −30 °C, so N1 is
       saturated there and gm4/gN1 rises to about 17 at the span top.
     - serious
     - Kept. A VBIAS high enough at −30 °C raises Iout at ff −30 °C by about
       11 µA for each 0.1 V and the supply by about 27 µA, which takes both
       past their limits. The DC error with N1 forced ideally stays at
       0.122 % or less, and the loop holds its margin through V1's fix.
     - ``project:weakness:n1_triode_margin`` in signoff/pending, and the
       study's seven-corner table.
   * - V3
     - The schematic decks carried no junction capacitance and took the
       kit's typical MIM capacitor at every corner. With 0.5 µm of diffusion
       on every finger, ff −30 °C, span top fell from 63.6° to 58.3°, and
       with the low-cap MIM value as well to 54.1°.
     - serious
     - The loop bench takes the kit's low or high MIM value at every corner
       whose limits name one, and the study runs the chosen point once more
       with 0.5 µm of diffusion on every finger. The Miller capacitor grew to
       0.74 pF.
     - The study's trade table, where the junctions case gave 60.3° at the
       least with the corner MIM values. The margins after extraction need
       the converter's layout (``project:review:V3``).
   * - V4
     - The 1/1.3 nulling device with its gate at VDD measured 5.66 kΩ
       (ff −30 °C) to 17.0 kΩ (ss 130 °C), outside the plan's 7 kΩ to 12 kΩ,
       and neither a wider nor a shorter device cleared both −30 °C corners.
     - minor
     - The gate moved to VBIAS, so the resistance falls as temperature
       rises (U3).
     - The study's trade table, which runs the 1/1.3 device at VDD, 2.5/1
       and 3.5/1 against the chosen 3/1.

Review of the drawn core cells and the ring rule
------------------------------------------------

The N1/N2 array, the VBIAS generator cell and the ring rule were worked
through by one reviewer with no part in them, given the plan and the change.
The reviewer built the cells, ran DRC, LVS and extraction, simulated the
generator bench on the extracted cell at ss 130 °C (also with 30 mismatch
samples and at 3.0 V, 3.3 V and 3.6 V), ran small decks of its own on the
extracted generator and core, and put 19 drawn GDS cases through the rule.
It did not run ``make test``, the faults check or DRC and LVS on its drawn
cases. W1 to W4 were fixed in the rule, with a test for each, and W5 and
W10 found nothing to fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - An NMOS in a p-tap ring with a VSS label on the ring's metal and a
       second VSS label on a separate bus, with no metal between them,
       passed. The library labels VSS on the ring itself, so a top cell with
       two VSS pins that only the substrate joins would pass with no wire to
       VSS, which is case S3 again.
     - serious
     - Every port name must label exactly one net.
     - The rule's test with a second VSS pin, which fails with "port VSS
       labels 2 nets that no metal joins".
   * - W2
     - A 92 µm by 5 µm p-tap ring with contacts only in two opposite corners
       passed, because the corners counted for both sides. The middle of an
       89 µm side is then about 10 kΩ from a contact through the tap.
     - minor
     - The sides are taken without their corners, and no stretch of a side
       longer than 1 µm may be without a contact.
     - The rule's tests with contacts only in the corners, and with 0.95 µm
       (passes) and 1.05 µm (fails) without a contact.
   * - W3
     - A p-tap ring on the substrate outside the deep n-well, a device
       across the deep n-well's edge, and a deep n-well with no tie all
       passed.
     - minor
     - A device in a deep n-well must lie wholly in it, its p-tap ring must
       lie in the same deep n-well, and a closed n-tap ring on the deep
       n-well must reach the declared ``deep_nwell`` net.
     - The rule's three tests of these cases, and the isolated well that
       passes with its deep n-well tied to VDD.
   * - W4
     - An n-tap ring on an n-well of its own around a PMOS on another
       n-well, and a p-tap ring drawn inside an n-well around an NMOS,
       passed.
     - minor
     - An n-tap ring must lie in the n-well that holds its devices, and a
       p-tap ring must touch no n-well.
     - The rule's two tests of these cases.
   * - W5
     - A ring closed only in metal, an n-tap ring out of its well, a
       diffusion running into the ring and labels only in a subcell all
       failed, and a diffusion butting the ring, two nested rings on VSS
       and a hierarchical GDS with labels in the top cell passed, as they
       should. With the fault's patch applied by hand, ``make rings``
       failed with "is not enclosed by a closed n-tap ring". The output
       mirror's GDS is the same as before the change to ``orient()``.
     - none
     - None.
     - The fault ``missing_guard_ring`` in every signoff run.
   * - W6
     - VBIAS at ss 130 °C on 3.0 V is 2.7852 V on the extracted cell, 14.8 mV
       inside the headroom budget, and 2.7775 V to 2.7885 V over 30 samples
       (σ 2.42 mV), but no check holds it.
     - minor
     - Kept as a listed weakness until ``make check-design`` holds it.
     - ``project:weakness:vbias_headroom``.
   * - W7
     - VBIAS follows VDD at ss 130 °C, where P10 leaves saturation: 2.785 V,
       2.985 V and 3.065 V at 3.0 V, 3.3 V and 3.6 V on the extracted cell.
       Iout of the extracted core at the span top moved by about 35 µA/V,
       about 40 times the line-sensitivity stretch row.
     - minor
     - The schematic core moved by 35.0 µA/V at ss 130 °C and 2.4 µA/V at
       ss −30 °C in a run of the project's own, so the stretch row cannot be
       met with this generator at either corner. The row needs a feed that
       does not follow VDD.
     - ``project:stretch:line_sensitivity`` with these figures.
   * - W8
     - The vbias bench holds TAIL at 0 V. With the pair P1/P2 on the
       extracted TAIL at VIN 1.25 V, ss −30 °C on 3.0 V, TAIL sat at 2.598 V
       and P9 gave 1.944 µA against 2.049 µA in the bench.
     - minor
     - Kept, because VBIAS does not depend on TAIL. Core and generator
       cells (VBIAS generator) states the difference.
     - Core and generator cells.
   * - W9
     - The N1/N2 array (97.9 µm²) and the generator (781.4 µm²) are well
       over the plan's 300 µm² for both, and P8 to P10 alone take more than
       the amplifier's budget in which they used to be counted.
     - minor
     - Kept. Core and generator cells (Area) gives the new estimate, about
       1030 µm² left before wiring for the rest of the amplifier, and the
       room beside the diode that the floorplan can use.
     - ``spec:area`` on the converter.
   * - W10
     - The VBIAS wire is at most about 224 Ω to each P10 drain, VBIAS ripple
       from N1's gate to drain coupling under the 1 MHz triangle was
       0.66 mV (0.037 % of I1) at ff −30 °C, and the generator draws
       18.06 µA at ff −30 °C on 3.6 V.
     - none
     - None.
     - None.

Review of the span, the design check and the floorplan
------------------------------------------------------

After the operating-point study the plan gained a span-widening step, a
floorplan and a design check, and one independent review with a deck of its
own worked them through (X1 to X5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A design check holding G and Ires to the square-law equation (5)
       cannot pass every nominal corner and fail a half-length N2 at every
       corner, because the equation misses the nominal G by 13 % to 46 %
       while the fault moves G by 40 % to 91 %.
     - serious
     - The check holds the paper's sizing conditions on the converter's
       netlist (N1 and N2 of equal W/L, P4 = P5, P6 = P7) and the VBIAS
       headroom, and prints G and Ires against equation (5) as ratios. The
       spec rows that the fault fails are recorded from a run at the chosen
       span.
     - ``make check-design`` in ``make test``, with its tests on a copy with
       N2 at half length in both views and on a copy with a P5 finger
       dropped from both (Converter benches and the design check). The run
       of the fault at the chosen span belongs to the span study
       (``project:review:X1``).
   * - X2
     - Widening the span lowers the bandwidth at the 130 °C span bottoms,
       where it is already least, by about 7 % to 9 % for a 1.00 V bottom.
     - serious
     - The span study holds the bandwidth at 6 MHz or more on the schematic
       and names the hot bottoms as a limit.
     - The ac bench gives 6.16 MHz at tt 130 °C at today's span. The span
       study's sweep is not run yet (``project:review:X2``).
   * - X3
     - CI had no budget in runs. The converter adds about 150 sampled runs,
       and a fault on a sampled row would add 210.
     - serious
     - The signoff run is counted in simulations, aims at 30 minutes, and
       catches each fault with its cheapest check. A P5 finger dropped from
       both views also fails the design check.
     - The CI time in each closing note. The spec group now runs 390
       simulations: 210 mirror samples, 97 transfer runs, 62 supply runs and
       7 each of linearity, ac and line.
   * - X4
     - The tail P9 runs out of headroom before the pair at a wider span top
       at ss −30 °C on 3.0 V.
     - minor
     - Named as a span limit.
     - The span study (``project:review:X4``).
   * - X5
     - The floorplan put the two PMOS rows apart yet had them share a well,
       and the MIM plate must be 7.88 µm tall with no via 2 under it.
     - minor
     - The PMOS rows lie against each other, the plate rules and bus exits
       are stated, and a merged ring moves the missing_guard_ring patch with
       it.
     - The converter's layout and the area row (``project:review:X5``).

Review of the drawn amplifier
-----------------------------

The amplifier as first drawn was worked through by one reviewer with no part
in it, given the plan and the change with the converter's rendered
schematic. The change then held P1/P2 as four 0.6/1 fingers each, N5 as two
10/1 fingers, a 0.2 pF MIM capacitor from VBIAS to VSS and a 3.2/1 nulling
device. The reviewer wrote decks of its own, reproduced the plan's point
(66.1°, 6.04 MHz, 60.3° with diffusion, 59.0° with the kit's second library)
and the change's own loop figures, and ran the fastest cases with 30 mismatch
samples, with 0.5 µm of diffusion on every finger and with the kit's
libs.tech/ngspice library. Its start-up runs (10 µs, 1 µs and 100 ns ramps),
the DC point at the span top (equal to the plan's within 1 nA at every
corner), N5's gm (within 1.7 % of one 20/1 finger) and the bandwidth under
mismatch at tt 130 °C, span bottom (5.46 MHz at the least) found no fault.
Y1 to Y3 led to the removal of the bypass capacitor and a 2.8/1 nulling
device.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With the kit's second library at ff −30 °C, span top, the change gave
       46.2° at a 68.5 MHz crossover, against 59.0° for the plan's point in
       the same deck, and 39.7° at the least over 30 samples. The bypass
       capacitor alone took the plan's point to 52.1°, and the pair and N5
       alone to 54.1°.
     - serious
     - The bypass capacitor was removed and the nulling device made 2.8/1.
       No variant that kept the 6 MHz schematic bandwidth reached 55° in
       that library, and a first stage whose gm1 holds over temperature is
       the lever that the span study takes.
     - A one-off run of the loop bench with the second library gave 54.8°
       (Amplifier and loop), listed as ``project:weakness:second_library``.
   * - Y2
     - With 0.5 µm of diffusion on every finger the change gave 54.2° at
       ff −30 °C, span top, and 47.6° at mean − 3σ over 30 samples.
     - serious
     - As Y1. The reviewer measured 60.8° with diffusion for the 2.8/1
       device without the bypass, and 56.2° at mean − 3σ.
     - A one-off run of the loop bench with diffusion (Amplifier and loop).
       The margins after extraction wait for the converter's layout
       (``project:review:V3``).
   * - Y3
     - The bypass capacitor met the half-pole rule by moving the 3 dB point
       of N1's drain impedance. Without it that impedance is no single
       pole: its phase at the 3 dB point was −29° rather than −45°, and at
       the crossover it lagged by 22.4° (ss −30 °C, span top), against 20.3°
       with the bypass. The bypass raised the crossover and added no margin.
     - serious
     - The bypass capacitor was removed. N1's drain pole is taken as the
       single pole that lags as much as the drain impedance does at the
       crossover, so the rule holds the drain's lag there to 26.6°.
     - ``make loop``, and tests/test_loop_bench.py, which measures the lag
       again with G1 held by a source.
   * - Y4
     - At ss −30 °C, span top the crossover ran from 37.5 MHz to 77.1 MHz
       over 30 samples, over half of N1's drain pole in 3 of them. The split
       G1 pole estimate left out the 42.7 fF on X, which gives 105.2 MHz
       where the estimate gave 119.1 MHz.
     - minor
     - The estimate now takes X, (gm3 + gm5)·Cc/(2π(Cx·Cg1 + Cc(Cx + Cg1))).
       The rule is held on the nominal cases, and the spread under mismatch
       is listed.
     - ``make loop`` and ``project:weakness:loop_mismatch``.
   * - Y5
     - Four 0.6/1 fingers raise gm1 over one 2/1 finger most where the
       margin is least, by 4.3 % at ff −30 °C, span top, and by 9.2 % with
       the second library. In the first library 0.5 µm and 0.6 µm fall in
       one width bin (0.42 µm to 0.75 µm), so the 4 % loss of 0.5 µm
       fingers is a property of that library's bins.
     - minor
     - Kept, because 0.5 µm fingers leave 5.68 MHz at tt 130 °C, span
       bottom, under the 6 MHz schematic budget. The span study sizes the
       pair again with gm1 from both libraries.
     - ``project:weakness:second_library``.

Second review of the drawn amplifier
------------------------------------

The amplifier after Y1 to Y5 (P1/P2 as four 0.6/1 fingers each, N5 as two
10/1 fingers, a 2.8/1 nulling device and no capacitor on VBIAS) was worked
through by one more reviewer with no part in it, given the plan and the
change with the converter's rendered schematic. The reviewer broke the loop
by Tian's method at N1's drain and again at X, and its figures matched the
loop bench's within 0.1° and 0.02 MHz on the nominal cases, with 0.5 µm of
diffusion and with the second library. Start-up from a 10 µs ramp at all
seven corners and three span points, the search for a second crossover over
474 loop runs and the DC point found no fault. The nulling zero lies in the
left half-plane at −30 °C and 27 °C, and at 130 °C in the right half-plane
271 MHz to 1.3 GHz away, where the crossover is 4.4 MHz to 7.0 MHz and the
gain margin at least 20.1 dB.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Of 330 mismatch samples at ss −30 °C, span top (seeds 1000 to 1329),
       seed 1176 gave 51.8° at an 89.3 MHz crossover with 3.3 dB of gain
       margin, under 55°. VBIAS was 18.5 mV low and the nulling device's
       threshold 12 mV high, so with 0.21 V of overdrive its resistance rose
       from 10.0 kΩ to 11.9 kΩ, and the loop gain above the nulling zero
       from 1.96 to 2.54.
     - serious
     - The loop bench gave the same figures for that seed. A kit poly
       resistor in place of the nulling device kept 78.6° and 8.6 dB over
       the 330 samples in the reviewer's decks, but the library has no
       resistor primitive, so it was not made here.
     - Listed as a miss in ``project:weakness:loop_mismatch``.
   * - Z2
     - No criterion held the gain margin. It is 6.0 dB at ss −30 °C, span
       top, and seed 1068 there passed on 60.3° with 3.8 dB and 6.5 dB of
       closed-loop peaking at 135 MHz.
     - serious
     - ``make loop`` reports the gain margin of every case. No limit of the
       plan holds it, so the low figures are listed.
     - ``make loop``, tests/test_loop.py (three equal poles), and
       ``project:weakness:gain_margin``.
   * - Z3
     - The crossover's share of N1's drain pole is greatest at ff −30 °C,
       span top (0.461), not at the fastest case (0.447), and with 0.5 µm of
       diffusion it is 0.57 to 0.60 at the three −30 °C span tops. The two
       poles and the zero account for margins 14° to 17° above the measured
       ones.
     - minor
     - The rule is held at the fastest case, as the issue asks, and
       ``make loop`` prints both shares for every case. The measured margins
       remain the criterion.
     - ``make loop`` and ``project:weakness:second_library``.
   * - Z4
     - With the second library the margin is 54.7° at ff −30 °C, span top,
       and the two libraries put the fastest cold crossover at 46.8 MHz and
       26.7 MHz.
     - minor
     - Already listed. A tail current that falls at −30 °C, emulated with
       an ideal sink of 0.6 µA, gave 62.9° there.
     - ``project:weakness:second_library``.


Review of the first widened span
--------------------------------

The span study first chose 1.03 V to 1.33 V with the fixed 2 µA tail, N1 and
N2 re-centred to 1.34/3.5, and nothing else changed. One reviewer with no
part in it, given the plan and the change with the converter's rendered
schematic, reproduced the change's phase margin (55.25° against 55.2° at
ff −30 °C, span top), bandwidth, tail margin, Iout and supply figures in
decks of its own, and then worked the loop under mismatch and with the
junctions of a layout (A1 to A5). The change was withdrawn, the tail was
made to rise with temperature and the span was chosen again (Input span in
the design study).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ff −30 °C, span top the margin of 55.25° fell to 49.4° at the
       least of 30 mismatch samples (12 of them under 55°), and to 48.2°
       with 0.5 µm of diffusion on every finger. Each femtofarad on N1's
       drain cost about 0.9°. A choice resting on 0.25° of margin cannot
       survive the layout.
     - serious
     - The tail P9 is fed from N7, whose gate is at VBIAS, over the diode N8,
       so the tail and gm1 rise with temperature and the cold tops gain
       margin. The span is chosen again with the new tail, and the chosen
       span is run with diffusion and under mismatch.
     - ``make span`` with ``--robustness`` at 1.05 V to 1.40 V: every one of
       30 samples keeps 56.5° or more at ff −30 °C, span top. With 0.5 µm of
       diffusion the margin there is 53.7° (B1).
   * - A2
     - At ss −30 °C, span top the gain margin was only 4.5 dB, and over 30
       mismatch samples the margin fell to 30.4° (11 under 55°) with 2.2 dB
       of gain margin, because the loop gain stays within 2.3 dB of unity
       from 42 MHz to 75 MHz above the nulling zero.
     - serious
     - The same new tail, which lowers gm1 and the loop gain at the cold
       corners.
     - The same robustness run: 81.4° and 10.3 dB at the least of 30
       samples at ss −30 °C, span top.
   * - A3
     - At tt 130 °C, span bottom the bandwidth of 6.05 MHz fell to 5.48 MHz
       at the least of 30 samples, with 14 of them under the 6 MHz budget.
     - minor
     - The new tail raises gm1 at 130 °C, and the bottom moved to 1.05 V
       under the inversion condition of A4.
     - The robustness run: 6.22 MHz at the least of 30 samples at ss 130 °C,
       span bottom (B2).
   * - A4
     - N2's overdrive of 0.1 V over the model's threshold, taken as strong
       inversion, leaves N2 at gm/Id = 12.5 V⁻¹ at the ss −30 °C bottom, in
       moderate inversion. The tail's margin vds − vdsat hides a fall of
       gm/gds from 185 to 65 at the top.
     - minor
     - The condition is now the plan's own, N2's gate at least 0.15 V over
       its constant-current threshold of the device table at every corner,
       which puts the bottom at 1.05 V. The linearity bench still decides the
       square-law error. The tail keeps the vds − vdsat margin, and with the
       new tail P9 runs in weak inversion at 0.6 µA to 4.7 µA.
     - ``make span`` (the N2−Vtn column and its condition).
   * - A5
     - The mirror row and the other budgets were not run again at the new
       drains. At P4's drain of 1.33 V and P5's of 1.18 V the mirror's
       systematic error rose by 0.03 to 0.06 points, and |mean| + 3.7σ came
       to 1.35 % and 1.36 % at the −30 °C corners on the schematic, inside
       the 1.5 % target.
     - minor
     - Every binding row is measured again by signoff at the chosen point,
       and the design study reports every budget.
     - ``signoff run`` in CI (spec:mirror_ratio on the extracted cell), and
       the design study's budget table.

Review of the tail that rises with temperature
----------------------------------------------

The tail of A1 and A2 (N7 at VBIAS over the diode N8, mirrored 3:6 by P11
and P9) and the span chosen with it, 1.05 V to 1.40 V with N1 and N2 at
1.30/3.5, were worked through by one more reviewer with no part in them,
given the plan and the change with the converter's rendered schematic. In
about 1500 decks of its own it reproduced the least phase margin (59.9° at
tt, span top), the least bandwidth (6.74 MHz at ss 130 °C, bottom), the
tail's headroom, N2's distance from its threshold, Iout at the top, the swing
and the supply current. Four forced starting states and supply and IBIAS
ramps of 1 µs and 100 µs found no second operating point, and the Miller
capacitor's largest current under the triangle is 0.092 µA against the least
tail of 0.370 µA over 30 samples, so the first stage does not slew (B1 to
B5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With 0.5 µm of diffusion on every finger the phase margin at
       ff −30 °C, span top is 53.7°, and 51.9° at the least of 30 samples.
       At tt, span top it is 55.4°, and the crossing ff 130 °C on 3.0 V gave
       53.6°. Mismatch alone keeps every sample above 55°. A 1.33 V top
       restores 56.2° at mean − 3σ with diffusion.
     - serious
     - Not made here. The span keeps the span study's conditions, which
       hold the nominal schematic. 0.5 µm on each side of every
       finger is more diffusion than the drawn cells give, so the converter's
       extracted layout decides, and the top or the compensation is changed
       then if the margin is short.
     - ``make span`` with ``--robustness`` (53.7° at ff −30 °C, span top)
       and ``project:review:B1``.
   * - B2
     - The bandwidth at ss 130 °C, span bottom is 6.74 MHz nominal, but
       6.26 MHz at the least of 30 samples and about 5.87 MHz at mean −
       3.7σ, under the 6 MHz budget and above the 5 MHz row. The tail is
       least there among the 130 °C corners (1.94 µA), because VBIAS stops
       short at ss 130 °C on 3.0 V.
     - minor
     - The bottom stays at 1.05 V, set by N2's threshold condition. The
       sampled bandwidth is reported with the span.
     - The robustness run (6.22 MHz at the least of 30 samples) and
       ``project:review:B2``.
   * - B3
     - The tail's σ over 30 samples is 9.7 % at ss −30 °C and about 3 % at
       130 °C, from P11, P9, N7, N8 and the VBIAS path. It moves the phase
       margin by about 0.2° and the cold bandwidth by about 0.2 MHz.
     - minor
     - Not made here. Four times the gate area for P11 and P9 and twice for
       N7 and N8 would halve it.
     - ``project:review:B3``.
   * - B4
     - At 130 °C the tail follows VDD, by 53 % from 3.0 V to 3.6 V at ss,
       because VBIAS does. P10 leaves saturation at tt 130 °C on 3.3 V as
       well (−16 mV), not only at ss 130 °C on 3.0 V. P9's least headroom is
       0.229 V at ss 130 °C, span top, not at ss −30 °C.
     - minor
     - At the supply extremes the reviewer's phase margin stayed at 59.7° or
       more and the bandwidth at 6.90 MHz or more, except the crossing of
       B1. The crossings are run with the shortest bench outside CI.
     - ``project:crossings`` and ``project:review:B4``.
   * - B5
     - The change did not report N1's triode margin or its conductance at
       the new top, and described gm1 as held over temperature, though it
       rises 2.3 times from −30 °C to 130 °C at tt.
     - minor
     - The seven-corner table of the design study reports N1's vdsat
       against the top and gN1, and the tail is described as one that rises
       with temperature.
     - The design study's seven-corner table.

The reviewer also saw the closed-loop transfer peak by 4 dB to 8 dB in its
own decks, which the project's ac bench, swept to 1 GHz, does not show. That
was not examined further here.
