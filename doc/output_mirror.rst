Output mirror
=============

The output mirror holds P3 to P7 of the converter in one row of 5 µm by
5.5 µm thick-oxide PMOS fingers inside an n-tap ring. P3 is a diode carrying
I1/4 from N5, and P4 and P5 copy it at four times its size, P4 into N1's drain
and P5 into the output. P6 is a diode carrying I2 from N2, and P7 copies it into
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
     - 1
     - 27.5
     - I1/4 = 23.4 µA
   * - P4, P5
     - 4 each
     - 110 each
     - I1 = 93.6 µA
   * - P6, P7
     - 2 each
     - 55 each
     - I2 = 12.0 µA

The currents are those of the chosen operating point at tt, span top
(``OPERATING_POINT`` in design.py, from the loop bench at 1.05 V to 1.40 V,
Operating-point study, Output mirror at the chosen point). The row is ``DEFAABBCBBAAFED``. P4 and P5 share one
centroid at the middle of the row, and so do P6 and P7. P3's lone finger
sits in the middle, 0.275 µm off that centroid because its drain lies on one
side, which moves only N5's share of I1. Pairs of fingers of one device share
their drain, and the diffusion is broken only between the single fingers of
P6 and P7, whose drains differ. Each end of the row has a dummy with gate,
source and drain on VDD.

The mirror bench (benches/mirror.sp) takes I1 and I2 at tt, span top, with
P4's drain at the 1.40 V span top and IOUT at 1.225 V, the middle of the
span, from ``OPERATING_POINT`` in design.py. The mirror_pole bench takes the
least I1 of the chosen point, 63.5 µA at ss 130 °C, span bottom
(``LEAST_POINT``), so P3 sinks 15.9 µA there.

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

The finger was chosen at the provisional point, with P3 at half of P4 and
42.5 µA in it. A 6 µm by 7 µm finger met the mismatch target with room to
spare, but put the gate pole at 9.1 MHz at ss 130 °C on the schematic. A 5 µm
by 5.5 µm finger moved it to 14.3 MHz there and still meets the target (both
from ``signoff sim signoff/vi_converter.toml mirror_pole`` and ``mirror`` with
``--schematic``, the unit finger set in design.py). P6 and P7 use two fingers
each, because four fingers at 2.5 µA each raise their gm/ID to about 5 and
add both mismatch and channel-length error. At the chosen point P4 and P5 run
at gm/ID of 1.37 V⁻¹ at tt, and the nominal error on the schematic there is
0.180 %, of which 0.13 % comes from the 0.175 V drain difference between P4
and P5 (0.050 % with equal drains, ``Mirror.characterise`` with no mismatch,
run once at commit 3343797).

Results after extraction
------------------------

The cell is extracted with wire resistance (``parasitics = "rc"``), because
the copy error is a DC figure that the resistance of the VDD ring and of the
gate bus moves. The figures below come from the signoff run of commit 3343797, 30
fixed-seed samples a corner, as ``make test`` runs it
(build/signoff/vi_converter/spec/values.csv). The 3σ column is half the
spread between mean − 3σ and mean + 3σ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (%)
     - 3σ (%)
     - Mean ± 3σ, the larger in size (%)
     - \|mean\| + 3.7σ (%)
   * - tt
     - 0.018
     - 0.794
     - 0.812
     - 1.00
   * - tt_cold
     - −0.009
     - 0.907
     - −0.917
     - 1.13
   * - tt_hot
     - 0.087
     - 0.654
     - 0.741
     - 0.89
   * - ss_cold
     - −0.023
     - 0.896
     - −0.920
     - 1.13
   * - ss_hot
     - 0.168
     - 0.645
     - 0.813
     - 0.96
   * - ff_cold
     - 0.015
     - 0.918
     - 0.933
     - 1.15
   * - ff_hot
     - 0.081
     - 0.662
     - 0.743
     - 0.90

The locked row holds mean ± 3σ within ±1.5 %, and the worst corner is
ff −30 °C at +0.933 %, where \|mean\| + 3.7σ also stays under 1.5 % (1.15 %).
The cell measures 695 µm² in signoff's area figure. ``make wire-rc`` after
that run takes the row again with the wire resistance of the kit's hrhc
and lrlc extract styles (1.328 and 0.820 times nominal). That moves the
error by −0.065 % at ss −30 °C to +0.037 % at ff −30 °C, and the row stays
within −0.985 % to +0.970 %.

Each port label marks where the block above must connect, and the wiring
inside the cell was drawn for it. G1 and G2 are labelled at the drain strap of
their diode, so the diode current never runs along the bus that feeds the
copies' gates. At the provisional point (I1 = 85 µA with P3 at half of P4),
with G1 labelled at the end of its bus instead, 42.5 µA along the thin
metal-2 bus shifted the gates of P4 and P5 apart and moved the nominal error
by −0.16 %. VDD is labelled at the middle of the ring's lower
side. The resistance of the ring still lowers the nominal error at tt from
0.180 % on the schematic to 0.004 % on the extracted cell, and shorting the
VDD wiring in that netlist brings it back to 0.181 % (batch ngspice runs of
the mirror bench without mismatch on the extracted netlist of the signoff run
of commit 3343797).

At the provisional point the σ of P4 against P5 alone sat at the edge of its
0.31 % share. The kit's 12 mV·µm over four 27.5 µm² fingers, at gm/ID of
1.68 V⁻¹ and with the model's factor of 1.2, gave 0.32 % at ff −30 °C and
0.28 % at tt, and thirty samples of ``Mirror.characterise`` with seeds 1 to
30 gave 0.27 % and 0.23 % there. A 30-sample σ has a standard error of about
13 %.

The table below gives the gate pole of G1 on the extracted cell, with P3
alone sinking the 15.9 µA of the least I1 and no other device on G1. It comes
from the mirror_pole bench (benches/mirror_pole.sp), run with batch ngspice
at each corner on the extracted netlist of the signoff run of commit 3343797,
because no row of signoff uses that bench.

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
     - 7.61
     - 8.75
     - 6.28
     - 8.65
     - 6.23
     - 8.85
     - 6.34

This is the pole that P3's diode alone sets, and it is lower than at the
provisional point because P3 is now one finger carrying a quarter of I1. In
the converter the Miller capacitor from G1 to the first-stage output makes N5
act as a diode across G1 above the first stage's pole, so the loop sees the
split pole instead. ``make loop`` at commit 3343797 estimates it at 52.7 MHz
(ss 130 °C, span bottom) to 107.4 MHz (ff −30 °C, span top), and the
crossover lies at no more than 0.306 of it, under the half that the loop
bench holds at the fastest case (Amplifier and loop, Loop bench).

The spread at tt is compared in tests/test_output_mirror_bench.py with the
Pelgrom estimate from the kit's 12 mV·µm and the simulated gm/ID, and must lie
within 30 % of it. The kit's model moves a finger's current by about 1.2 times
gm/ID·ΔVth, so the simulated spread runs somewhat above the plain estimate.
