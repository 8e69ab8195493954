Converter benches and the design check
======================================

The converter's specification rows are measured by five ngspice decks in
benches/, which ``make benches`` renders from blocks/vi_converter/templates/
with the span and bias of ``blocks/vi_converter/design.py`` and ``make views``
commits. Each deck instantiates ``vi_converter`` as ``xdut``, feeds it from
``{vdd}``, drives VIN from an ideal source, sinks the 10 µA of IBIAS with an
ideal current source and holds IOUT at the middle of the span (1.15 V) with a
voltage source that measures Iout. signoff supplies the models, the corner
and the cells, and runs the deck on the converter's schematic until its
layout exists, then on the extracted netlist.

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
     - ``lin_err_pct`` and the delay ``lin_delay_ns`` at which it is taken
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
of the error while VIN(t − td) lies in the inner 90 % of the span. The span is
read from the VIN column of the data. The AC responses are taken relative to
their value at 1 kHz, and the sweep stops at 1 GHz because gate feedthrough
from the ideal VIN source rises above the DC transfer near 5 GHz. The transfer
script fails if VBIAS moves by more than 1 mV over the sweep.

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
       largest distance from its line over the inner 90 % of the span
     - 0.0457 % against 0.0436 %, held within 10 %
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

The figures below come from ``signoff run signoff/vi_converter.toml`` on the
converter's schematic, with the kit's libs.tech/combined models and the MIM
capacitor at the corner's cap setting (build/signoff/vi_converter/spec/).

.. list-table::
   :header-rows: 1

   * - Corner
     - Iout top (µA)
     - Iout bottom (µA)
     - G (µS)
     - Ires (µA)
     - VBIAS (V)
     - Linearity (%)
     - f3db (MHz)
     - Line (nA/V)
   * - tt
     - 106.14
     - 96.03
     - 50.46
     - 43.11
     - 2.630
     - 0.120
     - 12.78
     - 3445
   * - tt −30 °C
     - 108.69
     - 100.29
     - 41.85
     - 56.25
     - 2.424
     - 0.097
     - 19.65
     - 2453
   * - tt 130 °C
     - 95.25
     - 83.56
     - 58.42
     - 22.29
     - 2.953
     - 0.169
     - 6.16
     - 21173
   * - ss −30 °C
     - 104.84
     - 97.15
     - 38.34
     - 56.81
     - 2.464
     - 0.099
     - 15.27
     - 2499
   * - ss 130 °C
     - 80.56
     - 71.25
     - 46.50
     - 22.49
     - 2.785
     - 0.168
     - 6.40
     - 24395
   * - ff −30 °C
     - 112.37
     - 103.24
     - 45.49
     - 55.38
     - 2.382
     - 0.100
     - 24.95
     - 2430
   * - ff 130 °C
     - 100.81
     - 88.25
     - 62.76
     - 22.42
     - 2.944
     - 0.158
     - 7.42
     - 17798

No case shows peaking, because the transconductance falls from its 1 kHz
value at every corner and span point. The supply current at 3.6 V is
268.5 µA at ff −30 °C and 242.3 µA at ff 130 °C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - linearity
     - at most 1 %
     - 0.169 %
     - tt 130 °C
     - 0.831 %
   * - iout_top
     - 70 µA to 130 µA
     - 80.6 µA and 112.4 µA
     - ss 130 °C and ff −30 °C
     - 10.6 µA and 17.6 µA
   * - supply_current
     - at most 300 µA
     - 268.5 µA
     - ff −30 °C, 3.6 V
     - 31.5 µA
   * - iout_top_mismatch
     - 70 µA to 130 µA
     - 79.0 µA and 117.0 µA
     - ss 130 °C and ff −30 °C, mean ∓ 3σ of 30 samples
     - 9.0 µA and 13.0 µA
   * - supply_current_mismatch
     - at most 300 µA
     - 279.0 µA
     - ff −30 °C, 3.6 V, mean + 3σ of 30 samples
     - 21.0 µA
   * - bandwidth
     - at least 5 MHz
     - 6.16 MHz
     - tt 130 °C
     - 1.16 MHz

The stretch rows are missed: the linearity error exceeds 0.1 % at four
corners, and the line sensitivity is 2430 nA/V to 24395 nA/V against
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
     - 80.59
     - 0.52
     - 78.66 to 82.52
   * - Iout at the top (µA)
     - ff −30 °C
     - 112.31
     - 1.57
     - 106.51 to 118.10
   * - Iout at the top (µA)
     - ff 130 °C
     - 100.79
     - 1.07
     - 96.84 to 104.74
   * - Supply current (µA)
     - ff −30 °C, 3.6 V
     - 268.32
     - 3.56
     - 281.47 at the most
   * - Supply current (µA)
     - ff 130 °C, 3.6 V
     - 242.30
     - 2.42
     - 251.26 at the most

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
fit, while N1 runs near saturation, where the kit's bulk-charge factor
flattens its slope. No tolerance on G would pass every nominal corner and
still fail a half-length N2 at every corner. The run above gave these
figures, with VBIAS 14.8 mV inside its budget.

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
     - 50.46
     - 70.64
     - 0.714
     - 43.11
     - 19.49
     - 2.212
   * - tt −30 °C
     - 41.85
     - 65.43
     - 0.640
     - 56.25
     - 33.05
     - 1.702
   * - tt 130 °C
     - 58.42
     - 68.07
     - 0.858
     - 22.29
     - 7.87
     - 2.832
   * - ss −30 °C
     - 38.34
     - 61.49
     - 0.623
     - 56.81
     - 33.54
     - 1.694
   * - ss 130 °C
     - 46.50
     - 56.82
     - 0.818
     - 22.49
     - 8.23
     - 2.733
   * - ff −30 °C
     - 45.49
     - 69.20
     - 0.657
     - 55.38
     - 32.33
     - 1.713
   * - ff 130 °C
     - 62.76
     - 72.65
     - 0.864
     - 22.42
     - 7.48
     - 2.997

The tests of tests/test_check_design.py break each condition just past its
tolerance, in both orders, put VBIAS just over its budget and feed garbled
netlists and runs. Two of them copy the repository, apply a patch from
tests/faults/ and render the netlists in the copy. With N2 at half its length
in both views (n2_half_length_both.patch) the check fails on N1 and N2
(W/L 0.794 against 1.589), and with one P5 finger dropped from both views
(output_mirror_finger_both.patch) it fails on P4 and P5 (W 20 µm against
15 µm).

Miller capacitor and linearity
------------------------------

The linearity bench was run at ss 130 °C with the Miller plate at the
corner's capacitance and at twice that area. A first-order loop whose
bandwidth is the measured ``f3db_mhz``, placed in front of the converter's
DC transfer at that corner and measured with the same linearity code, gives
the hand figure. The test
``test_miller_capacitor_against_the_first_order_loop`` holds the measured
change within 0.6 to 1.6 times the model's.

.. list-table::
   :header-rows: 1

   * - Plate
     - f3db (MHz)
     - Linearity, bench (%)
     - Linearity, first-order model (%)
   * - corner's capacitance
     - 6.40
     - 0.167
     - 0.126
   * - twice the area
     - 2.94
     - 0.288
     - 0.280

The bench's error rises by 0.121 % and the model's by 0.155 %. The model's
dynamic error lies after each turn of the triangle, where the loop catches up
with the new slope. A pure first-order loop without the DC
transfer gives 0.079 % and 0.267 %.
