Device characterisation and the loop bench
==========================================

The converter is sized from two schematic-level measurements. The unit
devices are characterised at the seven locked corners, and equation (5)
of the paper gives Ires and G from the result. The loop bench then measures
the converter's loop gain and its closed-loop transconductance with the real
first stage and the VBIAS generator. Both run on kit devices rendered from
the primitives' templates, with the sizes of the chosen operating point in
``blocks/vi_converter/design.py``.

Device characterisation
-----------------------

``Device.sweep()`` renders bayline/templates/device_sweep.sp and runs it at
one corner. The bench writes three sweeps into its run folder and prints the
model's operating point at a given bias.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Bias
     - Used for
   * - saturation
     - Id against \|Vgs\| at \|Vds\| = 2 V
     - k and Vth from a straight line through √Id over a gate window
   * - linear
     - Id against \|Vgs\| at \|Vds\| = 0.1 V
     - threshold at a constant current of 0.1 µA × W/L
   * - output
     - Id against \|Vds\| at the bias \|Vgs\|
     - vdsat where gds falls to 0.1 of its value at Vds = 0, and gds at the
       bias \|Vds\|

The extraction is in ``bayline.measure`` (``square_law_fit``,
``constant_current_threshold``, ``saturation_voltage`` and
``drain_conductance``). k and Vth come from the saturation sweep, because
equation (5) takes its square law from N2, which works saturated with its
gate in the input span. The NMOS window is therefore the span, 1.05 V to
1.40 V. The PMOS window is 1.8 V to 2.4 V, around the gate of P4.

VBIAS is set by the generator, an NMOS diode (N6, 0.9/20) fed by P10 of the
IBIAS mirror. ``make characterisation`` first simulates the generator with
its mirror at every corner and writes VBIAS and the feed current to
build/views/vbias.csv. It then characterises the core unit (1.30/3.5 NMOS,
two fingers each for N1 and N2) and the mirror unit (5/5.5 PMOS) at every
corner and writes build/views/devices.csv. ``make views`` copies both tables
into views/, where ``design.vbias()`` and ``design.transfer()`` read them and
signoff's rebuilt check holds them equal to a fresh build. The NMOS vdsat and
gds are taken at N1's bias, with the corner's VBIAS from views/vbias.csv on
the gate and the drain at the 1.40 V span top. The PMOS figures are taken at
\|Vgs\| = 2.1 V with the drain at the span top.

The table below is views/devices.csv as committed by ``make views`` at
commit 3343797.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS k (µA/V²)
     - NMOS Vth (V)
     - N1 vdsat (V)
     - PMOS k (µA/V²)
     - PMOS Vth (V)
   * - tt
     - 80.99
     - 0.772
     - 1.270
     - 25.02
     - 0.904
   * - tt −30 °C
     - 113.06
     - 0.852
     - 1.047
     - 33.00
     - 1.024
   * - tt 130 °C
     - 49.73
     - 0.625
     - 1.646
     - 16.95
     - 0.684
   * - ss −30 °C
     - 108.13
     - 0.879
     - 1.056
     - 32.60
     - 1.070
   * - ss 130 °C
     - 47.67
     - 0.653
     - 1.506
     - 16.77
     - 0.731
   * - ff −30 °C
     - 117.84
     - 0.825
     - 1.037
     - 33.41
     - 0.978
   * - ff 130 °C
     - 51.78
     - 0.597
     - 1.658
     - 17.13
     - 0.637

Note that the PMOS Vth from the fit lies 0.12 V to 0.21 V below its
constant-current threshold, because its window is far above threshold. At
the generator's VBIAS, N1's vdsat lies 0.34 V to 0.36 V under the 1.40 V
span top at the three −30 °C corners and 0.13 V under it at tt, and above it
at the three 130 °C corners.

tests/test_device_characterisation.py holds the constant-current threshold
at W/L = 5/4 to the plan's table within 2 mV at five corners, the model's
vdsat to the gds-fraction voltage within 5 % (NMOS) and 10 % (PMOS), and the
model's gds to the slope of the output sweep within 1 %.

Ires and G
----------

``design.transfer(corner)`` returns Ires = (k/2)(W/L)Vth² and
G = k(W/L)(VBIAS − 2Vth) with k and Vth from views/devices.csv and the
generator's VBIAS from views/vbias.csv. ``make core`` compares them with a
core bench in which N1's drain is forced to VIN by an ideal controlled source
and VBIAS is held at the same value, and prints the DC linearity error of the
simulated core over the span. The table below is from ``make core`` at
commit 3343797.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBIAS (V)
     - G eq. (5) (µS)
     - G simulated (µS)
     - Ires eq. (5) (µA)
     - Ires simulated (µA)
     - Iout at 1.40 V eq. (5) / simulated (µA)
     - DC error (%)
   * - tt
     - 2.63
     - 65.30
     - 45.59
     - 17.95
     - 41.57
     - 109.4 / 105.4
     - 0.106
   * - tt −30 °C
     - 2.42
     - 60.45
     - 41.29
     - 30.48
     - 49.39
     - 115.1 / 107.7
     - 0.472
   * - tt 130 °C
     - 2.95
     - 62.92
     - 52.24
     - 7.22
     - 23.28
     - 95.3 / 96.2
     - 0.252
   * - ss −30 °C
     - 2.46
     - 56.72
     - 37.72
     - 31.02
     - 49.98
     - 110.4 / 103.3
     - 0.463
   * - ss 130 °C
     - 2.79
     - 52.39
     - 41.30
     - 7.55
     - 23.07
     - 80.9 / 80.7
     - 0.254
   * - ff −30 °C
     - 2.38
     - 64.10
     - 44.95
     - 29.77
     - 48.53
     - 119.5 / 112.0
     - 0.484
   * - ff 130 °C
     - 2.94
     - 67.32
     - 56.33
     - 6.85
     - 23.56
     - 101.1 / 102.2
     - 0.251

Equation (5) gives Iout at the span top within 7 % at every corner, but the
simulated slope is only 0.67 to 0.84 of the predicted G, and the simulated
intercept is 1.6 to 3.4 times the predicted Ires. The slope gap is widest at
−30 °C. N1 runs near or past saturation, where the kit's bulk-charge factor of
about 1.2 flattens its triode current, so the square terms of N1 and N2 no
longer cancel as the paper assumes. The saturation fit was kept because no
other extraction closed the gap. In a one-off comparison at the starting
sizes, made while the extraction was chosen and not kept in the project, a
constant-current threshold with k from the same fit moved the tt ratio of
simulated to predicted G by about 0.01, and a linear-region extrapolation
widened the gap. The gap is listed as ``project:weakness:equation5``,
because a design check that holds G to equation (5) alone cannot resolve
the change in G that a half-length N2 makes. tests/test_design.py holds the
tt ratios of simulated to predicted G, Ires and top Iout within 5 % of 0.704,
2.254 and 0.983, and checks the arithmetic of equation (5) against a hand
calculation. The run above gave 0.698, 2.316 and 0.964.

Loop bench
----------

blocks/vi_converter/templates/study/loop.sp places the converter's schematic,
rendered by ``blocks/vi_converter/converter.py`` from the records in
design.py (Amplifier and loop), and ``blocks/vi_converter/loop.py`` renders
and runs it. The supply is the corner's VDD, IBIAS is an ideal 10 µA source,
and IOUT is held at the middle of the span (1.225 V).

The schematic benches use the kit's typical MIM model. At corners whose
limits set cap = "low" (ff) or "high" (ss), the converter is rendered with
the area of each MIM plate scaled by the kit's low or high MIM factor, 0.8807
or 1.1268 (``design.MIM_CORNER``), so each side is scaled by the square root
of the factor. For a comparison, ``loop.simulate()`` can hold VBIAS with an
ideal source in place of the generator's diode, which then sinks the feed of
P10. Its ``diffusion`` option (µm) gives every finger drain and source
junctions of that length, with an area of W × diffusion and a perimeter of
2(W + diffusion). Without it the fingers are rendered with no junction
parameters.

The bench has three forms.

.. list-table::
   :header-rows: 1

   * - Form
     - Analysis
     - Figures
   * - open
     - loop broken between N1's drain and P2's gate, AC from 10 Hz to
       10 GHz, then N1's drain impedance with G1 at AC ground
     - loop gain, gm1, gm3, gm4, gm5, gN1, nulling resistance, Miller
       capacitance, I1, VIN, VBIAS, idd, g2_v, G1 − X, the G1 pole estimate,
       N1's drain pole and the N3/N4 mirror pole estimate
   * - closed
     - AC drive on VIN, from 10 Hz to 1 GHz
     - Iout/VIN and the DC Iout
   * - op
     - DC operating point, for supply and mismatch runs
     - Iout, idd, VBIAS and G1 − X

The open form measures the return ratio by Middlebrook's double injection.
A series voltage source and a shunt current source sit at the break, both
zero at DC, and two AC runs give Tv and Ti, combined as
T = (Tv·Ti − 1)/(Tv + Ti + 2). A third AC run grounds G1 through a
capacitor that is 1e-30 F in the first two runs and 1 F in the third, drives
the shunt source alone and reads N1's drain impedance. N1's drain pole is the
single pole that lags as much as that impedance does at the crossover. The
split G1 pole is estimated as (gm3 + gm5)·Cc/(2π(Cx·Cg1 + Cc(Cx + Cg1))),
with Cg1 the gate capacitance of P3, P4 and P5 plus the drain capacitance of
P3 and N5, and Cx the gate capacitance of N5 plus the drain capacitance of N4
and P2. The closed form reads Iout/VIN. Its sweep stops at 1 GHz, because
above about 5 GHz the gate feedthrough from the ideal VIN source rises above
the DC transfer and would read as peaking. ``bayline.measure.crossover``
takes the last downward crossing of \|T\| = 1 and the phase margin there,
and ``f3db`` the first fall of a response 3 dB below its low-frequency
value.

``make loop`` runs the open and closed forms at the seven corners and at the
bottom, middle and top of the design's span (``SPAN="BOTTOM TOP"`` sets
another), each case in its own run folder (build/loop/<corner>/<point>/<form>).
It prints a line for each case, then the least phase and gain margins, the
least closed-loop bandwidth and the least and greatest crossover, and exits 1
unless every case holds 55° and the fastest case crosses over at no more
than half of the split G1 pole and of N1's drain pole. ``make test`` runs it.
The op form is run by the operating-point study, with the kit's mismatch
sections for the mismatch runs. The figures of the drawn converter are given
in *Amplifier and loop*, and those of the study's point in *Operating-point
study*.

tests/test_loop_bench.py runs ss 130 °C at the span bottom and holds the
crossover within 15 % of the formula under Amplifier in the architecture
(from the bench's own gm1, gm3, gm4, gm5, gN1 and capacitance) and of the
plan's ideal-first-stage loop model run with the same gm1, nulling
resistance and capacitance (saved in tests/fixtures/). Run once at commit
3343797, the bench crossed there at 4.64 MHz, against 4.91 MHz from the
formula and 4.58 MHz from the model. The same test holds the supply current
within 3 % of the sum of the branches (2·Iout + I1/4, IBIAS with the
generator's feed, and the tail with P11's share), checks the G1 pole estimate
with P3 alone on G1 against the pole of G1's impedance in an AC run at
ss 130 °C (6.74 MHz against 6.80 MHz), and measures N1's drain lag at
ss −30 °C, span top again with G1 held by a voltage source.
