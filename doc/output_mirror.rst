Output mirror
=============

The output mirror holds P3 to P7 of the converter in one row of 5 µm by
5.5 µm thick-oxide PMOS fingers inside an n-tap ring. P3 is a diode carrying
I1/2 from N5, and P4 and P5 copy it at twice its size, P4 into N1's drain and
P5 into the output. P6 is a diode carrying I2 from N2, and P7 copies it into
the output. The record is ``output_mirror()`` in
``blocks/vi_converter/design.py``, and ``make`` draws it into
build/gds/output_mirror.gds.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Gate area (µm²)
     - Current at the span top
   * - P3
     - 2
     - 55
     - I1/2 = 42.5 µA
   * - P4, P5
     - 4 each
     - 110 each
     - I1 = 85 µA
   * - P6, P7
     - 2 each
     - 55 each
     - I2 = 10 µA

The row is ``DEFAABBCCBBAAFED``. P3, P4 and P5 share one centroid at the
middle of the row, and so do P6 and P7. Pairs of fingers of one device share
their drain, and the diffusion is broken only between the single fingers of
P6 and P7, whose drains differ. Each end of the row has a dummy with gate,
source and drain on VDD.

Until the operating-point study fixes the currents, the benches take
I1 = 85 µA, I2 = 10 µA, a span top of 1.35 V for P4's drain and 1.2 V for
IOUT from ``OPERATING_POINT`` in design.py.

Sizing
------

The mirror ratio error is 100 × ((I5 + I7)/(I4 + I6) − 1). The design target
is \|mean\| + 3.7σ ≤ 1.5 % over 30 samples at every corner, which leaves room
for the 13 % standard error of a 30-sample σ. Two things set the finger.

* In strong inversion at a fixed current, the Vth mismatch of a copy falls
  as 1/L and hardly depends on W, because a wider finger raises gm/ID as fast
  as it lowers σ(Vth).
* The shared gate node of P3 to P5 is a pole inside the converter's loop at
  gm(P3)/(2π·Cgg), which falls as W^-1/2·L^-3/2. The loop crossover must stay
  under half of it and the transconductance bandwidth above 5 MHz, so the
  pole must stay above about 10 MHz at every corner.

A 6 µm by 7 µm finger met the mismatch target with room to spare, but put the
gate pole at 9.1 MHz at ss 130 °C on the schematic. A 5 µm by 5.5 µm finger
moved it to 14.3 MHz there and still meets the target (both from
``signoff sim signoff/vi_converter.toml mirror_pole`` and ``mirror`` with
``--schematic``, the unit finger set in design.py). P6 and P7 use two fingers
each, because four fingers at 2.5 µA each raise their gm/ID to about 5 and
add both mismatch and channel-length error. P4 and P5 run at gm/ID of
1.44 V⁻¹ at tt, and the nominal error there is 0.17 %, of which 0.12 % comes
from the 0.15 V drain difference between P4 and P5 (``Mirror.characterise``
with no mismatch).

Results after extraction
------------------------

The cell is extracted with wire resistance (``parasitics = "rc"``), because
the copy error is a DC figure that the resistance of the VDD ring and of the
gate bus moves. The figures below come from
``signoff run signoff/vi_converter.toml``, 30 fixed-seed samples a corner, as
``make test`` runs it (build/signoff/vi_converter/spec/values.csv). The 3σ
column is half the spread between mean − 3σ and mean + 3σ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (%)
     - 3σ (%)
     - Mean + 3σ (%)
     - \|mean\| + 3.7σ (%)
   * - tt
     - 0.105
     - 0.848
     - 0.953
     - 1.15
   * - tt_cold
     - 0.096
     - 0.969
     - 1.065
     - 1.29
   * - tt_hot
     - 0.142
     - 0.700
     - 0.843
     - 1.01
   * - ss_cold
     - 0.074
     - 0.957
     - 1.031
     - 1.25
   * - ss_hot
     - 0.173
     - 0.691
     - 0.864
     - 1.02
   * - ff_cold
     - 0.125
     - 0.980
     - 1.106
     - 1.33
   * - ff_hot
     - 0.150
     - 0.709
     - 0.858
     - 1.02

The locked row holds mean ± 3σ within ±1.5 %, and the worst corner is
ff −30 °C at 1.106 %, where \|mean\| + 3.7σ also stays under 1.5 %.

Each port label marks where the block above must connect, and the wiring
inside the cell was drawn for it. G1 and G2 are labelled at the drain strap of
their diode, so the diode current never runs along the bus that feeds the
copies' gates. With G1 labelled at the end of its bus instead, 42.5 µA along
the thin metal-2 bus shifted the gates of P4 and P5 apart and moved the
nominal error by −0.16 %. VDD is labelled at the middle of the ring's lower
side. The resistance of the ring still lowers the nominal error at tt from
0.167 % on the schematic to 0.092 % on the extracted cell, and shorting the
VDD wiring in that netlist brings it back to 0.167 % (a batch ngspice run of
the extracted netlist with the bench's bias). A wider ring metal would remove
the rest.

The σ of P4 against P5 alone sits at the edge of its 0.31 % share. The kit's
12 mV·µm over four 27.5 µm² fingers, at gm/ID of 1.68 V⁻¹ and with the model's
factor of 1.2, gives 0.32 % at ff −30 °C and 0.28 % at tt. Thirty samples of
``Mirror.characterise`` with seeds 1 to 30 gave 0.27 % and 0.23 % there. A
30-sample σ has a standard error of about 13 %, and signoff's seeds gave the
larger spread of the table above.

The gate pole of G1 on the extracted cell, from
``signoff sim signoff/vi_converter.toml mirror_pole --corner C``:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - G1 pole (MHz)
     - 16.0
     - 18.4
     - 13.2
     - 18.2
     - 13.1
     - 18.6
     - 13.3

The bench sinks the provisional 42.5 µA at every corner. At ss 130 °C the
supply budget leaves Iout near 75 µA at the top of the span, so P3 carries
about 32.5 µA there, and the pole falls to 11.7 MHz (the same bench with that
current, run in batch ngspice on the extracted cell). The loop crossover can
then be at most 5.6 MHz, close to the 5 MHz bandwidth row, so the amplifier's
compensation has little room at the hot corners. The bench takes the currents
of each corner once the operating point is fixed. The cell measures 735 µm² in signoff's area figure.

The spread at tt is compared in tests/test_output_mirror_bench.py with the
Pelgrom estimate from the kit's 12 mV·µm and the simulated gm/ID, and must lie
within 30 % of it. The kit's model moves a finger's current by about 1.2 times
gm/ID·ΔVth, so the simulated spread runs somewhat above the plain estimate.
