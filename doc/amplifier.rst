Amplifier and loop
==================

The amplifier forces N1's drain (D1) to VIN. The first stage is the PMOS pair
P1/P2 on a 2 µA tail from P9, with P1 at VIN, P2 at D1 and the NMOS mirror
N3/N4 as its load. Its output X drives N5, whose drain is the gate node G1 of
the output mirror's P3 to P5. A MIM Miller capacitor from G1 in series with a
triode NMOS nulling device to X compensates the loop. Every part is drawn by
the library's own primitives, and the whole converter is rendered as one
schematic, views/vi_converter.spice.

Every loop, start-up and capacitor figure in this document comes from
``make loop``, ``make startup`` and ``make characterisation`` on the commit
that adds this document, unless another run is named. Those runs were made
over the 1.05 V to 1.25 V span with N1 and N2 at 1.39/3.5 and a fixed 2 µA
tail. The span study then widened the span to 1.05 V to 1.40 V and fed the
tail from N7 and N8 through P11 and P9 (Core and generator cells, Tail), so
that it rises with temperature. The loop at that point is given in the
operating-point study (Input span).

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
the tail P9 in the tail_mirror cell (Core and generator cells). The sizes and areas are the
bounding boxes of the GDS files that ``make layouts`` writes and the
``area_um2`` figures of ``signoff run``, in which every cell above passes
DRC, LVS and extraction. The Miller capacitor uses metal 3 and metal 4
alone, so that the converter's layout can place it over the output mirror.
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
     - the generator's output, the gates of N1 and of the nulling device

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
primitives, these changed as follows.

* **Pair.** Four fingers of 0.5/1 gave 4 % less gm1 than one 2/1 finger in
  the kit's combined library, because 0.5 µm and 2 µm fall in different
  width bins there. The least closed-loop bandwidth (tt 130 °C, span bottom)
  then fell to 5.72 MHz, under the 6 MHz that the budget asks of the
  schematic. A 0.6 µm finger restores gm1 to within 2 % of the study's at
  the hot span bottoms (10.58 µS against 10.35 µS at tt 130 °C) and raises
  it by 4.3 % at ff −30 °C, span top. P2's gate, 2.4 µm² in all, adds
  3.3 fF to D1.
* **N5.** Four fingers of 5/1 lost 5 % of gm5 and 2° at ff −30 °C, span top.
  Two fingers of 10/1 stay within 2 % of one 20/1 finger.
* **Nulling device.** With the wider pair the 3/1 device kept 64.4° at
  ff −30 °C, span top, and 58.3° with 0.5 µm of diffusion on every finger.
  A 2.8/1 device, 3.9 kΩ to 10.0 kΩ over the corners, gives 67.0° and
  60.8°, with the least bandwidth at 6.16 MHz.

A 0.2 pF MIM capacitor from VBIAS to VSS was tried and taken out again. The
generator's 0.9/20 diode leaves VBIAS at about 100 kΩ, and N1's gate-drain
capacitance and the nulling device's gate couple D1 and X into it. The
capacitor removed that load from D1 and so raised the crossover at the
−30 °C span tops to 50 MHz to 58 MHz, but it added no margin and cost 2° to
7° in the checks with diffusion and with the kit's second library (review
cases Y1 to Y3 in the design review table).

The pair and N3/N4 are sized for gm1 and for the poles of D1 and of the
N3/N4 mirror, not for offset. The mirror pole, gm(N3) over the gate
capacitance of N3 and N4 and the drain capacitance of N3 and P1, lies at
393 MHz to 617 MHz. tests/test_loop_bench.py holds that estimate, without
P1, within 15 % of the pole of the diode node's impedance in an AC run
(618 MHz against 567 MHz at ff −30 °C and 1 µA). The offset over 30 samples at tt (views/input_pair.csv,
the pair's bench with a 2 µA tail and the gates at 1.15 V) has a mean of
+0.94 mV and a sigma of 10.47 mV, against 10.95 mV from √2 × 12 mV·µm over
the root of each device's 2.4 µm² of gate. The offset moves Ires and G by a
constant and adds no linearity error.

Loop bench
----------

``make loop`` renders blocks/vi_converter/templates/study/loop.sp around the
converter's schematic at the seven corners and at the bottom, middle and top
of the span, each case in its own run folder (build/loop/<corner>/<point>).
The supply is the corner's VDD, IBIAS is an ideal 10 µA sink, VIN an ideal
source and IOUT is held at the middle of the span. The open form breaks the
loop between D1 and P2's gate and measures the return ratio by Middlebrook's
double injection. A third AC run of the same deck grounds G1 through a 1 F
capacitor, which is 1e-30 F during the first two runs, and drives a current
into D1, so that D1's impedance is taken with P4 idle and P2's gate on the
node. That impedance is no single pole, because the load through VBIAS and
through P2 changes with frequency, so N1's drain pole is taken as the single
pole that lags as much as D1's impedance does at the crossover. Holding the
crossover to half of it holds that lag to 26.6°. The closed form reads Iout/VIN. The command prints a line for each
case and exits 1 unless every case has at least 55° of phase margin and the
fastest case crosses over at no more than half of the split G1 pole and of
N1's drain pole.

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

tests/test_loop_bench.py runs the fastest case and measures D1's impedance
again in a deck of its own, where G1 is held by a source at the voltage of the
closed loop's operating point. The two lags at the crossover agree within
0.05°. The same file holds the G1 pole estimate with P3 alone on G1 against
the pole of G1's impedance in an AC run, within 15 %. D1's pole is measured
rather than estimated from the op-point capacitances of the kit's model,
which sum to 4.6 fF with P2's gate at ff −30 °C, span top, while the load
through VBIAS makes the node lag as a pole at about 90 MHz would, about
17 fF on its 10 µS.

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
     - 8.31
     - 77.6°
     - 24.6
     - 12.78
     - 0.095
     - 0.125
   * - tt
     - middle
     - 10.95
     - 74.0°
     - 22.0
     - 18.48
     - 0.123
     - 0.170
   * - tt
     - top
     - 14.81
     - 69.3°
     - 19.0
     - 25.75
     - 0.164
     - 0.222
   * - tt −30 °C
     - bottom
     - 17.25
     - 85.2°
     - 13.7
     - 19.65
     - 0.161
     - 0.241
   * - tt −30 °C
     - middle
     - 26.16
     - 84.0°
     - 10.5
     - 26.66
     - 0.241
     - 0.318
   * - tt −30 °C
     - top
     - 41.19
     - 78.2°
     - 7.7
     - 31.97
     - 0.377
     - 0.437
   * - tt 130 °C
     - bottom
     - 4.37
     - 80.4°
     - 23.4
     - 6.16
     - 0.071
     - 0.043
   * - tt 130 °C
     - middle
     - 5.16
     - 78.8°
     - 22.4
     - 7.91
     - 0.081
     - 0.056
   * - tt 130 °C
     - top
     - 6.17
     - 76.7°
     - 21.1
     - 10.37
     - 0.095
     - 0.073
   * - ss −30 °C
     - bottom
     - 15.34
     - 93.8°
     - 12.0
     - 15.27
     - 0.146
     - 0.221
   * - ss −30 °C
     - middle
     - 24.89
     - 94.9°
     - 8.8
     - 21.88
     - 0.235
     - 0.299
   * - ss −30 °C
     - top
     - 46.80
     - 85.6°
     - 6.0
     - 27.14
     - 0.439
     - 0.447
   * - ss 130 °C
     - bottom
     - 4.48
     - 80.5°
     - 23.2
     - 6.40
     - 0.081
     - 0.033
   * - ss 130 °C
     - middle
     - 5.49
     - 78.6°
     - 21.9
     - 8.67
     - 0.097
     - 0.045
   * - ss 130 °C
     - top
     - 6.88
     - 75.8°
     - 20.1
     - 11.98
     - 0.118
     - 0.062
   * - ff −30 °C
     - bottom
     - 19.98
     - 77.9°
     - 14.9
     - 24.95
     - 0.183
     - 0.262
   * - ff −30 °C
     - middle
     - 29.35
     - 74.2°
     - 11.6
     - 32.53
     - 0.266
     - 0.341
   * - ff −30 °C
     - top
     - 42.78
     - 67.0°
     - 8.8
     - 37.84
     - 0.385
     - 0.461
   * - ff 130 °C
     - bottom
     - 4.99
     - 78.5°
     - 22.5
     - 7.42
     - 0.078
     - 0.066
   * - ff 130 °C
     - middle
     - 5.86
     - 76.6°
     - 21.5
     - 9.44
     - 0.089
     - 0.084
   * - ff 130 °C
     - top
     - 6.96
     - 74.2°
     - 20.2
     - 12.15
     - 0.103
     - 0.105

The least phase margin is 67.0° at ff −30 °C, span top, and the least gain
margin 6.0 dB at ss −30 °C, span top. The crossover runs
from 4.37 MHz (tt 130 °C, bottom) to 46.80 MHz (ss −30 °C, top), and at that
fastest case it lies at 0.439 of the split G1 pole (106.5 MHz) and 0.447 of
N1's drain pole (104.7 MHz, a lag of 24.1°). The greatest share of N1's drain
pole, 0.461, is at ff −30 °C, span top. The least closed-loop bandwidth is
6.16 MHz at tt 130 °C, span bottom, and no case peaks by more than 0.01 dB.
Iout at the span top runs from 80.6 µA (ss 130 °C) to 112.4 µA (ff −30 °C),
as in the operating-point study, because none of the changes moves the DC
point.

Margins under mismatch
----------------------

The two fastest cases were run with 30 mismatch samples (the kit's mismatch
sections, seeds 1 to 30), the decks of the operating-point study's margin
step, once on the commit that adds this document.

.. list-table::
   :header-rows: 1

   * - Case
     - Least margin
     - Mean − 3σ
     - Least gain margin (dB)
     - Crossover (MHz)
     - Greatest fc / G1 pole
     - Greatest fc / D1 pole
   * - ss −30 °C, top
     - 56.2°
     - 60.7°
     - 3.6
     - 35.3 to 83.6
     - 0.793
     - 0.658
   * - ff −30 °C, top
     - 64.7°
     - 63.2°
     - 6.9
     - 36.9 to 52.8
     - 0.480
     - 0.528

Every one of these samples keeps 55°, and ff −30 °C, span top keeps 63.2°
at mean − 3σ. At ss −30 °C, span top the crossover moves by more than a
factor of two, passes half of both poles in some samples, and the gain
margin falls to 3.6 dB. A second review ran 330 samples there (seeds 1000
to 1329), and the loop bench gave the same figures for its two worst: seed
1176 has 51.8° at an 89.3 MHz crossover and 3.3 dB of gain margin, under
the 55° of the plan, and seed 1068 has 60.3° and 3.8 dB. In both, VBIAS is
about 20 mV low and the nulling device's threshold high, so its resistance
is 11.9 kΩ instead of 10.0 kΩ. There the loop gain above the
nulling zero, gm1·Rz·gm5/(gm3 + gm5)·gm4/gN1, is about 2, and it is 1.5 at
ff −30 °C, so the loop gain stays near 0 dB over a wide band and a small
change of gain moves the crossover far along it. The half-pole rule is held
on the nominal cases, and the spread is listed as
``project:weakness:loop_mismatch``, with seed 1176 as a listed miss, and the
gain margin, which no limit of the plan holds, as
``project:weakness:gain_margin``. The reviewer's decks with a kit poly
resistor (res_high_po, 0.69/15, 7.6 kΩ at tt) in place of the nulling device
and an 18.6 µm Miller plate kept 64.0° and 9.5 dB over the 21 cases and
78.6° and 8.6 dB over the 330 samples. The library has no resistor
primitive, so that change was not made here. A gm1 that holds over
temperature, or a smaller Rz with a larger Miller capacitor, are the other
levers, and the span study sizes the first stage and the compensation
again.

Diffusion and the second library
--------------------------------

Two checks of the plan were run once with the loop bench on the commit that
adds this document, not kept in the project: 0.5 µm of drain and source
diffusion on every finger (the ``diffusion`` option), and the kit's
libs.tech/ngspice library in place of libs.tech/combined at ff −30 °C,
ss −30 °C and the 130 °C span bottoms.

.. list-table::
   :header-rows: 1

   * - Check
     - Least margin
     - Least bandwidth (MHz)
     - Fastest crossover (MHz)
     - fc / G1 pole, fc / D1 pole there
   * - schematic (``make loop``)
     - 67.0° (ff −30 °C, top)
     - 6.16
     - 46.8 (ss −30 °C, top)
     - 0.439, 0.447
   * - 0.5 µm of diffusion
     - 60.8° (ff −30 °C, top)
     - 6.21
     - 41.8 (ss −30 °C, top)
     - 0.393, 0.602
   * - second library
     - 54.8° (ff −30 °C, top)
     - 6.13
     - 64.4 (ff −30 °C, top)
     - 0.604, 0.627

With diffusion the margin holds, and D1 lags by 31° at the crossover, so the
half-pole rule on D1 is not met there. With the second library the margin
at ff −30 °C, span top falls to 54.8°, against 59.0° for the study's point in
the reviewer's deck, because that library gives the 0.6 µm fingers 9 % more
gm1 at that case than one 2/1 finger. The miss is listed as
``project:weakness:second_library``, and the margins after extraction wait
for the converter's layout (``project:review:V3``).

Against the study's loop model
------------------------------

The operating-point study ran the same loop bench on a converter assembled
in the deck from its parts, with P1/P2 as one 2/1 finger each, N5 as one
20/1 finger and a 3/1 nulling device. The steps below take that point to the
drawn one at the two comparison cases, each line with one more change. They
were run once with the study's record switch (``study.changed``), not kept
in the project. The first line reproduces the study's figures.

.. list-table::
   :header-rows: 1

   * - Step
     - ff −30 °C, top: fc (MHz), margin
     - ss 130 °C, bottom: fc (MHz), margin
     - D1 lag at ff −30 °C, top
   * - study point
     - 39.50, 66.1°
     - 4.46, 80.3°
     - 24.4°
   * - pair as 4 × 0.6/1, ABBA over BAAB
     - 41.26, 64.7°
     - 4.50, 80.2°
     - 25.3°
   * - N5 as 2 × 10/1
     - 41.09, 64.4°
     - 4.48, 80.0°
     - 25.2°
   * - nulling device 2.8/1 (the design)
     - 42.78, 67.0°
     - 4.48, 80.5°
     - 25.2°

At ss 130 °C, span bottom the drawn converter and the study agree within
0.5 %, because there gN1 is large, D1 hardly lags and the crossover follows
gm1/Cc. At ff −30 °C, span top the crossover rises by 8 %: the wider pair
adds 4 % of gm1, and the larger nulling resistance holds the loop gain up
above the zero. The larger resistance also moves the zero down, which gives
back more margin than the pair took.

The plan's loop model with an ideal first stage (shared/studies/loop_model.py)
was run at both cases with this bench's gm1, nulling resistance, Miller
capacitance and VBIAS. At ss 130 °C, span bottom it gave 4.44 MHz and 81.5°,
against 4.48 MHz and 80.5°, and tests/test_loop_bench.py keeps that run as a
fixture. At ff −30 °C, span top it gave 48.12 MHz and 53.4°, against
42.78 MHz and 67.0°. The model loads D1 with a fixed 14.7 fF and G1 with
55 fF of wiring, and puts its first-stage pole at 1.5 MΩ and 50 fF. With
``--cv1 1e-18`` it gave 59.23 MHz and 66.2°. The two runs bracket the bench:
with the model's D1 load the crossover comes within 12 % but the margin is
13.6° lower, because of the extra load on G1, and without it the margin
agrees within 1° but the crossover is 38 % higher, because the bench's D1
lags by 25° at its crossover through the load that VBIAS puts on it.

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
     - 97.15
     - +0.0000 %
     - 9.32
   * - ss −30 °C
     - middle
     - 100.84
     - +0.0001 %
     - 9.34
   * - ss −30 °C
     - top
     - 104.84
     - +0.0000 %
     - 9.36
   * - ff 130 °C
     - bottom
     - 88.25
     - +0.0000 %
     - 10.01
   * - ff 130 °C
     - middle
     - 94.64
     - +0.0000 %
     - 9.17
   * - ff 130 °C
     - top
     - 100.81
     - −0.0000 %
     - 9.21

The converter reached its operating point in every case, with VBIAS, D1 and
G1 within 1 µV of it. Iout follows the supply as it rises and enters the 1 %
band before or at the end of the ramp.

Miller capacitor at its bias
----------------------------

G1 − X, the voltage across the Miller capacitor, runs from −0.379 V
(ss −30 °C, span top) to +0.550 V (ff 130 °C, span bottom).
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
     - −0.005 to +0.199
     - 0.74113
     - 0.74113
   * - ss −30 °C and 130 °C
     - hh
     - −0.379 to −0.056
     - 0.83453
     - 0.83395
   * - ff −30 °C and 130 °C
     - ll
     - +0.371 to +0.550
     - 0.65311
     - 0.65305

The capacitance does not move with the bias at any corner, because the MIM
has no voltage dependence in the kit's model, so the depletion of a MOS
capacitor in review case T2 does not arise. The plate that the schematic
benches scale by the kit's factor gives the corner's capacitance within
0.07 %.
