Operating-point study
=====================

The converter runs over a 1.05 V to 1.40 V input span. N1 and N2 are two
fingers each of a 1.30/3.5 thick-oxide NMOS about a common centroid, and
VBIAS comes from a long NMOS diode fed by a copy of IBIAS. P3 is a quarter of
P4, so N5 carries I1/4. The first stage's tail is drawn by N7, whose gate is
at VBIAS, over the diode N8, and mirrored into the pair by P11 and P9, so it
rises with temperature from about 0.5 µA at −30 °C to 1.6 µA at tt and
2 µA to 3.7 µA at 130 °C. The loop is compensated by a 0.74 pF MIM capacitor
from G1 to the first-stage output in series with a 2.8/1 NMOS whose gate is
at VBIAS. At this point Iout at the span top lies between 80.8 µA and
112.2 µA over the seven corners, the supply current at 3.6 V is at most
265.7 µA, the linearity error at 1 MHz is at most 0.471 %, the phase margin
is at least 59.9° and the closed-loop bandwidth at least 6.74 MHz, all on the
schematic (signoff run and ``make loop`` on the commit that widens the span).

The study first chose its point at the plan's preliminary span of 1.05 V to
1.25 V, with N1 and N2 at 1.39/3.5 and a fixed 2 µA tail from the IBIAS
mirror. The sections from the starting sizes to *Compensation and supply*
record that first choice, and *Input span* widens it. The drawn amplifier
then changed three sizes, all recorded in *Amplifier and loop*: P1/P2 as four
0.6/1 fingers each, N5 as two 10/1 fingers and a 2.8/1 nulling device.

The figures of the first choice come from one run of ``make study WORKERS=6``
on the commit that adds this document, which writes its report to
build/study/report.txt. ``make study`` now runs those sections at the
previous point (``PREVIOUS`` in blocks/vi_converter/study.py) and the
seven-corner tables at both points. The figures of *Input span* come from
``make span`` and the runs named there. The study renders the converter from
the records in blocks/vi_converter/design.py with kit devices only, in the
loop bench of the characterisation document. IBIAS is an ideal 10 µA sink,
VIN an ideal source and IOUT is held at the middle of the span. The Miller
capacitor takes the kit's low or high MIM value at the corners whose limits
name one (ff and ss).

The chosen point
----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Notes
   * - N1, N2
     - 2 × 1.30/3.5 each
     - common centroid, row DABBAD; 2 × 1.39/3.5 at the first choice
   * - P1, P2
     - 4 × 0.6/1 each
     - 2/1 at the first choice
   * - N3, N4
     - 1/1
     - unchanged
   * - P8, P10
     - 10 and 6 fingers of 2/4
     - P8 takes IBIAS, P10 feeds the generator with 6 µA
   * - N7, N8
     - 1 and 2 fingers of 0.5/5
     - N7's gate at VBIAS, its source on the diode N8
   * - P11, P9
     - 3 and 6 fingers of 1/4
     - P11 is N7's load, P9 the tail; at the first choice P9 was 2 fingers of
       the IBIAS mirror, a fixed 2 µA
   * - VBIAS diode N6
     - 0.9/20
     - one finger between two dummies
   * - N5
     - 2 × 10/1
     - carries I1/4
   * - Nulling device
     - 2.8/1 NMOS, gate at VBIAS
     - in series with the Miller capacitor; 3/1 at the first choice
   * - Miller capacitor
     - 19.1 µm × 19.1 µm MIM
     - 0.74 pF typical, 0.65 pF at the low and 0.83 pF at the high cap corner
   * - P3 to P7
     - 1, 4, 4, 2 and 2 fingers of 5/5.5
     - output mirror row DEFAABBCBBAAFED

The study started from the sizes that the loop bench was built with: N1 and
N2 at 2 × 0.905/3.5, P3 at half of P4, a tail of a ninth of IBIAS, a 1/1
nulling device with its gate at VDD, a 0.65 pF Miller capacitor and VBIAS
held at 2.45 V, 2.6 V and 2.8 V at −30 °C, 27 °C and 130 °C. These cases came
first, before VBIAS was fixed.

.. list-table::
   :header-rows: 1

   * - Corner, span point
     - Crossover (MHz)
     - Phase margin
     - −3 dB (MHz)
     - Iout (µA)
     - gm1 (µS)
     - gN1 (µS)
   * - tt −30 °C, top
     - 36.45
     - 67.5°
     - 26.34
     - 71.8
     - 9.34
     - 6.58
   * - ss −30 °C, top
     - 50.17
     - 72.5°
     - 21.71
     - 66.3
     - 9.03
     - 5.80
   * - ff −30 °C, top
     - 36.63
     - 58.6°
     - 31.85
     - 77.6
     - 9.62
     - 7.43
   * - tt 130 °C, bottom
     - 4.49
     - 87.6°
     - 5.79
     - 49.9
     - 6.90
     - 24.01
   * - ss 130 °C, bottom
     - 3.99
     - 91.5°
     - 4.87
     - 46.5
     - 6.70
     - 22.48
   * - ff 130 °C, bottom
     - 5.08
     - 85.1°
     - 6.83
     - 53.5
     - 7.09
     - 25.66

With the kit's low and high MIM values at the ff and ss corners, the
starting sizes gave 58.6° at ff −30 °C and 4.87 MHz at ss 130 °C, so they
missed the bandwidth floor before any change. Iout at the span top was
46.5 µA to 77.6 µA, under the 70 µA to 130 µA window at most corners, so N1
and N2 had to grow by about half, and the supply current then called for P3
at a quarter of P4.

VBIAS generator
---------------

Five generators were tried at schematic level, each at the seven corners. Each
VBIAS was then applied to the core with N1's drain forced ideally to VIN (the
core bench of the characterisation document) to give Iout at the first
choice's 1.25 V span top. The spread is the greatest Iout at the top over the
least, and the headroom is VDD − 0.2 V − VBIAS at ss 130 °C on 3.0 V, which
must not be negative.

.. list-table::
   :header-rows: 1

   * - Candidate
     - VBIAS at −30 °C, ss / ff (V)
     - VBIAS at ss 130 °C (V)
     - Iout top, least to greatest (µA)
     - Spread
     - Headroom (V)
   * - A, lone diode 1.0/20 at an ideal 6 µA
     - 2.455 / 2.318
     - 3.038
     - 93.7 to 104.6
     - 1.12
     - −0.238
   * - B, lone diode 1.34/20 at an ideal 8 µA
     - 2.394 / 2.286
     - 2.980
     - 90.7 to 101.0
     - 1.11
     - −0.180
   * - C, diode 2/3.5 over a 10/2 diode at an ideal 6 µA
     - 2.622 / 2.494
     - 2.447
     - 62.3 to 125.9
     - 2.02
     - +0.353
   * - D, N1 replica held at I1 = 85 µA by an ideal loop
     - 2.338 / 2.221
     - 3.001
     - 91.0 to 93.8
     - 1.03
     - −0.201
   * - E, diode 0.9/20 fed by P10 (chosen)
     - 2.464 / 2.382
     - 2.785
     - 80.5 to 112.2
     - 1.39
     - +0.015

A lone diode at a fixed current (A and B) tracks N1's k and Vth well, but it
needs 3.0 V or more at ss 130 °C, more than a 3.0 V supply leaves. The N1
replica (D) holds Iout almost flat and fails the same way. The stack (C) has
the wrong temperature slope, because both diodes lose threshold as they warm
and the upper one runs at too small an overdrive to make up for it, so VBIAS
falls from 2.56 V to 2.38 V between −30 °C and 130 °C at tt. Generator E is
candidate A built from the library with a real feed. At ss 130 °C on 3.0 V,
P10 leaves saturation and VBIAS stops at 2.785 V, 15 mV inside the headroom
budget, while at the other corners the diode sets it. The price is a spread
of 1.39 instead of 1.12, which the window still takes, and a VBIAS that
follows VDD at ss 130 °C.

The generator must start up and hold a defined state. It has no stable state
but its operating point, because it has no positive feedback, and a ramp of
VDD from 0 V to the corner's value in 10 µs ended within 0.001 % of the
operating point at all seven corners. At 3.0 V it gave 2.370 V to 2.785 V
over the corners.

The drawn generator
-------------------

The library draws the chosen generator as the vbias_generator cell (Core
and generator cells), and VBIAS on its extracted netlist was compared with
the schematic at the seven corners. The figures come from
``signoff sim signoff/vi_converter.toml vbias --corner C``, run once with
``--schematic`` and once without at each corner, on the commit that adds the
cell, and are read from each run's log to ten digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt −30 °C
     - tt 130 °C
     - ss −30 °C
     - ss 130 °C
     - ff −30 °C
     - ff 130 °C
   * - Schematic (V)
     - 2.6303
     - 2.4236
     - 2.9532
     - 2.4637
     - 2.7852
     - 2.3817
     - 2.9439
   * - Extracted (V)
     - 2.6314
     - 2.4248
     - 2.9537
     - 2.4649
     - 2.7852
     - 2.3828
     - 2.9450
   * - Difference (mV)
     - +1.14
     - +1.15
     - +0.53
     - +1.13
     - +0.01
     - +1.15
     - +1.11

The extracted VBIAS lies at most 1.15 mV above the schematic (tt −30 °C,
and 1.15 mV at ff −30 °C), 0.05 % of VBIAS. At ss 130 °C, where P10 is out
of saturation, the two agree within 0.01 mV. The schematic column equals the
generator table of the study (views/vbias.csv) to the fourth decimal at every
corner.

Compensation and supply
-----------------------

Each line below is the first choice with one change, run at the seven corners
and the bottom, middle and top of its 1.05 V to 1.25 V span. The margin is the
least phase margin, the bandwidth the least −3 dB frequency of Iout/VIN at the
span bottom, and the supply current the greatest at the span top at the
corner's own VDD.

.. list-table::
   :header-rows: 1

   * - Change
     - Least margin
     - Least bandwidth (MHz)
     - Iout top (µA)
     - Supply (µA)
   * - none (first choice)
     - 66.1° (ff −30 °C, top)
     - 6.04 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - 0.5 µm of diffusion on every finger
     - 60.3° (ff −30 °C, top)
     - 6.09 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - P3 at half of P4
     - 9.4° (ss −30 °C, top)
     - 5.54 (tt 130 °C)
     - 80.5 to 112.4
     - 294.3
   * - nulling 1/1.3 with its gate at VDD
     - 63.6° (ff −30 °C, top)
     - 5.40 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - nulling 2.5/1
     - 72.3° (tt, top)
     - 5.96 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - nulling 3.5/1
     - 59.4° (ff −30 °C, top)
     - 6.11 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - tail 1 µA
     - 70.1° (ff −30 °C, top)
     - 3.44 (tt 130 °C)
     - 80.5 to 112.4
     - 267.5
   * - tail 3 µA
     - 61.9° (ff −30 °C, top)
     - 8.05 (tt 130 °C)
     - 80.6 to 112.4
     - 269.4
   * - Miller 0.65 pF
     - 61.0° (ff −30 °C, top)
     - 7.01 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - Miller 0.9 pF
     - 72.2° (tt, top)
     - 4.76 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5
   * - N3/N4 2/2 and P2 4/1
     - 51.0° (ff −30 °C, top)
     - 8.00 (tt 130 °C)
     - 80.6 to 112.4
     - 268.5

P3 at a quarter of P4 frees 26 µA of supply at ff −30 °C, and it also kept the
margin. With P3 at half of P4 and the rest of the first choice, the margin at
ss −30 °C, span top fell to 9.4°. The nulling device's gate sits at VBIAS
rather than VDD, because VBIAS rises with temperature and is about the same at
ss and ff at −30 °C. The 3/1 device of the first choice measured 6.3 kΩ to
9.2 kΩ at the −30 °C corners, where its zero sets the margin, and 3.6 kΩ to
5.0 kΩ at 130 °C. The 2.5/1 device has the larger least margin, but in its run
folders the crossover at ss −30 °C, span top lay at 62.9 MHz, 0.52 of the G1
pole estimate of the first choice, (gm3 + gm5)/(2π·C) with C the gate and
drain capacitance on G1, because its higher resistance there holds the loop
gain near 0 dB over a wide band. The 3/1 device put that crossover at 39.0 MHz
(0.32), and 3.5/1 lost margin at ff −30 °C. The tail and the Miller capacitor
trade the bandwidth at 130 °C against the margin at −30 °C. At the first
choice a 2 µA tail and 0.74 pF left both with room, and with 0.5 µm of
diffusion on every finger the least margin fell by 5.8°.

Input span
----------

The first choice used the plan's preliminary span of 1.05 V to 1.25 V, over
which Iout swings by only about 10 µA. The span study (``make span``,
blocks/vi_converter/span.py) runs each span of a list at its re-centred
point. A transfer run at the seven corners first scales N1 and N2's finger
width, on a 0.01 µm grid, so that the geometric mean of the least and
greatest Iout at the top is 95.4 µA, the middle of the 70 µA to 130 µA window
on a log scale. At that width the linearity bench (1 MHz triangle) runs at
the seven corners and over 30 mismatch samples (seeds 1 to 30) at
ff −30 °C, the loop bench at the seven corners and three span points, and an
operating point at each case. A span holds when it meets every condition
below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Limit
   * - Worst linearity error at every corner, and mean + 3σ over the samples
     - at most 0.8 %
   * - Phase margin at every corner and span point
     - at least 55°
   * - Closed-loop bandwidth at every corner and span point
     - at least 6 MHz
   * - Crossover at the case of greatest crossover, over the split G1 pole
       and over N1's drain pole (``make loop``)
     - at most 0.5
   * - Tail P9 and pair P1/P2 at ss −30 °C, span top, 3.0 V: \|vds\| − \|vdsat\|
     - above 0 V
   * - N2's gate at the bottom over its constant-current threshold of the
       device table, at every corner
     - at least 0.15 V

The last condition is the plan's own for N2's strong inversion. The largest
threshold is 0.892 V at ss −30 °C, so no bottom under 1.05 V holds on the
0.01 V grid. At that bottom N2 is still in the upper part of moderate
inversion at −30 °C (review A4), and the linearity bench decides how much
square-law error that leaves.

Fixed tail
~~~~~~~~~~

With the fixed 2 µA tail of the first choice the sweep gave the table below
(``python3 -m blocks.vi_converter.span --attempt "fixed 2 uA tail"`` over the
listed spans). PM is the least phase margin and BW the least closed-loop
bandwidth, each with its case, fc/pole the crossover's share of the nearer
pole at the case of greatest crossover, and N2−Vtn the bottom's distance from
the largest threshold.

.. list-table::
   :header-rows: 1

   * - Span (V)
     - N1, N2 W (µm)
     - Linearity (%)
     - Samples (%)
     - PM
     - BW (MHz)
     - fc/pole
     - Tail (V)
     - N2−Vtn (V)
     - Iout top (µA)
     - Swing tt (µA)
     - Misses
   * - 1.05 to 1.25
     - 1.40
     - 0.169 (tt 130 °C)
     - 0.130
     - 67.5° (ff −30 °C, top)
     - 6.12 (tt 130 °C, bottom)
     - 0.445
     - 0.182
     - 0.158
     - 81.2 to 113.2
     - 10.2
     - none
   * - 1.05 to 1.30
     - 1.37
     - 0.237 (tt 130 °C)
     - 0.213
     - 60.6° (ff −30 °C, top)
     - 6.23 (tt 130 °C, bottom)
     - 0.594
     - 0.143
     - 0.158
     - 81.4 to 113.2
     - 12.4
     - pole share
   * - 1.05 to 1.35
     - 1.33
     - 0.319 (ss 130 °C)
     - 0.313
     - 52.2° (ff −30 °C, top)
     - 6.38 (tt 130 °C, bottom)
     - 0.771
     - 0.104
     - 0.158
     - 80.9 to 112.2
     - 14.3
     - phase margin, pole share
   * - 1.05 to 1.40
     - 1.30
     - 0.409 (ss 130 °C)
     - 0.444
     - 44.5° (ff −30 °C, top)
     - 6.50 (tt 130 °C, bottom)
     - 0.948
     - 0.065
     - 0.158
     - 80.8 to 112.2
     - 16.3
     - phase margin, pole share
   * - 1.04 to 1.32
     - 1.35
     - 0.294 (ss 130 °C)
     - 0.268
     - 57.0° (ff −30 °C, top)
     - 6.16 (tt 130 °C, bottom)
     - 0.664
     - 0.127
     - 0.148
     - 81.0 to 112.4
     - 13.6
     - pole share, N2 threshold
   * - 1.03 to 1.33
     - 1.35
     - 0.335 (ss 130 °C)
     - 0.307
     - 55.8° (ff −30 °C, top)
     - 6.01 (tt 130 °C, bottom)
     - 0.698
     - 0.119
     - 0.138
     - 81.4 to 113.0
     - 14.6
     - pole share, N2 threshold
   * - 1.00 to 1.40
     - 1.30
     - 0.565 (ss 130 °C)
     - 0.555
     - 44.5° (ff −30 °C, top)
     - 5.79 (tt 130 °C, bottom)
     - 0.948
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, N2 threshold
   * - 0.95 to 1.45
     - 1.27
     - 0.891 (ss 130 °C)
     - 0.866
     - 37.5° (ff −30 °C, top)
     - 5.28 (tt 130 °C, bottom)
     - 1.120
     - 0.027
     - 0.057
     - 80.7 to 112.2
     - 23.0
     - linearity, phase margin, bandwidth, pole share, N2 threshold

Under these conditions only the preliminary span holds with the fixed tail.
Its first widening to 1.03 V to 1.33 V, taken before the half-pole rule and
the threshold condition joined the list, is the change of review A1 to A5.
The loop's crossover spreads over the corners
and the span by more than one compensation can take. At the −30 °C tops N1
runs 0.35 V past its vdsat, its drain conductance falls to about 5 µS and
gm4/gN1 rises past 15, so the phase margin falls. At the 130 °C bottoms gN1
is largest and the bandwidth least. A fixed tail adds to this spread, because
gm1 of a pair near weak inversion falls by about 1.4 times from −30 °C to
130 °C. None of the changes tried at 1.00 V to 1.40 V holds (each run with
``python3 -m blocks.vi_converter.span 1.00-1.40 --attempt NAME``, and the
first row from the fixed-tail sweep). The bottom of 1.00 V also misses N2's
threshold condition in every row, which the sweep above already shows.

.. list-table::
   :header-rows: 1

   * - Change at 1.00 V to 1.40 V
     - N1, N2 W (µm)
     - Linearity (%)
     - Samples (%)
     - PM
     - BW (MHz)
     - fc/pole
     - Tail (V)
     - N2−Vtn (V)
     - Iout top (µA)
     - Swing tt (µA)
     - Misses
   * - none (fixed 2 µA tail)
     - 1.30
     - 0.565 (ss 130 °C)
     - 0.555
     - 44.5° (ff −30 °C, top)
     - 5.79 (tt 130 °C, bottom)
     - 0.948
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, N2 threshold
   * - tail 3 µA
     - 1.30
     - 0.525 (ss 130 °C)
     - 0.554
     - 21.8° (ss −30 °C, top)
     - 7.81 (tt 130 °C, bottom)
     - 1.252
     - 0.041
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, pole share, N2 threshold
   * - Miller 0.9 pF
     - 1.30
     - 0.610 (ss 130 °C)
     - 0.573
     - 50.5° (ss −30 °C, top)
     - 4.56 (tt 130 °C, bottom)
     - 0.933
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, N2 threshold
   * - Miller 0.9 pF, tail 3 µA
     - 1.30
     - 0.555 (ss 130 °C)
     - 0.567
     - 24.7° (ss −30 °C, top)
     - 6.15 (tt 130 °C, bottom)
     - 1.250
     - 0.041
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, pole share, N2 threshold
   * - nulling 2.2/1
     - 1.30
     - 0.556 (ss 130 °C)
     - 0.554
     - 7.5° (ss −30 °C, top)
     - 5.67 (tt 130 °C, bottom)
     - 1.272
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, N2 threshold
   * - nulling 4/1
     - 1.30
     - 0.577 (ss 130 °C)
     - 0.557
     - 30.5° (ff −30 °C, top)
     - 5.94 (tt 130 °C, bottom)
     - 0.781
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, N2 threshold
   * - 50 fF on N1's drain
     - 1.30
     - 0.589 (ss 130 °C)
     - 0.544
     - 26.4° (ff −30 °C, top)
     - 6.05 (tt 130 °C, bottom)
     - 2.251
     - 0.065
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, pole share, N2 threshold
   * - pair 0.6/3 on a 4 µA tail
     - 1.30
     - 0.612 (ss 130 °C)
     - 0.647
     - 41.4° (ff −30 °C, top)
     - 4.42 (tt 130 °C, bottom)
     - 0.973
     - -0.094
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - phase margin, bandwidth, pole share, tail, N2 threshold
   * - tail 1, 2 and 3 µA at −30, 27 and 130 °C
     - 1.30
     - 0.525 (ss 130 °C)
     - 0.603
     - 55.8° (tt, top)
     - 7.81 (tt 130 °C, bottom)
     - 0.576
     - 0.100
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - pole share, N2 threshold

A larger Miller capacitor buys margin at the −30 °C tops and loses
bandwidth at the 130 °C bottoms, and a larger tail does the reverse. A wider
or a narrower nulling device, a 50 fF MIM plate on N1's drain, which lowers
its pole under the crossover, and a pair in strong inversion on a larger
tail all lose margin at the cold tops. The study case whose tail has
1, 2 and 3 fingers of the IBIAS mirror at −30 °C, 27 °C and 130 °C stands for
a tail current that rises with temperature, and it is the only change that
helps both ends. It is no single circuit, so the design needed a tail that
rises with temperature by itself.

Tail that rises with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

N7 has its gate at VBIAS and its source on the diode N8, and P11 and P9
mirror its current into the pair twice over (Core and generator cells,
Tail). N7 sees about VBIAS less two thresholds, which grows from about 0.7 V
at −30 °C to about 1.6 V at 130 °C, because VBIAS rises and the thresholds
fall. The tail then rises from 0.47 µA to 3.75 µA over the corners, and gm1
rises with temperature instead of falling. The tail's own corner spread
needs no exact value, because the sweep holds the loop at every corner with
the tail as drawn. The mirror ratio was chosen among the ratios below
(``python3 -m blocks.vi_converter.span 1.05-1.40 --attempt "tail mirror
3:7" --attempt "tail mirror 3:8"``). More tail buys bandwidth at the 130 °C
bottoms, which have room, and moves the crossover at ff −30 °C, span top past
half of N1's drain pole, so 3:6 is the largest ratio that holds at 1.40 V.

The table gives the tail and gm1 at the span top of the chosen point
(``make loop``) beside gm1 with the fixed tail at the same span and width
(the fixed-tail sweep's run at 1.05 V to 1.40 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (µA)
     - gm1 (µS)
     - gm1 with the fixed tail (µS)
   * - tt
     - 1.56
     - 10.75
     - 12.57
   * - tt −30 °C
     - 0.61
     - 6.11
     - 14.13
   * - tt 130 °C
     - 3.10
     - 14.05
     - 10.55
   * - ss −30 °C
     - 0.47
     - 4.79
     - 13.40
   * - ss 130 °C
     - 1.94
     - 10.00
     - 10.06
   * - ff −30 °C
     - 0.78
     - 7.59
     - 14.77
   * - ff 130 °C
     - 3.75
     - 16.33
     - 11.00

.. list-table::
   :header-rows: 1

   * - Change at 1.05 V to 1.40 V
     - N1, N2 W (µm)
     - Linearity (%)
     - Samples (%)
     - PM
     - BW (MHz)
     - fc/pole
     - Tail (V)
     - N2−Vtn (V)
     - Iout top (µA)
     - Swing tt (µA)
     - Misses
   * - tail mirror 3:6 (chosen)
     - 1.30
     - 0.471 (ss −30 °C)
     - 0.491
     - 59.9° (tt, top)
     - 6.74 (ss 130 °C, bottom)
     - 0.499
     - 0.275
     - 0.158
     - 80.8 to 112.2
     - 16.3
     - none
   * - tail mirror 3:7
     - 1.30
     - 0.455 (ss −30 °C)
     - 0.483
     - 58.1° (tt, top)
     - 7.56 (ss 130 °C, bottom)
     - 0.529
     - 0.269
     - 0.158
     - 80.9 to 112.2
     - 16.3
     - pole share
   * - tail mirror 3:8
     - 1.30
     - 0.438 (ss −30 °C)
     - 0.482
     - 56.6° (tt, top)
     - 8.31 (ss 130 °C, bottom)
     - 0.559
     - 0.264
     - 0.158
     - 80.9 to 112.2
     - 16.3
     - pole share

The sweep with the new tail (``make span``) gave the table below.

.. list-table::
   :header-rows: 1

   * - Span (V)
     - N1, N2 W (µm)
     - Linearity (%)
     - Samples (%)
     - PM
     - BW (MHz)
     - fc/pole
     - Tail (V)
     - N2−Vtn (V)
     - Iout top (µA)
     - Swing tt (µA)
     - Misses
   * - 1.05 to 1.25
     - 1.40
     - 0.167 (ss 130 °C)
     - 0.144
     - 69.6° (ff 130 °C, top)
     - 6.32 (ss 130 °C, bottom)
     - 0.334
     - 0.393
     - 0.158
     - 81.2 to 113.2
     - 10.2
     - none
   * - 1.05 to 1.35
     - 1.33
     - 0.341 (ss −30 °C)
     - 0.350
     - 64.5° (tt, top)
     - 6.61 (ss 130 °C, bottom)
     - 0.435
     - 0.314
     - 0.158
     - 80.9 to 112.2
     - 14.3
     - none
   * - 1.05 to 1.39
     - 1.31
     - 0.443 (ss −30 °C)
     - 0.460
     - 61.0° (tt, top)
     - 6.70 (ss 130 °C, bottom)
     - 0.484
     - 0.283
     - 0.158
     - 81.1 to 112.6
     - 15.9
     - none
   * - 1.05 to 1.40
     - 1.30
     - 0.471 (ss −30 °C)
     - 0.491
     - 59.9° (tt, top)
     - 6.74 (ss 130 °C, bottom)
     - 0.499
     - 0.275
     - 0.158
     - 80.8 to 112.2
     - 16.3
     - none
   * - 1.05 to 1.41
     - 1.30
     - 0.500 (ss −30 °C)
     - 0.522
     - 59.1° (tt, top)
     - 6.74 (ss 130 °C, bottom)
     - 0.511
     - 0.268
     - 0.158
     - 81.2 to 112.8
     - 16.8
     - pole share
   * - 1.05 to 1.42
     - 1.29
     - 0.533 (ss −30 °C)
     - 0.556
     - 57.8° (tt, top)
     - 6.79 (ss 130 °C, bottom)
     - 0.526
     - 0.260
     - 0.158
     - 80.9 to 112.4
     - 17.1
     - pole share
   * - 1.05 to 1.44
     - 1.28
     - 0.596 (ss −30 °C)
     - 0.625
     - 55.7° (tt, top)
     - 6.84 (ss 130 °C, bottom)
     - 0.554
     - 0.244
     - 0.158
     - 81.0 to 112.6
     - 17.9
     - pole share
   * - 1.04 to 1.40
     - 1.30
     - 0.499 (ss −30 °C)
     - 0.518
     - 59.9° (tt, top)
     - 6.55 (ss 130 °C, bottom)
     - 0.499
     - 0.275
     - 0.148
     - 80.9 to 112.2
     - 16.8
     - N2 threshold
   * - 1.03 to 1.33
     - 1.35
     - 0.343 (ss −30 °C)
     - 0.345
     - 65.9° (ff 130 °C, top)
     - 6.16 (ss 130 °C, bottom)
     - 0.410
     - 0.330
     - 0.138
     - 81.4 to 113.0
     - 14.6
     - N2 threshold
   * - 1.00 to 1.40
     - 1.30
     - 0.629 (ss −30 °C)
     - 0.632
     - 59.9° (tt, top)
     - 5.82 (ss −30 °C, bottom)
     - 0.499
     - 0.275
     - 0.108
     - 80.9 to 112.2
     - 18.7
     - bandwidth, N2 threshold
   * - 0.95 to 1.45
     - 1.27
     - 1.026 (ss −30 °C)
     - 1.012
     - 54.4° (tt, top)
     - 4.32 (ss −30 °C, bottom)
     - 0.570
     - 0.236
     - 0.057
     - 80.7 to 112.2
     - 23.0
     - linearity, phase margin, bandwidth, pole share, N2 threshold
   * - 1.00 to 1.50
     - 1.24
     - 1.013 (ss −30 °C)
     - 1.043
     - 48.2° (tt, top)
     - 5.99 (ss −30 °C, bottom)
     - 0.647
     - 0.198
     - 0.108
     - 80.4 to 112.2
     - 22.4
     - linearity, phase margin, bandwidth, pole share, N2 threshold

The span chosen is 1.05 V to 1.40 V, the widest that holds. A top of 1.41 V
already puts the crossover at ff −30 °C past half of N1's drain pole (0.511),
and at 1.44 V the phase margin at the tt top is down to 55.7°. The bottom is set
by N2's threshold condition. The span is 0.35 V wide, 1.75 times the first
choice, and the swing at tt grew from 10.2 µA to 16.3 µA. It falls short of
the plan's 0.4 V, which would need the crossover's share of N1's drain pole
at the −30 °C tops held below half with a 1.45 V top, that is a larger gN1
there or a lower crossover at the cold tops alone.

The chosen point was run once more with 0.5 µm of diffusion on every finger,
and over 30 mismatch samples (seeds 1 to 30) at every span top for the loop
gain and at every span bottom for the bandwidth
(``python3 -m blocks.vi_converter.span 1.05-1.40 --width 1.3 --robustness``).

.. list-table::
   :header-rows: 1

   * - Case
     - Nominal
     - 0.5 µm of diffusion
     - Least of 30 samples
   * - Phase margin, tt, top
     - 59.9°
     - 55.4° (review B1)
     - 57.3° (13.4 dB of gain margin)
   * - Phase margin, ff −30 °C, top
     - 61.1°
     - 53.7°
     - 56.5° (9.1 dB)
   * - Phase margin, ss −30 °C, top
     - 84.2°
     - not run alone
     - 81.4° (10.3 dB)
   * - Bandwidth, ss 130 °C, bottom
     - 6.74 MHz
     - 6.82 MHz
     - 6.22 MHz
   * - Bandwidth, ss −30 °C, bottom
     - 8.17 MHz
     - not run alone
     - 7.03 MHz

No sample falls under 55° or 6 MHz, where the fixed tail at 1.03 V to 1.33 V
had 12 of 30 samples under 55° at ff −30 °C, span top (review A1). With
diffusion on every finger the margin at ff −30 °C, span top falls to 53.7°,
under the 55° budget, and it stays open as ``project:review:B1``. With the
cells' extracted netlists the margin at the span tops fails the 55° budget,
because the drawn output mirror loads D1 and G1. The margins in this table
hold on the schematic only.

The seven corners
-----------------

``make study`` gives the previous and the chosen point at every corner in
its report. The first table sets them side by side, the previous point over
1.05 V to 1.25 V with N1 and N2 at 1.39/3.5 and the fixed 2 µA tail, and
the chosen point over 1.05 V to 1.40 V. The swing is Iout at the top less
Iout at the bottom. The figures come from ``make study WORKERS=6`` on the
commit that widens the span.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout top (µA), old / new
     - Iout bottom (µA)
     - Swing (µA)
     - Least PM, bottom and top
     - Bottom −3 dB (MHz)
     - Supply at 3.6 V (µA)
   * - tt
     - 106.1 / 105.5
     - 96.0 / 89.3
     - 10.1 / 16.3
     - 69.3° / 59.9°
     - 12.78 / 11.58
     - 256.3 / 254.2
   * - tt −30 °C
     - 108.7 / 107.8
     - 100.3 / 93.0
     - 8.4 / 14.8
     - 78.2° / 73.2°
     - 19.65 / 12.26
     - 262.0 / 257.6
   * - tt 130 °C
     - 95.2 / 96.4
     - 83.6 / 77.9
     - 11.7 / 18.5
     - 76.7° / 65.9°
     - 6.16 / 9.05
     - 236.3 / 241.4
   * - ss −30 °C
     - 104.8 / 103.3
     - 97.1 / 89.8
     - 7.7 / 13.5
     - 85.6° / 84.2°
     - 15.27 / 8.17
     - 255.5 / 249.6
   * - ss 130 °C
     - 80.6 / 80.8
     - 71.3 / 66.2
     - 9.3 / 14.7
     - 75.8° / 66.8°
     - 6.40 / 6.74
     - 230.2 / 234.0
   * - ff −30 °C
     - 112.4 / 112.2
     - 103.2 / 96.1
     - 9.1 / 16.1
     - 67.0° / 61.1°
     - 24.95 / 17.46
     - 268.5 / 265.7
   * - ff 130 °C
     - 100.8 / 102.5
     - 88.3 / 82.5
     - 12.6 / 19.9
     - 74.2° / 61.6°
     - 7.42 / 12.22
     - 242.3 / 248.8

The swing grew by 58 % to 77 % at every corner, and Iout at the top stayed
centred in the window. The previous point differs from the first choice of
*Compensation and supply* by its later amplifier sizes (P1/P2 as four 0.6/1
fingers, N5 as two 10/1 fingers and the 2.8/1 nulling device).

The second table gives the chosen point in full. The margin of N1 is its
vdsat at the generator's VBIAS against the 1.40 V span top, from the device
table. gN1 and gm4/gN1 are at the span top. The N2 drain margin is
V(G2) − (span top − Vtn) at the span top, with the constant-current Vtn of
the device table. G and Ires of equation (5) come from the device table's k
and Vth, and the simulated ones from a line through Iout at the three span
points of the closed loop. The DC error is that of the core with N1's drain
forced ideally to VIN, over the span. The supply current is taken at the span
top with VDD at 3.6 V at every corner. fc/G1 is the greatest crossover over
the split G1 pole of the loop bench (Device characterisation and the loop
bench, Loop bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt −30 °C
     - tt 130 °C
     - ss −30 °C
     - ss 130 °C
     - ff −30 °C
     - ff 130 °C
   * - VBIAS (V)
     - 2.630
     - 2.424
     - 2.953
     - 2.464
     - 2.785
     - 2.382
     - 2.944
   * - N1 vdsat (V)
     - 1.270
     - 1.047
     - 1.646
     - 1.056
     - 1.506
     - 1.037
     - 1.658
   * - N1 vdsat − span top (V)
     - −0.130
     - −0.353
     - +0.246
     - −0.344
     - +0.106
     - −0.363
     - +0.258
   * - gN1 at the top (µS)
     - 9.40
     - 5.30
     - 20.77
     - 5.25
     - 12.83
     - 5.32
     - 22.43
   * - gm4/gN1 at the top
     - 13.58
     - 27.97
     - 4.84
     - 27.51
     - 7.12
     - 28.56
     - 4.64
   * - Crossover, bottom (MHz)
     - 7.50
     - 8.19
     - 5.97
     - 5.75
     - 4.64
     - 11.40
     - 7.49
   * - Phase margin, bottom
     - 78.1°
     - 83.9°
     - 76.5°
     - 88.5°
     - 79.4°
     - 78.7°
     - 73.1°
   * - Crossover, top (MHz)
     - 21.15
     - 24.82
     - 11.39
     - 18.25
     - 10.48
     - 32.83
     - 13.90
   * - Phase margin, top
     - 59.9°
     - 73.2°
     - 65.9°
     - 84.2°
     - 66.8°
     - 61.1°
     - 61.6°
   * - Closed-loop −3 dB, bottom (MHz)
     - 11.58
     - 12.26
     - 9.05
     - 8.17
     - 6.74
     - 17.46
     - 12.22
   * - N2 drain margin (V)
     - +1.048
     - +1.083
     - +0.988
     - +0.810
     - +0.716
     - +1.357
     - +1.260
   * - Iout, bottom (µA)
     - 89.3
     - 93.0
     - 77.9
     - 89.8
     - 66.2
     - 96.1
     - 82.5
   * - Iout, top (µA)
     - 105.5
     - 107.8
     - 96.4
     - 103.3
     - 80.8
     - 112.2
     - 102.5
   * - Swing (µA)
     - 16.3
     - 14.8
     - 18.5
     - 13.5
     - 14.7
     - 16.1
     - 19.9
   * - G, equation (5) (µS)
     - 65.3
     - 60.5
     - 62.9
     - 56.7
     - 52.4
     - 64.1
     - 67.3
   * - G, simulated (µS)
     - 46.5
     - 42.3
     - 52.8
     - 38.6
     - 41.9
     - 46.1
     - 57.0
   * - Ires, equation (5) (µA)
     - 17.95
     - 30.48
     - 7.22
     - 31.02
     - 7.55
     - 29.77
     - 6.85
   * - Ires, simulated (µA)
     - 40.45
     - 48.45
     - 22.52
     - 49.10
     - 22.30
     - 47.47
     - 22.82
   * - DC error, N1 forced (%)
     - 0.106
     - 0.472
     - 0.252
     - 0.463
     - 0.254
     - 0.484
     - 0.251
   * - Supply at 3.6 V, top (µA)
     - 254.2
     - 257.6
     - 241.4
     - 249.6
     - 234.0
     - 265.7
     - 248.8
   * - Greatest fc/G1
     - 0.24
     - 0.24
     - 0.18
     - 0.18
     - 0.18
     - 0.31
     - 0.21
   * - Nulling device at the top (kΩ)
     - 4.83
     - 7.97
     - 4.22
     - 9.74
     - 5.29
     - 6.73
     - 3.88

The loop table of all 21 cases is in the study's report. The crossover ran
from 4.64 MHz (ss 130 °C, bottom) to 32.83 MHz (ff −30 °C, top).

Mismatch
--------

30 mismatch samples (seeds 1 to 30) of the whole converter were run at the
span top of the chosen point at the locked corners of the two mismatch rows,
and at the two −30 °C loop cases that were fastest at the first choice
(``make study`` on the commit that widens the span).

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout mean (µA)
     - σ (µA)
     - mean − 3.7σ / mean + 3.7σ (µA)
     - Supply mean + 3.7σ at 3.6 V (µA)
     - VBIAS mean (V), σ (mV)
   * - ss 130 °C
     - 80.88
     - 0.35
     - 79.6 / 82.2
     - (3.0 V corner)
     - 2.785, 2.3
   * - ff −30 °C
     - 112.15
     - 1.35
     - 107.1 / 117.2
     - 277.4
     - 2.381, 11.4
   * - ff 130 °C
     - 102.47
     - 0.87
     - 99.3 / 105.7
     - 256.4
     - 2.943, 13.0

At ss 130 °C, VBIAS moves by only 2.3 mV σ, because P10 holds it against the
supply there, so the headroom budget holds in every sample.

.. list-table::
   :header-rows: 1

   * - Case
     - Least margin
     - Mean
     - σ
     - mean − 3σ
     - Crossover (MHz)
   * - ss −30 °C, top
     - 81.4°
     - 84.0°
     - 1.30°
     - 80.1°
     - 15.6 to 23.8
   * - ff −30 °C, top
     - 56.5°
     - 60.8°
     - 1.67°
     - 55.8°
     - 29.1 to 39.4

With the tail that rises with temperature, the crossover at ss −30 °C, span
top spreads over 15.6 MHz to 23.8 MHz, where it ran from 31.5 MHz to
59.2 MHz at the first choice. The span study's robustness run samples the
tt top as well (Input span).

Budgets
-------

The budgets of the chosen point at 1.05 V to 1.40 V are taken from the
signoff run, ``make loop``, the span study's runs and ``make study`` on the
commit that widens the span.

.. list-table::
   :header-rows: 1

   * - Budget
     - Target
     - At the chosen point
   * - Iout at the span top
     - 70 µA to 130 µA at every corner, centred on 95 µA
     - 80.8 µA (ss 130 °C) to 112.2 µA (ff −30 °C), 10.8 µA and 17.8 µA
       inside the window, geometric centre 95.2 µA. Under mismatch,
       79.6 µA to 117.2 µA at mean ± 3.7σ.
   * - Supply current, ff at 3.6 V
     - mean + 3.7σ ≤ 300 µA
     - 277.4 µA at ff −30 °C
   * - VBIAS headroom
     - VBIAS ≤ VDD − 0.2 V at ss 130 °C, 3.0 V
     - 2.785 V, 15 mV inside; 9.9 mV past it with the kit's other library
   * - N1 triode margin
     - vdsat(N1) ≥ span top at every corner
     - missed at the three −30 °C corners by 0.34 V to 0.36 V and at tt by
       0.13 V
   * - N2 drain margin
     - ≥ 0.2 V at every corner
     - 0.716 V at the least (ss 130 °C)
   * - DC linearity, N1 forced ideally
     - within ±0.5 % at every corner
     - 0.484 % at the most (ff −30 °C)
   * - Linearity at 1 MHz, loop and mismatch included
     - within ±0.8 % at every corner
     - 0.471 % (ss −30 °C), 0.491 % at mean + 3σ of 30 samples at ff −30 °C
   * - Phase margin
     - ≥ 55° at every corner and span point
     - 59.9° (tt, top), 56.5° at the least of 30 samples (ff −30 °C, top),
       53.7° with 0.5 µm of diffusion on every finger (ff −30 °C, top)
   * - Loop crossover
     - at most half of the G1 and N1 drain poles at the fastest case
     - 0.306 and 0.499 at ff −30 °C, span top (32.83 MHz)
   * - Transconductance bandwidth
     - ≥ 6 MHz at every corner and span point on the schematic
     - 6.74 MHz (ss 130 °C, bottom), 6.22 MHz at the least of 30 samples
   * - Input span
     - as wide as the other rows allow, 0.4 V with a first stage whose gm1
       holds over temperature
     - 0.35 V

The point misses two budgets. N1's vdsat lies under the span top at the
three −30 °C corners and at tt, so N1 is saturated at the top of the span
there. Raising VBIAS at −30 °C until N1 stays in triode would lift Iout at
ff −30 °C by about 11 µA and the supply by about 27 µA for each 0.1 V, which
the window and the supply row cannot take. The linearity bench holds the
row, so the margin is reported and kept as
``project:weakness:n1_triode_margin``. The span is 0.35 V against the plan's
0.4 V, because the crossover at ff −30 °C, span top reaches half of N1's
drain pole at 1.40 V (Input span). The phase margin with diffusion on every
finger is under 55° at ff −30 °C, span top, and the cells' extracted
netlists fail the budget too (Input span, ``project:review:B1``).

Half-length N2 at the chosen span
---------------------------------

The fault n2_half_length_both (tests/faults/n2_half_length_both.patch) draws
N2 at half its length in both views. It was applied to a copy of the commit
that widens the span, and the converter's benches were run on the copy's
schematic with ``signoff sim signoff/vi_converter.toml BENCH --corner C
--schematic``, with ``--samples 30`` for the two mismatch rows. At 1.05 V to
1.40 V it fails four binding rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - With the fault
     - Without it
     - Fails
   * - linearity
     - at most 1 %
     - 1.140 % (ss −30 °C), 1.073 % (tt −30 °C), 1.031 % (ff −30 °C)
     - 0.471 % (ss −30 °C)
     - yes
   * - iout_top
     - 70 µA to 130 µA
     - 91.3 µA to 129.5 µA
     - 80.8 µA to 112.2 µA
     - no
   * - supply_current
     - at most 300 µA
     - 300.4 µA (ff −30 °C, 3.6 V)
     - 265.7 µA
     - yes
   * - iout_top_mismatch
     - 70 µA to 130 µA
     - 133.7 µA (ff −30 °C, mean + 3σ)
     - 116.2 µA
     - yes
   * - supply_current_mismatch
     - at most 300 µA
     - 310.1 µA (ff −30 °C, mean + 3σ)
     - 275.1 µA
     - yes
   * - bandwidth
     - at least 5 MHz
     - 7.86 MHz (ss 130 °C)
     - 6.74 MHz
     - no

At tt, G rises from 46.2 µS to 76.7 µS and Ires falls from 40.8 µA to
11.1 µA. The wider span lets the uncancelled square term of N2 reach 1.14 %,
so the linearity row now catches the fault at the three −30 °C corners, and
``n2_half_length_linearity`` is no longer a listed miss. The [[fault]]
entries that name these rows need the converter's layout, and
``make check-design`` catches the fault on the netlist without a simulation.

The kit's other library
-----------------------

signoff simulates with the kit's libs.tech/combined models. The chosen point
was run once with libs.tech/ngspice as well, at the seven corners, with the
span study's benches at the same finger width
(``python3 -m blocks.vi_converter.span 1.05-1.40 --width 1.3 --library
ngspice``). The supply current is taken at the span top at the corner's own
VDD, so it is the row's figure at the two ff corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout top (µA), ngspice
     - Iout top (µA), combined
     - VBIAS (V), ngspice
     - Supply (µA), ngspice
     - Least PM, ngspice
     - Least BW (MHz), ngspice
   * - tt
     - 106.25
     - 105.54
     - 2.6504
     - 254.4
     - 57.1° (top)
     - 11.68 (bottom)
   * - tt −30 °C
     - 108.38
     - 107.82
     - 2.4437
     - 257.6
     - 67.3° (top)
     - 12.77 (bottom)
   * - tt 130 °C
     - 96.80
     - 96.42
     - 2.9653
     - 235.2
     - 65.4° (top)
     - 9.04 (bottom)
   * - ss −30 °C
     - 105.82
     - 103.33
     - 2.5696
     - 252.3
     - 75.0° (top)
     - 6.92 (bottom)
   * - ss 130 °C
     - 77.01
     - 80.85
     - 2.8099
     - 187.7
     - 68.7° (top)
     - 5.72 (bottom)
   * - ff −30 °C
     - 110.82
     - 112.20
     - 2.3295
     - 262.5
     - 52.9° (top)
     - 21.23 (bottom)
   * - ff 130 °C
     - 102.94
     - 102.48
     - 2.8743
     - 249.8
     - 55.7° (top)
     - 14.28 (bottom)

With the other library VBIAS at ss 130 °C on 3.0 V is 2.8099 V, 9.9 mV past
the VDD − 0.2 V headroom budget, where the combined library gives 2.7852 V,
14.8 mV inside. The least phase margin falls to 52.9° at ff −30 °C, span top,
under the 55° budget, the crossover there reaches 0.647 of N1's drain pole,
past the half-pole rule, and the least bandwidth falls to 5.72 MHz at
ss 130 °C, span bottom, under the 6 MHz budget and above the 5 MHz row. Iout
at the top stays in the window (77.0 µA to 110.8 µA), the supply current is
at most 262.5 µA, and the worst linearity error is 0.463 % (0.528 % at
mean + 3σ of 30 samples at ff −30 °C). These budgets are missed only with
the other library, and stand in signoff/pending as
``project:weakness:second_library`` and ``project:weakness:vbias_headroom``.

Output mirror at the chosen point
---------------------------------

With P3 at a quarter of P4 the output mirror row became DEFAABBCBBAAFED.
P4 and P5 still share one centroid. P3's lone finger sits in the middle of
the row, 0.275 µm off the centroid because its drain lies on one side, which
only moves N5's share of I1. At the widened span the mirror bench takes
I1 = 93.6 µA and I2 = 12.0 µA (tt, span top) with P4's drain at 1.40 V and
IOUT at 1.225 V, and the mirror_pole bench takes the least I1 of the chosen
point, 63.5 µA at ss 130 °C, span bottom, so that P3 carries 15.9 µA. Both
currents are in ``OPERATING_POINT`` and ``LEAST_POINT`` of design.py, from
the loop bench at 1.05 V to 1.40 V. At the first choice they were 98.6 µA
and 7.5 µA with the drains at 1.25 V and 1.15 V, and 68.3 µA.

``signoff run signoff/vi_converter.toml`` on the commit that widens the span
met spec:mirror_ratio at all seven corners on the extracted cell, with 30
samples a corner. The worst of mean ± 3σ was 0.933 % at ff −30 °C and −0.920 %
at ss −30 °C, where it was −0.994 % at ss −30 °C at the first choice, and the
cell measures 695 µm². At the first choice the pole of P3's diode alone, at
the least I1 and on the extracted cell, was 6.4 MHz at ss 130 °C and 9.1 MHz
at ff −30 °C (``signoff sim signoff/vi_converter.toml mirror_pole``), and the
loop saw it split by N5 across the Miller capacitor at 62.6 MHz to 127.5 MHz.
Output mirror, Results after extraction, gives the figures of every corner.

Review cases
------------

The figures below belong to the findings of the design review table. Apart
from review B they were measured on earlier design points, and most come
from decks written for the review rather than from the project's benches.
The points are named as follows.

.. list-table::
   :header-rows: 1

   * - Point
     - Design
   * - plan
     - the converter as the plan first sized it
   * - starting sizes
     - the loop bench's first sizes (The chosen point), over 1.05 V to 1.25 V
   * - provisional
     - the output mirror's first point, P3 at half of P4 with 42.5 µA in it
   * - point V
     - the study's first point, with a 1/1.3 nulling device whose gate was at
       VDD and a 0.65 pF Miller capacitor
   * - first choice
     - as in *Compensation and supply*, with the core and generator cells
       first drawn for it (N1 and N2 at 1.39/3.5, P9 in the generator)
   * - bypass
     - the first choice with P1/P2 as four 0.6/1 fingers, N5 as two 10/1
       fingers, a 0.2 pF MIM capacitor from VBIAS to VSS and a 3.2/1
       nulling device
   * - previous
     - the previous point of *The seven corners*
   * - withdrawn
     - 1.03 V to 1.33 V with the fixed 2 µA tail
   * - chosen
     - the chosen point

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - #
     - Point and run
     - Figures
   * - R1
     - plan, review
     - With P3 a quarter of P4 at gm/ID = 3 V⁻¹ the P3 to P5 gate pole lay at
       13 MHz to 14 MHz, so a 15 MHz crossover left at most 42°.
   * - R2
     - plan, review
     - The lone diode's overdrive ratio between ss 130 °C and ff −30 °C was
       1.58 to 1.71, where both VBIAS budgets need 1.24 to 1.43.
   * - R3
     - plan, review
     - N1's vdsat was about 0.72 to 0.89 of VBIAS − Vtn.
   * - R4
     - plan, review
     - The loop gain moved by 19 % to 38 % across the span.
   * - R5
     - plan, review
     - A half-length N2 added 0.2 % to 0.5 % of linearity error.
   * - R6
     - plan, review
     - I1 was about 90 % of Iout.
   * - R8
     - plan, review
     - About 70 % of a MOS capacitor's cell lay under gate.
   * - S1
     - plan with 5 µm by 5.5 µm mirror fingers, review decks s1_ss_hot and
       s1_ff_cold
     - gm(P4)/gN1 was 2.51 at ss 130 °C (VIN 1.05 V, VBIAS 2.8 V) and 18.6
       at ff −30 °C (VIN 1.35 V, VBIAS 2.45 V), where N1's vdsat was 1.08 V.
       The spread of 7.4 is far above the 2.5 that one capacitor can take.
   * - S2
     - plan, review deck s2_ff_cold
     - The supply row had about 2 % of margin at ff −30 °C, which about
       2.2 µA more Iout uses up, and a VBIAS error of about 20 mV against
       N1's threshold gives that. 30 samples of N1 against an equal diode
       gave a 3σ shift of 1.9 µA in I1, with the kit's NMOS constant of
       8.2 mV·µm.
   * - M1
     - provisional, extracted output mirror, review
     - With about 32.5 µA in P3 at ss 130 °C the pole fell from 13.1 MHz to
       11.7 MHz, which caps the crossover near 5.6 MHz.
   * - M2
     - provisional, review
     - σ of P4 against P5 was 0.34 % over 30 samples at ff −30 °C. A 4.25 µm
       by 5.8 µm finger would reach 0.30 % but leave P4 only 0.24 V above
       vdsat at ss 130 °C.
   * - M3
     - provisional, extracted output mirror, review
     - Wire resistance scaled by 1.5 at ss 130 °C moved the ratio error by
       0.03 %.
   * - T1
     - plan, review's loop model, and starting sizes, ``make loop SPAN="1.05
       1.25"``
     - A capacitor for 8 MHz at ss 130 °C left ff −30 °C, span top near
       57 MHz with −30° of margin. With the nulling device the loop bench
       gave 63.7° at the least (ff −30 °C, span top) and crossovers of
       4.48 MHz to 52.7 MHz, where the formula gave 4.65 MHz and the model
       4.66 MHz at ss 130 °C, span bottom.
   * - T2
     - plan, review
     - G1 − X ran from −0.31 V (ss −30 °C) to +0.37 V (ff −30 °C).
   * - T3
     - plan, review
     - N2's gate on N1's drain cost about 9°.
   * - T6
     - plan, review
     - The row left 5.4 µA against a 3σ of about 4.75 µA, so a good design
       failed on about 15 % of seeds.
   * - T7
     - plan
     - The area budget held 0.87 pF.
   * - U1
     - plan, review's model, starting sizes at a 1.25 V top, ``make loop``,
       and first choice, ``make study``
     - The ideal model let gm1 move 1.13 times, and a real pair on a fixed
       tail moves 1.26 to 1.55 times. The loop bench then gave gm1 from
       6.64 µS (ss 130 °C) to 9.65 µS (ff −30 °C), 63.7° (ff −30 °C, span
       top) and 5.51 MHz (ss 130 °C, span bottom) at the least. With the
       2 µA tail gm1 still moved from 10.0 µS to 14.2 µS.
   * - U3
     - plan, review
     - A 1/1 NMOS with its gate at VDD spanned 4.66 kΩ (ff −30 °C) to
       15.4 kΩ (ss 130 °C).
   * - V1
     - point V, review's decks, and first choice, ``make study``
     - ss −30 °C, span top crossed at 71.4 MHz with 69.6° and 4.5 dB of gain
       margin, at 0.59 of a G1 pole of about 121 MHz, and fell to 58.2° over
       30 samples, 51.8° at mean − 3σ. After the fix the least of 30 samples
       was 77.1° at ss −30 °C and 63.8° at ff −30 °C, span top, with 78.3°
       and 62.4° at mean − 3σ.
   * - V2
     - point V, review
     - gm4/gN1 rose to about 17 at the span top.
   * - V3
     - point V, review's decks
     - ff −30 °C, span top fell from 63.6° to 58.3° with 0.5 µm of diffusion
       on every finger, and to 54.1° with the low MIM value as well.
   * - V4
     - point V, review
     - The 1/1.3 device at VDD measured 5.66 kΩ (ff −30 °C) to 17.0 kΩ
       (ss 130 °C).
   * - W2
     - first choice, review's GDS case
     - On a 92 µm by 5 µm ring with contacts only in the corners, the middle
       of an 89 µm side lies about 10 kΩ from a contact through the tap.
   * - W6
     - first choice, extracted generator, ``signoff sim
       signoff/vi_converter.toml vbias --samples 30``, review
     - VBIAS at ss 130 °C on 3.0 V was 2.7775 V to 2.7885 V over 30 samples
       (σ 2.42 mV).
   * - W7
     - first choice, extracted generator and core, review, and the schematic
       core in a run of the project
     - VBIAS at ss 130 °C was 2.785 V, 2.985 V and 3.065 V at 3.0 V, 3.3 V
       and 3.6 V, and Iout at the top moved by about 35 µA/V, about 40 times
       the stretch row. The schematic core moved by 35.0 µA/V at ss 130 °C
       and 2.4 µA/V at ss −30 °C.
   * - W8
     - first choice, extracted generator, review
     - With the pair on the extracted TAIL at VIN 1.25 V, ss −30 °C on 3.0 V,
       TAIL sat at 2.598 V and P9 gave 1.944 µA against 2.049 µA in the
       bench.
   * - W9
     - first choice, drawn cells, review
     - The array took 97.9 µm² and the generator 781.4 µm², against 300 µm²
       for both in the plan, which left about 1030 µm² before wiring for the
       rest of the amplifier.
   * - W10
     - first choice, extracted generator, review
     - The VBIAS wire was at most about 224 Ω to each P10 drain, the ripple
       under the 1 MHz triangle 0.66 mV (0.037 % of I1) at ff −30 °C, and the
       generator's current 18.06 µA at ff −30 °C on 3.6 V.
   * - X1
     - first choice, review's deck
     - Equation (5) missed the nominal G by 13 % to 46 %, and a half-length
       N2 in both views moved G by 40 % to 91 %.
   * - X2
     - first choice, review
     - A 1.00 V bottom cost about 7 % to 9 % of the bandwidth at the hot
       bottoms.
   * - X3
     - signoff/vi_converter.toml at the commit that adds the converter
       benches
     - The converter added about 150 sampled runs, and a fault on a sampled
       row would add 210. The spec group runs 390 simulations: 210 mirror
       samples, 97 transfer, 62 supply and 7 each of linearity, ac and line.
   * - X5
     - plan's floorplan, review
     - The MIM plate would be 7.88 µm tall.
   * - Y, no fault
     - bypass, review's decks
     - The DC point at the span top matched the first choice within 1 nA,
       N5's gm lay within 1.7 % of one 20/1 finger, and the least bandwidth
       under mismatch at tt 130 °C, span bottom was 5.46 MHz.
   * - Y1
     - bypass, review's decks, second library, and previous, ``make loop``
       once with that library
     - At ff −30 °C, span top the change gave 46.2° at a 68.5 MHz crossover,
       against 59.0° for the first choice in the same deck, and 39.7° at the
       least of 30 samples. The bypass alone took the first choice to 52.1°,
       and the pair and N5 alone to 54.1°. The loop bench gave 54.8°.
   * - Y2
     - bypass, review's decks
     - With diffusion the change gave 54.2° at ff −30 °C, span top, and
       47.6° at mean − 3σ of 30 samples. The 2.8/1 device without the bypass
       gave 60.8° and 56.2°.
   * - Y3
     - bypass, review's decks
     - N1's drain impedance had −29° of phase at its 3 dB point rather than
       −45°, and lagged at the crossover (ss −30 °C, span top) by 22.4°
       without the bypass and 20.3° with it.
   * - Y4
     - bypass, review's decks
     - At ss −30 °C, span top the crossover ran from 37.5 MHz to 77.1 MHz
       over 30 samples, over half of N1's drain pole in 3. With the 42.7 fF
       on X the split pole was 105.2 MHz, where the estimate gave 119.1 MHz.
   * - Y5
     - bypass, review's decks
     - Four 0.6/1 fingers raised gm1 over one 2/1 finger by 9.2 % at
       ff −30 °C, span top with the second library. 0.5 µm fingers left
       5.68 MHz at tt 130 °C, span bottom.
   * - Z, no fault
     - previous, review's decks
     - Tian's method matched the loop bench within 0.1° and 0.02 MHz, and
       the search for a second crossover took 474 loop runs. At 130 °C the
       nulling zero lay 271 MHz to 1.3 GHz away in the right half-plane,
       with the crossover at 4.4 MHz to 7.0 MHz and at least 20.1 dB of gain
       margin.
   * - Z1
     - previous, seeds 1000 to 1329 in the review's decks, seed 1176 again
       with ``make loop``
     - Seed 1176 gave 51.8° at an 89.3 MHz crossover with 3.3 dB of gain
       margin. VBIAS was 18.5 mV low and the nulling threshold 12 mV high, so
       at 0.21 V of overdrive the device rose from 10.0 kΩ to 11.9 kΩ and the
       loop gain above the zero from 1.96 to 2.54. A kit poly resistor in its
       place kept 78.6° and 8.6 dB over the 330 samples.
   * - Z2
     - previous, ``make loop`` and the review's decks
     - The gain margin at ss −30 °C, span top was 6.0 dB, and seed 1068 there
       passed on 60.3° with 3.8 dB and 6.5 dB of closed-loop peaking at
       135 MHz.
   * - Z3
     - previous, ``make loop`` and the review's decks
     - N1's drain pole share was 0.461 at ff −30 °C, span top, against 0.447
       at the fastest case, and 0.57 to 0.60 at the −30 °C span tops with
       diffusion. The two poles and the zero gave margins 14° to 17° above
       the measured ones.
   * - Z4
     - previous, review's decks
     - With the second library ff −30 °C, span top kept 54.7°, and the
       fastest cold crossover was 46.8 MHz in the first library and 26.7 MHz
       in the second. An ideal 0.6 µA tail at −30 °C gave 62.9° there.
   * - A1
     - withdrawn, review's decks
     - At ff −30 °C, span top the margin of 55.25° (55.2° in the change's own
       run) fell to 49.4° at the least of 30 samples, 12 of them under 55°,
       and to 48.2° with diffusion. Each femtofarad on N1's drain cost about
       0.9°.
   * - A2
     - withdrawn, review's decks
     - At ss −30 °C, span top the gain margin was 4.5 dB. Over 30 samples the
       margin fell to 30.4° (11 under 55°) with 2.2 dB of gain margin, and
       the loop gain stayed within 2.3 dB of unity from 42 MHz to 75 MHz.
   * - A3
     - withdrawn, review's decks
     - At tt 130 °C, span bottom the bandwidth of 6.05 MHz fell to 5.48 MHz
       at the least of 30 samples, 14 of them under 6 MHz.
   * - A4
     - withdrawn, review's decks
     - N2's overdrive of 0.1 V left it at gm/Id = 12.5 V⁻¹ at the ss −30 °C
       bottom, and the tail's gm/gds fell from 185 to 65 at the top.
   * - A5
     - withdrawn, schematic, review's decks
     - With P4's drain at 1.33 V and P5's at 1.18 V the mirror's systematic
       error rose by 0.03 to 0.06 points, and \|mean\| + 3.7σ came to 1.35 %
       and 1.36 % at the −30 °C corners.
   * - B, no fault
     - chosen, about 1500 of the review's decks
     - Supply and IBIAS ramps of 1 µs and 100 µs found no second operating
       point. The Miller capacitor's largest current under the triangle was
       0.092 µA against a least tail of 0.370 µA over 30 samples.
   * - B1
     - chosen, review's decks
     - With diffusion the least of 30 samples at ff −30 °C, span top was
       51.9°, and the crossing ff 130 °C on 3.0 V gave 53.6°. A 1.33 V top
       restored 56.2° at mean − 3σ with diffusion.
   * - B2
     - chosen, review's decks
     - The bandwidth at ss 130 °C, span bottom was 6.26 MHz at the least of
       30 samples and about 5.87 MHz at mean − 3.7σ.
   * - B3
     - chosen, review's decks
     - The tail's σ was 9.7 % at ss −30 °C and about 3 % at 130 °C, and it
       moved the margin by about 0.2° and the cold bandwidth by about
       0.2 MHz.
   * - B4
     - chosen, review's decks
     - The tail rose by 53 % from 3.0 V to 3.6 V at ss 130 °C, P10 was out of
       saturation at tt 130 °C on 3.3 V (−16 mV), and P9's least headroom was
       0.229 V at ss 130 °C, span top. At the supply extremes the margin
       stayed at 59.7° or more and the bandwidth at 6.90 MHz or more, except
       at the crossing of B1.
   * - B, peaking
     - chosen, review's decks
     - The closed-loop transfer peaked by 4 dB to 8 dB.
