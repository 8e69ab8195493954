Device characterisation and the loop bench
==========================================

The converter is sized from two schematic-level measurements. The unit
devices are characterised at the seven locked corners, and equation (5)
of the paper gives Ires and G from the result. The loop bench then measures
the converter's loop gain and its closed-loop transconductance with the real
first stage. Both run on kit devices rendered from the primitives'
templates, with the starting sizes in ``blocks/vi_converter/design.py``.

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
1.25 V. The PMOS window is 1.8 V to 2.4 V, around the gate of P4.

``make characterisation`` characterises the core unit (0.905/3.5 NMOS, two
fingers each for N1 and N2) and the mirror unit (5/5.5 PMOS) at every corner
and writes build/views/devices.csv. ``make views`` copies it to
views/devices.csv, which design.py reads and signoff's rebuilt check holds
equal to a fresh build. The NMOS vdsat and gds are taken at N1's bias, with
VBIAS on the gate and the drain at the span top. The PMOS figures are taken
at \|Vgs\| = 2.1 V with the drain at the span top.

The table below is views/devices.csv as built by ``make views``.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS k (µA/V²)
     - NMOS Vth (V)
     - N1 vdsat (V)
     - PMOS k (µA/V²)
     - PMOS Vth (V)
   * - tt
     - 81.34
     - 0.776
     - 1.275
     - 25.02
     - 0.904
   * - tt −30 °C
     - 112.42
     - 0.854
     - 1.086
     - 33.00
     - 1.024
   * - tt 130 °C
     - 50.70
     - 0.632
     - 1.568
     - 16.95
     - 0.684
   * - ss −30 °C
     - 107.80
     - 0.882
     - 1.084
     - 32.60
     - 1.070
   * - ss 130 °C
     - 48.86
     - 0.663
     - 1.569
     - 16.77
     - 0.731
   * - ff −30 °C
     - 116.73
     - 0.825
     - 1.091
     - 33.41
     - 0.978
   * - ff 130 °C
     - 52.54
     - 0.600
     - 1.569
     - 17.13
     - 0.637

Note that the PMOS Vth from the fit lies 0.12 V to 0.21 V below its
constant-current threshold, because its window is far above threshold. With
the starting VBIAS of 2.45 V at −30 °C, N1's vdsat is under the 1.25 V span
top at all three cold corners, so N1 is saturated there.

tests/test_device_characterisation.py holds the constant-current threshold
at W/L = 5/4 to the plan's table within 2 mV at five corners, the model's
vdsat to the gds-fraction voltage within 5 % (NMOS) and 10 % (PMOS), and the
model's gds to the slope of the output sweep within 1 %.

Ires and G
----------

``design.transfer(corner)`` returns Ires = (k/2)(W/L)Vth² and
G = k(W/L)(VBIAS − 2Vth) with k and Vth from views/devices.csv and the
corner's VBIAS. ``make core`` compares them with a core bench in which N1's
drain is forced to VIN by an ideal controlled source, and prints the DC
linearity error of the simulated core over the span.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBIAS (V)
     - G eq. (5) (µS)
     - G simulated (µS)
     - Ires eq. (5) (µA)
     - Ires simulated (µA)
     - Iout at 1.25 V eq. (5) / simulated (µA)
     - DC error (%)
   * - tt
     - 2.60
     - 44.09
     - 31.38
     - 12.66
     - 27.64
     - 67.8 / 66.8
     - 0.061
   * - tt −30 °C
     - 2.45
     - 43.15
     - 27.34
     - 21.20
     - 37.44
     - 75.1 / 71.7
     - 0.085
   * - tt 130 °C
     - 2.80
     - 40.29
     - 33.58
     - 5.23
     - 14.73
     - 55.6 / 56.7
     - 0.083
   * - ss −30 °C
     - 2.45
     - 38.19
     - 24.00
     - 21.71
     - 36.14
     - 69.4 / 66.2
     - 0.100
   * - ss 130 °C
     - 2.80
     - 37.25
     - 31.03
     - 5.55
     - 14.03
     - 52.1 / 52.8
     - 0.077
   * - ff −30 °C
     - 2.45
     - 48.30
     - 30.91
     - 20.54
     - 38.80
     - 80.9 / 77.5
     - 0.071
   * - ff 130 °C
     - 2.80
     - 43.45
     - 36.31
     - 4.90
     - 15.43
     - 59.2 / 60.8
     - 0.088

Equation (5) gives Iout at the span top within 5 % at every corner, but its
slope lies 20 % to 59 % above the simulated one, and its intercept 1.7 to
3.2 times below. N1 runs close to saturation, where the kit's bulk-charge
factor of about 1.2 flattens its triode current, so the square terms of N1
and N2 no longer cancel as the paper assumes. The saturation fit was kept
because no other extraction closed the gap. In a one-off comparison made
while the extraction was chosen, and not kept in the project, a
constant-current threshold with k from the same fit moved the tt ratio of
simulated to predicted G by about 0.01, and a linear-region extrapolation
widened the gap. The gap is listed as
``project:weakness:equation5``, because a design check that holds G to
equation (5) alone cannot resolve the 26 % by which a half-length N2 moves
it. tests/test_design.py holds the tt ratios of simulated to predicted G,
Ires and top Iout (0.712, 2.183 and 0.986) within 5 %, and checks the
arithmetic of equation (5) against a hand calculation.

Loop bench
----------

blocks/vi_converter/templates/study/loop.sp holds the converter's loop with
every device of the block. P1/P2 stand in one row until the common-centroid
pair primitive exists. The tail P9 is one ninth of the IBIAS diode P8, the
Miller capacitor is the kit's MIM device (0.65 pF at 17.9 µm square), and the
nulling device is a 1/1 NMOS with its gate at VDD. VBIAS and IBIAS come from
ideal sources until the generator is drawn, and IOUT is held at the middle
of the span.

The open form breaks the loop between N1's drain and P2's gate and measures
the return ratio by Middlebrook's double injection. A series voltage source
and a shunt current source sit at the break, both zero at DC, and two AC runs
give Tv and Ti, combined as T = (Tv·Ti − 1)/(Tv + Ti + 2). The closed form
drives VIN and reads Iout/VIN. ``bayline.measure.crossover`` takes the last
downward crossing of \|T\| = 1 and the phase margin there, and ``f3db`` the
first fall of the transfer 3 dB below its low-frequency value.

``make loop SPAN="1.05 1.25"`` runs both forms at the seven corners and at
the bottom, middle and top of the span, each case in its own run folder.
With the starting sizes it gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover (MHz), bottom / middle / top
     - Phase margin, bottom / middle / top
     - Closed-loop −3 dB (MHz), bottom / middle / top
     - gm1 (µS)
   * - tt
     - 8.30 / 11.42 / 16.48
     - 87.4° / 86.0° / 82.8°
     - 10.12 / 14.85 / 20.69
     - 8.3
   * - tt −30 °C
     - 15.86 / 24.43 / 36.45
     - 84.7° / 78.9° / 67.5°
     - 14.88 / 21.23 / 26.34
     - 9.4
   * - tt 130 °C
     - 4.49 / 5.45 / 6.79
     - 87.6° / 87.3° / 86.7°
     - 5.79 / 7.72 / 10.60
     - 6.9
   * - ss −30 °C
     - 17.42 / 30.34 / 52.71
     - 93.9° / 88.4° / 67.2°
     - 12.34 / 17.69 / 22.07
     - 9.1
   * - ss 130 °C
     - 4.48 / 5.45 / 6.81
     - 90.6° / 90.8° / 91.0°
     - 5.51 / 7.36 / 10.13
     - 6.7
   * - ff −30 °C
     - 15.26 / 22.84 / 32.96
     - 81.0° / 74.5° / 63.7°
     - 16.78 / 24.13 / 30.64
     - 9.6
   * - ff 130 °C
     - 4.50 / 5.45 / 6.77
     - 86.1° / 85.4° / 84.3°
     - 5.97 / 7.95 / 10.91
     - 7.1

The least phase margin is 63.7° at ff −30 °C, span top, and the least
closed-loop bandwidth 5.51 MHz at ss 130 °C, span bottom, which leaves 10 %
over the 5 MHz row before extraction. No case showed peaking. The nulling
device measured 4.36 kΩ (ff −30 °C) to 12.9 kΩ (ss 130 °C). Iout at the span
top ranged from 52.8 µA to 77.6 µA, so the starting sizes leave the
70 µA to 130 µA window at five corners. Fixing that is the operating-point
study's task.

tests/test_loop_bench.py runs ss 130 °C at the span bottom and holds the
crossover of 4.48 MHz within 15 % of the formula under Amplifier in the
architecture (4.65 MHz from the bench's own gm1, gm3, gm4, gm5, gN1 and
capacitance) and of the plan's ideal-first-stage loop model run with the
same gm1, nulling resistance and capacitance (4.66 MHz, saved in
tests/fixtures/). The closed sweep stops at 1 GHz, because above about
5 GHz the gate feedthrough from the ideal VIN source rises above the DC
transfer.
