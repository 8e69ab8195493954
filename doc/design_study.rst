Operating-point study
=====================

The converter runs over a 1.05 V to 1.25 V input span. N1 and N2 are two
fingers each of a 1.39/3.5 thick-oxide NMOS about a common centroid, and
VBIAS comes from a long NMOS diode fed by a copy of IBIAS. P3 is a quarter of
P4, so N5 carries I1/4. The first stage runs on a 2 µA tail, and the loop is
compensated by a 0.74 pF MIM capacitor from G1 to the first-stage output in
series with a 3/1 NMOS whose gate is at VBIAS. At this point Iout at the span
top lies between 80.6 µA and 112.4 µA over the seven corners, the supply
current at 3.6 V is at most 268.5 µA, the phase margin is at least 66.1° and
the closed-loop bandwidth at least 6.04 MHz, all on the schematic.

The drawn amplifier changed three sizes at this point, all recorded in
*Amplifier and loop*: P1/P2 as four 0.6/1 fingers each, N5 as two 10/1
fingers and a 2.8/1 nulling device. The DC point, the generator and the
output mirror did not change, and ``make study`` now runs with those
records.

Every figure in this document comes from one run of ``make study WORKERS=6``
on the commit that adds this document, which writes its report to
build/study/report.txt, unless another run is named. The study renders the converter from the records in
blocks/vi_converter/design.py with kit devices only, in the loop bench of the
characterisation document. IBIAS is an ideal 10 µA sink, VIN an ideal source
and IOUT is held at the middle of the span (1.15 V). The Miller capacitor
takes the kit's low or high MIM value at the corners whose limits name one
(ff and ss).

The chosen point
----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Notes
   * - N1, N2
     - 2 × 1.39/3.5 each
     - common centroid, row DABBAD
   * - P1, P2
     - 2/1
     - unchanged from the starting sizes
   * - N3, N4
     - 1/1
     - unchanged
   * - P8, P9, P10
     - 10, 2 and 6 fingers of 2/4
     - P8 takes IBIAS, P9 is the 2 µA tail, P10 feeds the generator with 6 µA
   * - VBIAS diode N6
     - 0.9/20
     - one finger between two dummies
   * - N5
     - 20/1
     - carries I1/4
   * - Nulling device
     - 3/1 NMOS, gate at VBIAS
     - in series with the Miller capacitor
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

Five generators were tried at schematic level, each at the seven corners.
Each VBIAS was then applied to the core with N1's drain forced ideally to VIN
(the core bench of the characterisation document) to give Iout at the span
top. The spread is the greatest Iout at the top over the least, and the
headroom is VDD − 0.2 V − VBIAS at ss 130 °C on 3.0 V, which must not be
negative.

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

Each line below is the chosen point with one change, run at the seven
corners and the bottom, middle and top of the span. The margin is the least
phase margin, the bandwidth the least −3 dB frequency of Iout/VIN at the span
bottom, and the supply current the greatest at the span top at the corner's
own VDD.

.. list-table::
   :header-rows: 1

   * - Change
     - Least margin
     - Least bandwidth (MHz)
     - Iout top (µA)
     - Supply (µA)
   * - none (chosen)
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

P3 at a quarter of P4 frees 26 µA of supply at ff −30 °C, and it also kept
the margin. With P3 at half of P4 and the rest of the chosen point, the
margin at ss −30 °C, span top fell to 9.4°. The nulling device's gate sits at
VBIAS rather than VDD, because VBIAS rises with temperature and is about the
same at ss and ff at −30 °C. The device then measured 6.3 kΩ to 9.2 kΩ at the
−30 °C corners, where its zero sets the margin, and 3.6 kΩ to 5.0 kΩ at
130 °C. The 2.5/1 device has the larger least margin, but in its run folders
the crossover at ss −30 °C, span top lay at 62.9 MHz, 0.52 of the G1 pole
estimate, because its higher resistance there holds the loop gain near 0 dB
over a wide band. The chosen 3/1 device put that crossover at 39.0 MHz
(0.32), and 3.5/1 lost margin at ff −30 °C. The tail and the Miller
capacitor trade the bandwidth at 130 °C against the margin at −30 °C. A 2 µA
tail and 0.74 pF leave both with room, and with 0.5 µm of diffusion on every
finger the least margin fell by 5.8°.

The seven corners
-----------------

The table gives the chosen point at every corner. The margin of N1 is its
vdsat at the generator's VBIAS against the 1.25 V span top, from the device
table. gN1 and gm4/gN1 are at the span top. The N2 drain margin is
V(G2) − (span top − Vtn) at the span top, with the constant-current Vtn of
the device table. G and Ires of equation (5) come from design.py, and the
simulated ones from a line through Iout at the three span points of the
closed loop. The DC error is that of the core with N1's drain forced ideally
to VIN, over the span. The supply current is taken at the span top with VDD
at 3.6 V at every corner. fc/G1 is the greatest crossover over the G1 pole
estimate, (gm3 + gm5)/(2π·C), with C the gate and drain capacitance on G1.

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
     - 1.048
     - 1.647
     - 1.057
     - 1.508
     - 1.038
     - 1.658
   * - N1 vdsat − span top (V)
     - +0.020
     - −0.202
     - +0.397
     - −0.193
     - +0.258
     - −0.212
     - +0.408
   * - gN1 at the top (µS)
     - 17.69
     - 9.28
     - 30.92
     - 9.27
     - 21.32
     - 9.22
     - 33.04
   * - gm4/gN1 at the top
     - 7.39
     - 16.44
     - 3.29
     - 16.05
     - 4.37
     - 16.93
     - 3.18
   * - Crossover, bottom (MHz)
     - 8.14
     - 16.60
     - 4.30
     - 14.79
     - 4.46
     - 19.13
     - 4.85
   * - Phase margin, bottom
     - 77.4°
     - 83.3°
     - 80.4°
     - 91.2°
     - 80.3°
     - 76.5°
     - 78.7°
   * - Crossover, top (MHz)
     - 14.49
     - 37.12
     - 6.06
     - 38.96
     - 6.84
     - 39.50
     - 6.75
   * - Phase margin, top
     - 68.8°
     - 77.2°
     - 76.7°
     - 87.6°
     - 75.6°
     - 66.1°
     - 74.5°
   * - Closed-loop −3 dB, bottom (MHz)
     - 12.59
     - 19.70
     - 6.04
     - 15.45
     - 6.39
     - 24.78
     - 7.17
   * - Greatest fc/G1
     - 0.14
     - 0.30
     - 0.08
     - 0.32
     - 0.10
     - 0.31
     - 0.09
   * - Nulling device at the top (kΩ)
     - 4.53
     - 7.52
     - 3.94
     - 9.20
     - 4.95
     - 6.36
     - 3.63
   * - N2 drain margin (V)
     - 1.337
     - 1.380
     - 1.263
     - 1.104
     - 0.988
     - 1.657
     - 1.538
   * - Iout, bottom (µA)
     - 96.0
     - 100.3
     - 83.6
     - 97.1
     - 71.3
     - 103.2
     - 88.3
   * - Iout, top (µA)
     - 106.1
     - 108.7
     - 95.2
     - 104.8
     - 80.6
     - 112.4
     - 100.8
   * - G, equation (5) (µS)
     - 70.6
     - 65.4
     - 68.1
     - 61.5
     - 56.8
     - 69.2
     - 72.7
   * - G, simulated (µS)
     - 50.5
     - 42.0
     - 58.4
     - 38.5
     - 46.5
     - 45.6
     - 62.8
   * - Ires, equation (5) (µA)
     - 19.49
     - 33.05
     - 7.87
     - 33.54
     - 8.23
     - 32.33
     - 7.48
   * - Ires, simulated (µA)
     - 43.01
     - 56.14
     - 22.26
     - 56.70
     - 22.46
     - 55.27
     - 22.39
   * - DC error, N1 forced (%)
     - 0.064
     - 0.115
     - 0.082
     - 0.111
     - 0.087
     - 0.122
     - 0.081
   * - Supply at 3.6 V, top (µA)
     - 256.3
     - 262.0
     - 236.3
     - 255.5
     - 230.2
     - 268.5
     - 242.3

The loop table of all 21 cases is in the study's report. The crossover ran
from 4.30 MHz (tt 130 °C, bottom) to 39.5 MHz (ff −30 °C, top), and no case
showed peaking.

Mismatch
--------

30 mismatch samples (seeds 1 to 30) of the whole converter were run at the
span top at the locked corners of the two mismatch rows, and at the two
fastest loop cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout mean (µA)
     - σ (µA)
     - mean − 3.7σ / mean + 3.7σ (µA)
     - Supply mean + 3.7σ at 3.6 V (µA)
     - VBIAS mean (V), σ (mV)
   * - ss 130 °C
     - 80.50
     - 0.48
     - 78.7 / 82.3
     - (3.0 V corner)
     - 2.785, 2.4
   * - ff −30 °C
     - 112.20
     - 1.64
     - 106.1 / 118.3
     - 281.9
     - 2.380, 12.0
   * - ff 130 °C
     - 100.67
     - 0.97
     - 97.1 / 104.3
     - 250.2
     - 2.943, 13.8

At ss 130 °C, VBIAS moves by only 2.4 mV σ, because P10 holds it against the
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
     - 77.1°
     - 86.7°
     - 2.80°
     - 78.3°
     - 31.5 to 59.2
   * - ff −30 °C, top
     - 63.8°
     - 66.2°
     - 1.29°
     - 62.4°
     - 34.6 to 45.8

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Budget
     - Target
     - At the chosen point
   * - Iout at the span top
     - 70 µA to 130 µA at every corner, centred on 95 µA
     - 80.6 µA (ss 130 °C) to 112.4 µA (ff −30 °C), 10.6 µA and 17.6 µA
       inside the window, geometric centre 95.2 µA. Under mismatch,
       78.7 µA to 118.3 µA at mean ± 3.7σ.
   * - Supply current, ff at 3.6 V
     - mean + 3.7σ ≤ 300 µA
     - 281.9 µA at ff −30 °C
   * - VBIAS headroom
     - VBIAS ≤ VDD − 0.2 V at ss 130 °C, 3.0 V
     - 2.785 V, 15 mV inside
   * - N1 triode margin
     - vdsat(N1) ≥ span top at every corner
     - missed at the three −30 °C corners by 0.19 V to 0.21 V
   * - N2 drain margin
     - ≥ 0.2 V at every corner
     - 0.988 V at the least (ss 130 °C)
   * - DC linearity, N1 forced ideally
     - within ±0.3 % at every corner
     - 0.122 % at the most (ff −30 °C)
   * - Phase margin
     - ≥ 55° at every corner and span point
     - 66.1° (ff −30 °C, top), 62.4° at mean − 3σ of 30 samples
   * - Transconductance bandwidth
     - > 5 MHz at every corner and span point
     - 6.04 MHz (tt 130 °C, bottom)
   * - Input span
     - as wide as the other rows allow, at least 0.15 V
     - 0.2 V

The point misses one budget. N1's vdsat lies under the span top at the three
−30 °C corners, so N1 is saturated at the top of the span there, and at
ff −30 °C over all of it. Raising VBIAS at −30 °C until N1 stays in triode
would lift Iout at ff −30 °C by about 11 µA and the supply by about 27 µA for
each 0.1 V, which the window and the supply row cannot take, while a lower
span top costs input range. The DC error with N1 forced ideally stays at
0.122 % or less, and the loop holds its margin with gN1 as it is, so the
margin is reported and kept as ``project:weakness:n1_triode_margin`` in
signoff/pending. The simulated G lies 14 % to 37 % under equation (5) over
the corners (``project:weakness:equation5``).

Output mirror at the chosen point
---------------------------------

With P3 at a quarter of P4 the output mirror row became DEFAABBCBBAAFED.
P4 and P5 still share one centroid. P3's lone finger sits in the middle of
the row, 0.275 µm off the centroid because its drain lies on one side, which
only moves N5's share of I1. The mirror bench takes I1 = 98.6 µA and
I2 = 7.5 µA (tt, span top) with P4's drain at 1.25 V and IOUT at 1.15 V, and
the mirror_pole bench takes the least I1 of the chosen point, 68.3 µA at
ss 130 °C, span bottom, so that P3 carries 17.1 µA. Both currents are in
``OPERATING_POINT`` and ``LEAST_POINT`` of design.py.

``signoff run signoff/vi_converter.toml`` on the same commit met
spec:mirror_ratio at all seven corners on the extracted cell, with 30 samples
a corner. The worst of mean ± 3σ was −0.994 % at ss −30 °C, and the cell
measures 695 µm². The pole of P3's diode alone, at the least I1 and on the
extracted cell, is 6.4 MHz at ss 130 °C and 9.1 MHz at ff −30 °C
(``signoff sim signoff/vi_converter.toml mirror_pole``). The loop sees it
split by N5 across the Miller capacitor, at 62.6 MHz (ss 130 °C, bottom) to
127.5 MHz (ff −30 °C, top) in the estimate of the seven-corner table. The
output mirror document gives the figures of every corner.
