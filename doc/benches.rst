Converter benches and the design check
======================================

The converter's specification rows are measured by five ngspice decks in
benches/, which ``make benches`` renders from blocks/vi_converter/templates/
with the span and bias of ``blocks/vi_converter/design.py`` and ``make views``
commits. Each deck instantiates ``vi_converter`` as ``xdut``, feeds it from
``{vdd}``, drives VIN from an ideal source, sinks the 10 µA of IBIAS with an
ideal current source and holds IOUT at the middle of the span (1.225 V) with a
voltage source that measures Iout. Every binding row that the schematic can
show is met with IBIAS at 10 µA. Iout and the supply current follow IBIAS,
and a 20 % high IBIAS fails the supply row at ff −30 °C on 3.6 V. signoff
supplies the models, the corner and the cells, and runs the deck on the
converter's schematic until its layout exists, then on the extracted netlist.

Every deck writes its sweep to its own run folder. The bench's ``post``
command in signoff/vi_converter.toml, ``python3 -m blocks.vi_converter.figures
BENCH``, reads that file and prints the figures, each computed by
``bayline.measure``. A missing or garbled data file, a sweep that misses a
span point or a response that never falls by 3 dB makes the script exit with
2, and signoff then counts the run as failed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures printed
   * - transfer
     - DC sweep of VIN over the span in 5 mV steps
     - ``iout_top_ua``, ``iout_bottom_ua``, ``g_us`` and ``ires_ua`` (slope
       and intercept of the least-squares line over the sweep), ``vbias_v``
   * - supply
     - the same sweep
     - ``idd_ua``, the largest current out of VDD, which includes IBIAS and
       Iout
   * - linearity
     - transient, 1 MHz triangle over the span, three periods, 1 ns steps
     - ``lin_err_pct``, the delay ``lin_delay_ns`` at which it is taken and
       ``lin_err_swing_pct``
   * - ac
     - AC at the bottom, middle and top of the span, 50 points a decade from
       1 kHz to 1 GHz
     - ``f3db_mhz``, the least of the three, and ``peaking_db``, the largest
   * - line
     - DC at VDD = 3.0 V and 3.6 V with VIN at the bottom, middle and top
     - ``sensitivity_na_per_v``, the largest magnitude of ΔIout/ΔVDD

The linearity error is (Iout − Iideal)/Iideal, where Iideal = a + b·VIN(t −
td) is the least-squares line over the last period. The last period is
resampled at 1000 points, and td is tried from 0 to 100 ns in 0.1 ns steps.
The delay of least rms error is kept, and the figure is the largest magnitude
of the error while VIN(t − td) lies in the inner 90 % of the span.
``lin_err_swing_pct`` is the largest magnitude of (Iout − Iideal)/(b·(top −
bottom)) over the same points, the error as a share of the output swing. No
limit of the specification holds it, and it is printed for the datasheet. The
span is read from the VIN column of the data. The AC responses are taken
relative to their value at 1 kHz, and the sweep stops at 1 GHz because gate
feedthrough from the ideal VIN source rises above the DC transfer near 5 GHz.
The transfer script fails if VBIAS moves by more than 1 mV over the sweep.

Second methods
--------------

Each figure was compared once with a second method, in the tests of
tests/test_linearity.py and tests/test_converter_benches.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Agreement
   * - ``lin_err_pct``
     - a triangle into a known parabola behind a 37.3 ns delay, and the same
       parabola as a behavioural stand-in for the converter run through the
       deck
     - within 0.1 % of the parabola's distance from its line (1 % through
       the deck), and the delay within 0.05 ns
   * - ``lin_err_pct``
     - the converter at tt with a 10 kHz triangle against the DC sweep's
       largest distance from its line over the inner 90 % of the span, the
       sweep read between its 5 mV steps at the inner span's edges
     - 0.0702 % against 0.0667 % over 1.05 V to 1.40 V (a run at commit
       3343797), held within 10 %
   * - ``f3db_mhz``, ``peaking_db``
     - stand-ins with a single RC pole and with a second-order response of
       Q = 2
     - within 0.5 % of 1/(2πRC), and within 0.05 dB of 6.30 dB
   * - transfer figures, ``idd_ua``, ``sensitivity_na_per_v``
     - stand-ins with a known line, a known supply current rising or falling
       with VIN, and a known ∂Iout/∂VDD
     - within 10⁻⁵

The figure script is tested as well with the least bandwidth in each of three
positions, with a span point missing and with a garbled transfer file.

Results on the schematic
------------------------

The figures below come from the signoff run of commit 3343797
(``signoff run signoff/vi_converter.toml``) on the converter's schematic over
the 1.05 V to 1.40 V span, with the kit's libs.tech/combined models and the
MIM capacitor at the corner's cap setting (build/signoff/vi_converter/spec/).
The swing-relative error is ``lin_err_swing_pct`` of the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout top (µA)
     - Iout bottom (µA)
     - G (µS)
     - Ires (µA)
     - VBIAS (V)
     - Linearity (%)
     - Of the swing (%)
     - f3db (MHz)
     - Line (nA/V)
   * - tt
     - 105.54
     - 89.26
     - 46.23
     - 40.81
     - 2.630
     - 0.262
     - 1.47
     - 11.58
     - 3503
   * - tt −30 °C
     - 107.82
     - 93.04
     - 41.95
     - 48.61
     - 2.424
     - 0.432
     - 2.93
     - 12.26
     - 2463
   * - tt 130 °C
     - 96.42
     - 77.92
     - 52.84
     - 22.63
     - 2.953
     - 0.382
     - 1.65
     - 9.05
     - 22201
   * - ss −30 °C
     - 103.33
     - 89.82
     - 38.29
     - 49.27
     - 2.464
     - 0.471
     - 3.33
     - 8.16
     - 2489
   * - ss 130 °C
     - 80.85
     - 66.19
     - 41.83
     - 22.43
     - 2.785
     - 0.409
     - 1.92
     - 6.74
     - 25515
   * - ff −30 °C
     - 112.20
     - 96.08
     - 45.76
     - 47.62
     - 2.382
     - 0.413
     - 2.71
     - 17.46
     - 2459
   * - ff 130 °C
     - 102.48
     - 82.54
     - 56.96
     - 22.93
     - 2.944
     - 0.386
     - 1.63
     - 12.21
     - 18708

The swing, Iout at the top less Iout at the bottom, runs from 13.50 µA
(ss −30 °C) to 19.94 µA (ff 130 °C) and is 16.28 µA at tt. The peaking is
0.06 dB at ff 130 °C and nothing elsewhere. The supply current at 3.6 V is
265.7 µA at ff −30 °C and 248.8 µA at ff 130 °C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - linearity
     - at most 1 %
     - 0.471 %
     - ss −30 °C
     - 0.529 %
   * - iout_top
     - 70 µA to 130 µA
     - 80.8 µA and 112.2 µA
     - ss 130 °C and ff −30 °C
     - 10.8 µA and 17.8 µA
   * - supply_current
     - at most 300 µA
     - 265.7 µA
     - ff −30 °C, 3.6 V
     - 34.3 µA
   * - iout_top_mismatch
     - 70 µA to 130 µA
     - 79.8 µA and 116.2 µA
     - ss 130 °C and ff −30 °C, mean ∓ 3σ of 30 samples
     - 9.8 µA and 13.8 µA
   * - supply_current_mismatch
     - at most 300 µA
     - 275.1 µA
     - ff −30 °C, 3.6 V, mean + 3σ of 30 samples
     - 24.9 µA
   * - bandwidth
     - at least 5 MHz
     - 6.74 MHz
     - ss 130 °C
     - 1.74 MHz
   * - mirror_ratio (extracted cell)
     - −1.5 % to 1.5 %
     - −0.920 % and 0.933 %
     - ss −30 °C and ff −30 °C, mean ∓ 3σ of 30 samples
     - 0.580 % and 0.567 %

The stretch rows are missed: the linearity error exceeds 0.1 % at every
corner, and the line sensitivity is 2459 nA/V to 25515 nA/V against
850 nA/V, because the generator's VBIAS follows VDD. Both stand in
signoff/pending.

Mismatch
--------

The two mismatch rows run the whole converter with 30 fixed-seed samples at
their locked corners. Because a 30-sample σ has a 13 % standard error, the
design target is mean ± 3.7σ inside the limits. The samples of the run above
give the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - σ
     - Mean ∓ 3.7σ
   * - Iout at the top (µA)
     - ss 130 °C
     - 80.88
     - 0.35
     - 79.58 to 82.18
   * - Iout at the top (µA)
     - ff −30 °C
     - 112.15
     - 1.35
     - 107.14 to 117.16
   * - Iout at the top (µA)
     - ff 130 °C
     - 102.47
     - 0.87
     - 99.26 to 105.69
   * - Supply current (µA)
     - ff −30 °C, 3.6 V
     - 265.51
     - 3.21
     - 277.38 at the most
   * - Supply current (µA)
     - ff 130 °C, 3.6 V
     - 248.70
     - 2.09
     - 256.44 at the most

Design check
------------

LVS compares the layout with a schematic that carries the same error, so a
device drawn wrong in both views passes it. ``make check-design``
(``blocks/vi_converter/check.py``), which ``make test`` runs after signoff,
holds the conditions under which the paper derives equation (5) on the
converter's netlist, build/views/vi_converter.spice. It flattens the netlist
from ``vi_converter`` and finds each device by its connections, not by its
instance name.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate and source
     - Condition
   * - N1 and N2
     - D1, VBIAS, VSS and G2, VIN, VSS
     - equal W/L, summed over fingers
   * - P4 and P5
     - D1, G1, VDD and IOUT, G1, VDD
     - equal L on every finger and equal total W
   * - P6 and P7
     - G2, G2, VDD and IOUT, G2, VDD
     - equal L on every finger and equal total W

Drain and source are matched either way round, and values agree within a
relative 10⁻⁶. It also reads the transfer runs of the last signoff run
(build/signoff/vi_converter/spec/transfer/) and fails unless VBIAS at
ss 130 °C on 3.0 V lies at least 0.2 V under VDD. A missing or garbled
netlist or run, a missing device or a line that it cannot read stops the check
with exit code 2.

The check prints G and Ires of the transfer bench against equation (5) as a
comparison that gates nothing. Equation (5) takes k and Vth from a square-law
fit, while N1 runs near or past saturation, where the kit's bulk-charge
factor flattens its slope. No tolerance on G would pass every nominal corner
and still fail a half-length N2 at every corner. ``make check-design`` on the
signoff run of commit 3343797 gave these figures, with VBIAS 14.8 mV inside
its budget.

.. list-table::
   :header-rows: 1

   * - Corner
     - G (µS)
     - Equation (5)
     - Ratio
     - Ires (µA)
     - Equation (5)
     - Ratio
   * - tt
     - 46.23
     - 65.30
     - 0.708
     - 40.81
     - 17.95
     - 2.274
   * - tt −30 °C
     - 41.95
     - 60.45
     - 0.694
     - 48.61
     - 30.48
     - 1.595
   * - tt 130 °C
     - 52.84
     - 62.92
     - 0.840
     - 22.63
     - 7.22
     - 3.137
   * - ss −30 °C
     - 38.29
     - 56.72
     - 0.675
     - 49.27
     - 31.02
     - 1.588
   * - ss 130 °C
     - 41.83
     - 52.39
     - 0.798
     - 22.43
     - 7.55
     - 2.972
   * - ff −30 °C
     - 45.76
     - 64.10
     - 0.714
     - 47.62
     - 29.77
     - 1.600
   * - ff 130 °C
     - 56.96
     - 67.32
     - 0.846
     - 22.93
     - 6.85
     - 3.347

The tests of tests/test_check_design.py break each condition just past its
tolerance, in both orders, put VBIAS just over its budget and feed garbled
netlists and runs. Two of them copy the repository, apply a patch from
tests/faults/ and render the netlists in the copy. With N2 at half its length
in both views (n2_half_length_both.patch) the check fails on N1 and N2
(W/L 0.743 against 1.486), and with one P5 finger dropped from both views
(output_mirror_finger_both.patch) it fails on P4 and P5 (W 20 µm against
15 µm), in copies of commit 3343797.

Miller capacitor and linearity
------------------------------

The linearity bench was run at ss 130 °C with the Miller plate at the
corner's capacitance and at twice that area. A first-order loop whose
bandwidth is the measured ``f3db_mhz``, placed in front of the converter's
DC transfer at that corner and measured with the same linearity code, gives
the hand figure. The test
``test_miller_capacitor_against_the_first_order_loop`` holds the measured
change within 0.6 to 1.6 times the model's. The figures below come from the
test's decks, run once at commit 3343797.

.. list-table::
   :header-rows: 1

   * - Plate
     - f3db (MHz)
     - Linearity, bench (%)
     - Linearity, first-order model (%)
   * - corner's capacitance
     - 6.74
     - 0.409
     - 0.276
   * - twice the area
     - 3.08
     - 0.540
     - 0.458

The bench's error rises by 0.131 % and the model's by 0.182 %. The model's
dynamic error lies after each turn of the triangle, where the loop catches up
with the new slope. The same first-order loop in front of the transfer's
least-squares line, without its curvature, gives 0.115 % and 0.420 %.
