Amplifier and loop
==================

The amplifier forces N1's drain (D1) to VIN. The first stage is the PMOS pair
P1/P2 with P1 at VIN, P2 at D1 and the NMOS mirror N3/N4 as its load. Its
tail P9 copies the current of N7, whose gate is at VBIAS, over the diode N8
through P11 (Core and generator cells, Tail), so it rises with temperature.
At the span top it carries 0.47 µA at ss −30 °C, 1.56 µA at tt and 3.75 µA at
ff 130 °C. The first stage's output X drives N5, whose drain is the gate node G1
of the output mirror's P3 to P5. A MIM Miller capacitor from G1 in series
with a triode NMOS nulling device to X compensates the loop. Every part is
drawn by the library's own primitives, and the whole converter is rendered as
one schematic, views/vi_converter.spice.

The loop, tail, start-up and capacitor figures in this document are those of
the chosen point, over the 1.05 V to 1.40 V span with N1 and N2 at 1.30/3.5.
They come from ``make loop`` and ``make startup`` at commit 3343797 and from
views/miller.csv, unless another run is named. The loop figures are those of
the converter's schematic, views/vi_converter.spice, and Diffusion and the
second library says how the margin fares with the drawn cells.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Row
     - Size (µm)
     - Area (µm²)
     - Ring
   * - input_pair
     - P1 (A) and P2 (B), 4 fingers each of a 0.6/1 PMOS
     - ``DABBAD`` over ``DBAABD``
     - 12.87 × 6.65
     - 85.6
     - n tap on VDD
   * - load_mirror
     - N3 (diode) and N4, one 1/1 NMOS finger each
     - ``DABD``
     - 7.85 × 3.38
     - 26.5
     - p tap on VSS
   * - driver
     - N5, 2 fingers of a 10/1 NMOS
     - ``DAAD``
     - 7.30 × 12.38
     - 90.4
     - p tap on VSS
   * - nulling
     - one 2.8/1 NMOS finger, gate at VBIAS
     - ``DAD``
     - 7.12 × 5.18
     - 36.9
     - p tap on VSS
   * - miller
     - MIM capacitor, 19.1 µm square plate, top plate on G1
     - none
     - 19.38 × 20.04
     - 388.4
     - none

P8, the IBIAS diode, sits in the bias mirror of the vbias_generator cell, and
the tail P9 in the tail_mirror cell (Core and generator cells). The sizes
and areas are the bounding boxes of the GDS files that ``make layouts``
writes and the ``area_um2`` figures of the signoff run of commit 3343797, in
which every cell above passes DRC, LVS and extraction. The Miller capacitor
uses metal 3 and metal 4 alone, so that the converter's layout can place it
over the output mirror.
The ring rule holds every cell with devices to its body net, and
``rules/cells.toml`` declares the capacitor as a cell with no devices
(Guard-ring rule).

.. list-table::
   :header-rows: 1

   * - Net
     - Joins
   * - TAIL
     - the drain of P9 and the sources of P1 and P2
   * - M
     - the drains of P1 and N3, the gates of N3 and N4
   * - X
     - the drains of P2 and N4, the gate of N5, the nulling device
   * - Z
     - the nulling device and the Miller capacitor's bottom plate
   * - G1
     - the drain of N5, the gates of P3 to P5, the Miller capacitor's top plate
   * - D1
     - the drains of N1 and P4, the gate of P2
   * - VBIAS
     - the generator's output, the gates of N1, N7 and the nulling device

Converter schematic
-------------------

``blocks/vi_converter/converter.py`` renders the converter from the records
of design.py: every cell's subcircuit, rendered by its primitive's template,
and the top subcircuit ``vi_converter VDD VSS VIN IBIAS IOUT``, which places
one instance of each cell. N2's gate is at VIN, as in the paper. ``make``
writes it to build/views/vi_converter.spice, and views/vi_converter.spice is
the committed copy, compared with the built one by signoff's rebuilt check.
signoff/vi_converter.toml lists the converter with this schematic and no
layout yet.

The benches place the same netlist. The loop bench renders it with P2's gate
on a port of its own (SENSE), so that the loop can be broken between D1 and
P2's gate, and the study can render it with VBIAS on a port held by an ideal
source. At the corners whose limits set a low or high cap, the Miller plate
is scaled by the kit's MIM factor (0.8807 at ff, 1.1268 at ss), as in the
operating-point study.

Sizing
------

The study chose P1/P2 at 2/1, N5 at 20/1 and a 3/1 nulling device. Drawn as
primitives, these changed as follows. The changes were made and measured with
the loop bench at the first choice (span 1.05 V to 1.25 V, N1 and N2 at
1.39/3.5, a fixed 2 µA tail), and the figures in this list belong to it.

* **Pair.** Four fingers of 0.5/1 gave 4 % less gm1 than one 2/1 finger in
  the kit's combined library, because 0.5 µm and 2 µm fall in different
  width bins there, and the least closed-loop bandwidth fell to 5.72 MHz. A
  0.6 µm finger brought gm1 to within 2 % of the one-finger value at the hot
  span bottoms. P2's gate, 2.4 µm² in all, adds 3.3 fF to D1.
* **N5.** Four fingers of 5/1 lost 5 % of gm5 and 2° at ff −30 °C, span top.
  Two fingers of 10/1 stay within 2 % of one 20/1 finger.
* **Nulling device.** With the wider pair the 3/1 device kept 58.3° at
  ff −30 °C, span top with 0.5 µm of diffusion on every finger, and a 2.8/1
  device 60.8°.

At the chosen point the 2.8/1 device measures 3.83 kΩ (ff 130 °C, span
bottom) to 9.74 kΩ (ss −30 °C, span top) in the loop bench.

A 0.2 pF MIM capacitor from VBIAS to VSS was tried at the first choice and
taken out again. The generator's 0.9/20 diode leaves VBIAS at about 100 kΩ,
and N1's gate-drain capacitance and the nulling device's gate couple D1 and X
into it. The capacitor raised the crossover at the −30 °C span tops, but it
added no margin and cost 2° to 7° in the checks with diffusion and with the
kit's second library (review cases Y1 to Y3 in the design review table).

The pair and N3/N4 are sized for gm1 and for the poles of D1 and of the
N3/N4 mirror, not for offset. The mirror pole, gm(N3) over the gate
capacitance of N3 and N4 and the drain capacitance of N3 and P1, lies at
198 MHz (ss −30 °C, span top) to 621 MHz (ff 130 °C, span bottom), and the
crossover reaches at most 0.106 of it. tests/test_loop_bench.py holds that
estimate, without P1, within 15 % of the pole of the diode node's impedance
in an AC run (618 MHz against 567 MHz at ff −30 °C and 1 µA, the test's
cases run once at commit 3343797). The offset over 30 samples at tt
(views/input_pair.csv, the pair's bench with the 1.57 µA tail of tt,
mid-span, and the gates at 1.225 V) has a mean of +0.925 mV and a sigma of
10.46 mV, against 10.95 mV from √2 × 12 mV·µm over the root of each device's
2.4 µm² of gate. The offset moves Ires and G by a constant and adds no
linearity error.

Loop bench
----------

``make loop`` renders blocks/vi_converter/templates/study/loop.sp around the
converter's schematic at the seven corners and at the bottom, middle and top
of the span, each case in its own run folder (build/loop/<corner>/<point>).
The supply is the corner's VDD, IBIAS is an ideal 10 µA sink, VIN an ideal
source and IOUT is held at the middle of the span (1.225 V). The open form
breaks the loop between D1 and P2's gate and measures the return ratio by
Middlebrook's double injection. A third AC run of the same deck grounds G1
through a 1 F capacitor, which is 1e-30 F during the first two runs, and
drives a current into D1, so that D1's impedance is taken with P4 idle and
P2's gate on the node. That impedance is no single pole, because the load through VBIAS and
through P2 changes with frequency, so N1's drain pole is taken as the single
pole that lags as much as D1's impedance does at the crossover. Holding the
crossover to half of it holds that lag to 26.6°. The closed form reads
Iout/VIN. The command prints a line for each case and exits 1 unless every
case has at least 55° of phase margin and the fastest case crosses over at no
more than half of the split G1 pole and of N1's drain pole.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - crossover, phase margin
     - last fall of the return ratio through 1 (``bayline.measure.crossover``)
   * - gain margin
     - 1/\|T\| where the phase of T first reaches −180°
       (``bayline.measure.gain_margin``)
   * - closed-loop bandwidth
     - first fall of Iout/VIN 3 dB under its value at 10 Hz
   * - split G1 pole
     - (gm3 + gm5)·Cc/(2π(Cx·Cg1 + Cc(Cx + Cg1))), with Cg1 the gate
       capacitance of P3 to P5 and the drain capacitance of P3 and N5, and
       Cx the gate capacitance of N5 and the drain capacitance of N4 and P2
   * - N1's drain pole
     - crossover / tan(lag), with the lag of D1's impedance at the crossover,
       G1 at AC ground
   * - N3/N4 mirror pole
     - gm(N3) over the gate capacitance of N3 and N4 and the drain
       capacitance of N3 and P1

tests/test_loop_bench.py runs ss −30 °C, span top and measures D1's
impedance again in a deck of its own, where G1 is held by a source at the
voltage of the closed loop's operating point, and requires the two lags at
the crossover to agree within 0.05°. The same file holds the G1 pole
estimate with P3 alone on G1 against the pole of G1's impedance in an AC run,
within 15 %. D1's pole is measured rather than estimated from the op-point
capacitances of the kit's model, which leave out the load that VBIAS puts on
D1 through N1's gate. At ff −30 °C, span top D1 lags by
26.5° at the crossover, as a single pole at 65.8 MHz would, about 13 fF on
N1's 5.3 µS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Crossover (MHz)
     - Margin
     - Gain margin (dB)
     - −3 dB (MHz)
     - fc / G1 pole
     - fc / D1 pole
   * - tt
     - bottom
     - 7.50
     - 78.1°
     - 25.0
     - 11.58
     - 0.090
     - 0.112
   * - tt
     - middle
     - 12.44
     - 71.0°
     - 20.1
     - 22.09
     - 0.145
     - 0.193
   * - tt
     - top
     - 21.15
     - 59.9°
     - 14.5
     - 35.40
     - 0.242
     - 0.299
   * - tt −30 °C
     - bottom
     - 8.19
     - 83.9°
     - 21.0
     - 12.26
     - 0.080
     - 0.153
   * - tt −30 °C
     - middle
     - 15.43
     - 79.7°
     - 15.4
     - 25.95
     - 0.148
     - 0.275
   * - tt −30 °C
     - top
     - 24.82
     - 73.2°
     - 11.8
     - 38.66
     - 0.236
     - 0.426
   * - tt 130 °C
     - bottom
     - 5.97
     - 76.5°
     - 20.3
     - 9.05
     - 0.101
     - 0.057
   * - tt 130 °C
     - middle
     - 8.04
     - 72.5°
     - 18.3
     - 13.74
     - 0.130
     - 0.088
   * - tt 130 °C
     - top
     - 11.39
     - 65.9°
     - 15.4
     - 20.83
     - 0.178
     - 0.132
   * - ss −30 °C
     - bottom
     - 5.75
     - 88.5°
     - 21.3
     - 8.17
     - 0.057
     - 0.112
   * - ss −30 °C
     - middle
     - 11.09
     - 87.1°
     - 15.7
     - 20.89
     - 0.109
     - 0.222
   * - ss −30 °C
     - top
     - 18.25
     - 84.2°
     - 12.2
     - 33.38
     - 0.178
     - 0.354
   * - ss 130 °C
     - bottom
     - 4.64
     - 79.4°
     - 22.0
     - 6.74
     - 0.088
     - 0.034
   * - ss 130 °C
     - middle
     - 6.74
     - 75.1°
     - 19.4
     - 11.56
     - 0.122
     - 0.059
   * - ss 130 °C
     - top
     - 10.48
     - 66.8°
     - 15.5
     - 19.33
     - 0.185
     - 0.108
   * - ff −30 °C
     - bottom
     - 11.40
     - 78.7°
     - 20.4
     - 17.46
     - 0.109
     - 0.196
   * - ff −30 °C
     - middle
     - 21.04
     - 71.8°
     - 14.7
     - 32.08
     - 0.198
     - 0.323
   * - ff −30 °C
     - top
     - 32.83
     - 61.1°
     - 10.9
     - 45.50
     - 0.306
     - 0.499
   * - ff 130 °C
     - bottom
     - 7.49
     - 73.1°
     - 18.7
     - 12.22
     - 0.122
     - 0.088
   * - ff 130 °C
     - middle
     - 9.94
     - 68.6°
     - 16.7
     - 17.72
     - 0.154
     - 0.125
   * - ff 130 °C
     - top
     - 13.90
     - 61.6°
     - 13.8
     - 25.64
     - 0.209
     - 0.169

The least phase margin is 59.9° at tt, span top, and the least gain margin
10.9 dB at ff −30 °C, span top. The crossover runs from 4.64 MHz (ss 130 °C,
bottom) to 32.83 MHz (ff −30 °C, top), and at that fastest case it lies at
0.306 of the split G1 pole (107.4 MHz) and 0.499 of N1's drain pole
(65.8 MHz), the greatest share of either pole over the 21 cases. The least
closed-loop bandwidth is 6.74 MHz at ss 130 °C, span bottom, and no case
peaks by more than 0.06 dB (ff 130 °C, top). Iout at the span top runs from
80.8 µA (ss 130 °C) to 112.2 µA (ff −30 °C), as in the signoff run of commit
3343797.

Margins under mismatch
----------------------

The whole converter was run with 30 mismatch samples (the kit's mismatch
sections, seeds 1 to 30) at the two −30 °C span tops by ``make study``
(Operating-point study, Mismatch) and at every span top and bottom by the
span study's robustness run (Operating-point study, Input span).

.. list-table::
   :header-rows: 1

   * - Case
     - Least margin
     - Mean − 3σ
     - Crossover (MHz)
   * - ss −30 °C, top
     - 81.4°
     - 80.1°
     - 15.6 to 23.8
   * - ff −30 °C, top
     - 56.5°
     - 55.8°
     - 29.1 to 39.4

Every sample keeps 55°. At tt, span top the least of the robustness run's
samples keeps 57.3° with 13.4 dB of gain margin, and the least closed-loop
bandwidth of its samples is 6.22 MHz at ss 130 °C, span bottom. The
half-pole rule is held on the nominal cases only, and N1's drain pole share
at ff −30 °C, span top is 0.499 with nothing to spare, so the spread is
listed as ``project:weakness:loop_mismatch``. The gain margin, which no limit
of the plan holds, is listed as ``project:weakness:gain_margin``.

Diffusion and the second library
--------------------------------

Two checks of the plan were run on the chosen point with the span study's
benches: 0.5 µm of drain and source diffusion on every finger (the
``diffusion`` option, in the robustness run), and the kit's libs.tech/ngspice
library in place of libs.tech/combined at the seven corners (Operating-point
study, Input span and The kit's other library).

.. list-table::
   :header-rows: 1

   * - Check
     - Margin, tt, top
     - Margin, ff −30 °C, top
     - Bandwidth, ss 130 °C, bottom (MHz)
   * - schematic (``make loop``)
     - 59.9°
     - 61.1°
     - 6.74
   * - 0.5 µm of diffusion
     - 55.4°
     - 53.7°
     - 6.82
   * - second library
     - 57.1°
     - 52.9°
     - 5.72

With diffusion the margin at ff −30 °C, span top falls to 53.7°, under the
55° budget (``project:review:B1``). With the second library the margin
there falls to 52.9°, the crossover reaches 0.647 of N1's drain pole, past
the half-pole rule, and the least bandwidth is 5.72 MHz, under the 6 MHz
budget and above the 5 MHz row. These misses are listed as
``project:weakness:second_library``. With the cells' extracted netlists the
margin at the span tops fails the 55° budget, because the drawn output mirror
loads D1 and G1. The margins in this document hold on the schematic only
(``project:review:V3``).

Against the study's loop model
------------------------------

The plan's loop model with an ideal first stage (shared/studies/loop_model.py)
was run at two cases with this bench's gm1, nulling resistance, Miller
capacitance and VBIAS, at commit 3343797. At ss 130 °C, span bottom it gave
4.58 MHz and 80.4°, against 4.64 MHz and 79.4° from the bench, and
tests/test_loop_bench.py keeps that run as a fixture. At ff −30 °C, span top
it gave 34.28 MHz and 49.9°, against 32.83 MHz and 61.1°. The model loads D1
with a fixed 14.7 fF and G1 with 55 fF of wiring, and puts its first-stage
pole at 1.5 MΩ and 50 fF. With ``--cv1 1e-18``, which takes the load off D1,
it gave 42.83 MHz and 66.2°. The two runs bracket the bench's margin. With
the model's D1 load the crossover comes within 5 % but the margin is 11.2°
lower, and without it the margin is 5.1° higher but the crossover 30 %
higher.

Start-up
--------

``make startup`` ramps VDD from 0 V to the corner's value in 10 µs at
ss −30 °C and at ff 130 °C, with IBIAS, VIN and IOUT's voltage present from
the start, and runs for 30 µs with 10 ns steps. It compares Iout, VBIAS, D1
and G1 at the end with the DC operating point at the full supply, and takes
the settling time as the last moment at which Iout lies outside 1 % of its
operating point. A case holds when Iout ends within 0.1 % and each node
within 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Iout (µA)
     - Iout at the end
     - Settled (µs)
   * - ss −30 °C
     - bottom
     - 89.82
     - −0.0000 %
     - 10.01
   * - ss −30 °C
     - middle
     - 95.95
     - −0.0000 %
     - 9.43
   * - ss −30 °C
     - top
     - 103.33
     - −0.0001 %
     - 9.44
   * - ff 130 °C
     - bottom
     - 82.54
     - −0.0000 %
     - 9.19
   * - ff 130 °C
     - middle
     - 92.81
     - −0.0002 %
     - 9.25
   * - ff 130 °C
     - top
     - 102.48
     - +0.0000 %
     - 9.29

The converter reached its operating point in every case. The largest node
error at the end is 0.004 mV (D1 at ff 130 °C, middle). Iout follows the
supply as it rises and enters the 1 % band between 9.19 µs and 10.01 µs,
about when the ramp ends at 10 µs.

Miller capacitor at its bias
----------------------------

G1 − X, the voltage across the Miller capacitor, runs from −0.332 V
(ss −30 °C, span top) to +0.611 V (ff 130 °C, span bottom).
``make characterisation`` takes it from the operating point of every corner
and span point and measures the drawn 19.1 µm plate there, with the kit's
MIM section of the corner, into views/miller.csv.

.. list-table::
   :header-rows: 1

   * - Corners
     - Kit section
     - G1 − X (V)
     - C (pF)
     - Scaled plate, tt (pF)
   * - tt at −30, 27 and 130 °C
     - tt
     - +0.038 to +0.262
     - 0.74113
     - 0.74113
   * - ss −30 °C and 130 °C
     - hh
     - −0.332 to +0.005
     - 0.83453
     - 0.83395
   * - ff −30 °C and 130 °C
     - ll
     - +0.414 to +0.611
     - 0.65311
     - 0.65305

The capacitance does not move with the bias at any corner, because the MIM
has no voltage dependence in the kit's model, so the depletion of a MOS
capacitor in review case T2 does not arise. The plate that the schematic
benches scale by the kit's factor gives the corner's capacitance within
0.07 %.
