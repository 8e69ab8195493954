Amplifier and loop
==================

The amplifier forces N1's drain (D1) to VIN. The first stage is the PMOS pair
P1/P2 on a 2 µA tail from P9, with P1 at VIN, P2 at D1 and the NMOS mirror
N3/N4 as its load. Its output X drives N5, whose drain is the gate node G1 of
the output mirror's P3 to P5. A MIM Miller capacitor from G1 in series with a
triode NMOS nulling device to X compensates the loop, and a second MIM
capacitor holds VBIAS to VSS. Every part is drawn by the library's own
primitives, and the whole converter is rendered as one schematic,
views/vi_converter.spice.

Every loop, start-up and capacitor figure in this document comes from
``make loop``, ``make startup`` and ``make characterisation`` on the commit
that adds this document, unless another run is named.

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
     - one 3.2/1 NMOS finger, gate at VBIAS
     - ``DAD``
     - 7.12 × 5.58
     - 39.7
     - p tap on VSS
   * - miller
     - MIM capacitor, 19.1 µm square plate, top plate on G1
     - none
     - 19.38 × 20.04
     - 388.4
     - none
   * - bypass
     - MIM capacitor, 20 µm by 5 µm plate, top plate on VBIAS
     - none
     - 20.28 × 5.94
     - 120.5
     - none

P8 and P9, the IBIAS diode and the tail, sit in the bias mirror of the
vbias_generator cell (Core and generator cells). The sizes and areas are the
bounding boxes of the GDS files that ``make layouts`` writes and the
``area_um2`` figures of ``signoff run``, in which every cell above passes
DRC, LVS and extraction. The two capacitors use metal 3 and metal 4 alone,
so that the converter's layout can place them over the output mirror and the
generator's PMOS row. The ring rule holds every cell with devices to its
body net, and ``rules/cells.toml`` declares the two capacitors as cells with
no devices (Guard-ring rule).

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
     - the generator's output, the gates of N1 and of the nulling device, the
       bypass capacitor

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
source. At the corners whose limits set a low or high cap, both MIM plates
are scaled by the kit's MIM factor (0.8807 at ff, 1.1268 at ss), as in the
operating-point study.

Sizing
------

The study chose P1/P2 at 2/1, N5 at 20/1 and a 3/1 nulling device, and put no
capacitor on VBIAS. Drawn as primitives, these changed as follows.

* **Pair.** Four fingers of 0.5/1 gave 4 % less gm1 than one 2/1 finger,
  because a narrow finger loses more of its width at the edges and falls in
  another model bin. The least closed-loop bandwidth (tt 130 °C, span
  bottom) then fell to 5.72 MHz, under the 6 MHz that the budget asks of the
  schematic. A 0.6 µm finger restores gm1 to within 2 % of the study's
  (10.58 µS against 10.35 µS there). P2's gate, 2.4 µm² in all, adds 3.3 fF
  to D1.
* **N5.** Four fingers of 5/1 lost 5 % of gm5 and 2° at ff −30 °C, span top.
  Two fingers of 10/1 stay within 2 % of one 20/1 finger.
* **VBIAS bypass.** The generator's 0.9/20 diode, fed by about 6 µA, leaves
  VBIAS at about 100 kΩ. N1's gate-drain capacitance couples D1 into VBIAS,
  and the nulling device's gate couples X into it, and N1 turns every
  millivolt on VBIAS into current on D1. Measured with G1 held at AC ground,
  D1's impedance then fell 3 dB at 67 MHz to 80 MHz at the −30 °C span tops,
  so the crossover sat at about 0.6 of N1's drain pole. A 20 µm by 5 µm MIM
  plate (0.21 pF) from VBIAS to VSS puts that pole at 122 MHz to 125 MHz. The
  crossover at those corners then follows gm4/gN1 without the extra load on
  D1, and rises from about 41 MHz to 50 MHz to 58 MHz.
* **Nulling device.** With VBIAS bypassed, the 3/1 device put the crossover
  at ss −30 °C, span top at 58.2 MHz, 0.49 of the split G1 pole, because its
  9.3 kΩ there holds the loop gain near 0 dB over a wide band. A 3.5/1 device
  left 58.4° at ff −30 °C, span top. A 3.2/1 device keeps 61.6° there and
  puts the fastest crossover at 0.41 of the G1 pole.

The pair and N3/N4 are sized for gm1 and for the poles of D1 and of the
N3/N4 mirror, not for offset. The mirror pole, gm(N3) over the gate
capacitance of N3 and N4 and the drain capacitance of N3 and P1, lies at
393 MHz to 617 MHz. The offset over 30 samples at tt (views/input_pair.csv,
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
node. The closed form reads Iout/VIN. The command prints a line for each
case and exits 1 unless every case has at least 55° of phase margin and the
fastest case crosses over at no more than half of the split G1 pole and of
N1's drain pole.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - crossover, phase margin
     - last fall of the return ratio through 1 (``bayline.measure.crossover``)
   * - closed-loop bandwidth
     - first fall of Iout/VIN 3 dB under its value at 10 Hz
   * - split G1 pole
     - (gm3 + gm5)/(2π·Cg1), with N5 taken as a diode through the Miller
       capacitor and Cg1 the gate capacitance of P3 to P5 and the drain
       capacitance of P3 and N5
   * - N1's drain pole
     - first fall of D1's impedance 3 dB under its value at 10 Hz, G1 at AC
       ground
   * - N3/N4 mirror pole
     - gm(N3) over the gate capacitance of N3 and N4 and the drain
       capacitance of N3 and P1

tests/test_loop_bench.py runs the fastest case and measures D1's impedance
again in a deck of its own, where G1 is held by a source at the voltage of the
closed loop's operating point. The two poles agree within 2 %. The same file
holds the G1 pole estimate with P3 alone on G1 against the pole of G1's
impedance in an AC run, within 15 %. The op-point drain capacitances of the
kit's model miss most of D1's load, so D1's pole is measured rather than
estimated from them: at ff −30 °C, span top they sum to 4.6 fF with P2's
gate, while the measured pole and the node's conductance of about 10 µS
imply about 13 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Crossover (MHz)
     - Margin
     - −3 dB (MHz)
     - fc / G1 pole
     - fc / D1 pole
   * - tt
     - bottom
     - 8.34
     - 80.0°
     - 12.25
     - 0.085
     - 0.026
   * - tt
     - middle
     - 11.21
     - 77.0°
     - 17.85
     - 0.112
     - 0.044
   * - tt
     - top
     - 15.60
     - 72.0°
     - 25.28
     - 0.154
     - 0.077
   * - tt −30 °C
     - bottom
     - 18.19
     - 87.6°
     - 18.36
     - 0.150
     - 0.082
   * - tt −30 °C
     - middle
     - 28.80
     - 83.8°
     - 25.17
     - 0.236
     - 0.175
   * - tt −30 °C
     - top
     - 45.13
     - 73.1°
     - 30.78
     - 0.367
     - 0.363
   * - tt 130 °C
     - bottom
     - 4.34
     - 80.5°
     - 6.11
     - 0.063
     - 0.012
   * - tt 130 °C
     - middle
     - 5.11
     - 79.2°
     - 7.78
     - 0.072
     - 0.016
   * - tt 130 °C
     - top
     - 6.12
     - 77.4°
     - 10.15
     - 0.084
     - 0.021
   * - ss −30 °C
     - bottom
     - 15.78
     - 95.5°
     - 14.44
     - 0.134
     - 0.072
   * - ss −30 °C
     - middle
     - 26.75
     - 94.8°
     - 20.82
     - 0.226
     - 0.162
   * - ss −30 °C
     - top
     - 48.65
     - 81.2°
     - 26.42
     - 0.407
     - 0.388
   * - ss 130 °C
     - bottom
     - 4.46
     - 79.8°
     - 6.45
     - 0.072
     - 0.016
   * - ss 130 °C
     - middle
     - 5.45
     - 77.9°
     - 8.68
     - 0.086
     - 0.022
   * - ss 130 °C
     - top
     - 6.82
     - 75.1°
     - 11.92
     - 0.105
     - 0.031
   * - ff −30 °C
     - bottom
     - 21.46
     - 80.3°
     - 23.18
     - 0.173
     - 0.098
   * - ff −30 °C
     - middle
     - 32.76
     - 73.5°
     - 30.43
     - 0.262
     - 0.202
   * - ff −30 °C
     - top
     - 47.60
     - 61.6°
     - 35.89
     - 0.378
     - 0.390
   * - ff 130 °C
     - bottom
     - 4.96
     - 79.6°
     - 7.22
     - 0.069
     - 0.013
   * - ff 130 °C
     - middle
     - 5.83
     - 78.2°
     - 9.14
     - 0.078
     - 0.017
   * - ff 130 °C
     - top
     - 6.97
     - 76.3°
     - 11.80
     - 0.091
     - 0.023

The least phase margin is 61.6° at ff −30 °C, span top. The crossover runs
from 4.34 MHz (tt 130 °C, bottom) to 48.65 MHz (ss −30 °C, top), and at that
fastest case it lies at 0.407 of the split G1 pole (119.4 MHz) and 0.388 of
N1's drain pole (125.3 MHz). The least closed-loop bandwidth is 6.11 MHz at
tt 130 °C, span bottom, and the greatest peaking is 0.03 dB. Iout at the
span top runs from 80.6 µA (ss 130 °C) to 112.4 µA (ff −30 °C), as in the
operating-point study, because none of the changes moves the DC point.

The split G1 pole is an estimate that leaves out the capacitance on X, which
N5's gate loads and which the Miller capacitor ties to G1 at these
frequencies. The fastest case's 0.407 leaves room for a pole about 19 %
lower before it reaches half.

Against the study's loop model
------------------------------

The operating-point study ran the same loop bench on a converter assembled
in the deck from its parts, with P1/P2 as one 2/1 finger each, N5 as one
20/1 finger, a 3/1 nulling device and no bypass capacitor. The steps below
take that point to the drawn one at the two comparison cases, each line with
one more change. They were run once with the study's record switch
(``study.changed``), not kept in the project, and with a 1.1 µm square plate
(about 5 fF) standing in for the absent bypass capacitor, which alone moved
the ff −30 °C crossover from the study's 39.50 MHz to 39.77 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - ff −30 °C, top: fc (MHz), margin
     - ss 130 °C, bottom: fc (MHz), margin
     - D1 pole at ff −30 °C, top (MHz)
   * - study point
     - 39.77, 66.4°
     - 4.46, 80.3°
     - 69.7
   * - pair as 4 × 0.6/1, ABBA over BAAB
     - 41.55, 64.9°
     - 4.49, 80.2°
     - 67.3
   * - N5 as 2 × 10/1
     - 41.38, 64.6°
     - 4.48, 80.0°
     - 67.3
   * - bypass capacitor on VBIAS
     - 50.02, 63.5°
     - 4.46, 80.3°
     - 121.9
   * - nulling device 3.2/1 (the design)
     - 47.60, 61.6°
     - 4.46, 79.8°
     - 121.9

At ss 130 °C, span bottom the drawn converter and the study agree within
0.5 %, because there gN1 is large, D1's pole lies near 280 MHz and the
crossover follows gm1/Cc. At ff −30 °C, span top the crossover rises by 20 %.
The wider pair adds 4 % of gm1, and the bypass removes the load that VBIAS
put on D1, which had held the loop gain down near the crossover. The margin
falls by 4.8° over the four steps, 1.9° of it with the smaller nulling
resistance.

The plan's loop model with an ideal first stage (shared/studies/loop_model.py)
was run at both cases with this bench's gm1, nulling resistance, Miller
capacitance and VBIAS. At ss 130 °C, span bottom it gave 4.44 MHz and 80.6°,
against 4.46 MHz and 79.8°. At ff −30 °C, span top it gave 44.37 MHz and
50.3°, against 47.60 MHz and 61.6°. The model puts 14.7 fF on D1 and 55 fF
of wiring on G1, where the schematic has about 8 fF and none. With
``--cv1 1e-18`` the model gave 51.96 MHz and 64.3°, within 9 % and 2.7° of
the bench, and the rest is the real first stage that the model lacks (the
pair's capacitance on X and the N3/N4 mirror pole).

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
     - 9.35
   * - ss −30 °C
     - middle
     - 100.84
     - +0.0001 %
     - 9.38
   * - ss −30 °C
     - top
     - 104.84
     - +0.0000 %
     - 9.40
   * - ff 130 °C
     - bottom
     - 88.25
     - +0.0000 %
     - 10.01
   * - ff 130 °C
     - middle
     - 94.64
     - +0.0000 %
     - 9.20
   * - ff 130 °C
     - top
     - 100.81
     - −0.0000 %
     - 9.24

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
