Core and generator cells
========================

Two cells of the converter carry its DC operating point: the N1/N2 array,
which turns VIN into I1 and I2, and the VBIAS generator, which sets N1's
gate. Both are drawn by the library from the records of the chosen point
(Operating-point study) and pass DRC, LVS and extraction in
``signoff run signoff/vi_converter.toml`` like the output mirror. The ring
rule holds every ring of both to its declared body net (Guard-ring rule).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - Devices
   * - core
     - 25.96 × 3.77
     - 97.9
     - N1, N2 and 2 dummies
   * - vbias_generator
     - 89.16 × 8.77
     - 781.4
     - P8 to P10, N6 and 4 dummies
   * - output_mirror
     - 90.62 × 7.67
     - 695.1
     - P3 to P7 and 2 dummies

The sizes are the bounding boxes of the GDS files that ``make layouts``
writes, and the areas are the ``area_um2`` figures of ``signoff run`` on the
commit that adds this document.

N1/N2 array
-----------

N1 and N2 are two fingers each of a 1.39/3.5 thick-oxide NMOS in the row
``DABBAD`` (``core_array()`` in design.py), with a dummy at each end and the
whole row inside a p-tap ring on VSS. N1 is A and N2 is B. The row is drawn
as its own mirror image, so both devices have their centroid at the middle of
the row. The diffusion is shared between the two N2 fingers (drain G2) and
between each N1 finger and its dummy (VSS), and is broken between N1 and N2.

.. list-table::
   :header-rows: 1

   * - Port
     - Converter net
   * - VSS
     - ground, sources, body and dummies
   * - VIN
     - gate of N2
   * - VBIAS
     - gate of N1, from the generator
   * - D1
     - drain of N1, held at VIN by the loop
   * - G2
     - drain of N2, to the diode P6 of the output mirror

VBIAS generator
---------------

The generator is the IBIAS mirror with a long NMOS diode (``GeneratorCell``
in blocks/vi_converter/generator.py). The mirror holds P8, P9 and P10 on a
2/4 PMOS finger in the row ``DAAAAACCCBBCCCAAAAAD`` inside an n-tap ring on
VDD (``bias_mirror()``). P8 is the diode from whose drain IBIAS is sunk, P9 feeds
the first stage's tail and P10 feeds N6. N6 is one 0.9/20 NMOS finger with a
dummy at each end inside a p-tap ring on VSS (``vbias_diode()``). The diode
sits under the mirror with both flush on the right, 1 µm clear of the
mirror's n-well. VBIAS leaves both metal-2 buses on the right and joins them
past the ends of the mirror's other buses, so it crosses no other net on
metal 2.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Current (tt)
   * - P8
     - 10
     - IBIAS, 10 µA
   * - P9
     - 2
     - 2.06 µA to TAIL
   * - P10
     - 6
     - 5.91 µA into N6
   * - N6
     - 1
     - the feed of P10

The tail current is the ``tail_ua`` figure of the vbias bench at tt on the
schematic, and P10's current the ``feed_ua`` column of views/vbias.csv. At ss
130 °C on 3.0 V, P10 leaves saturation, its current falls to 4.61 µA and
VBIAS stops at 2.785 V.

.. list-table::
   :header-rows: 1

   * - Port
     - Converter net
   * - VDD
     - supply, sources, body and dummies of P8 to P10
   * - VSS
     - ground, source, body and dummies of N6
   * - BIAS
     - gate and drain of P8, where IBIAS is sunk
   * - TAIL
     - drain of P9, the first stage's tail
   * - VBIAS
     - drains of P10 and N6, to N1's gate and the nulling device

The vbias bench (benches/vbias.sp) sinks 10 µA from BIAS, holds TAIL at 0 V
as the generator's table in the study does, and prints ``vbias_v``,
``idd_ua`` and ``tail_ua``. It has no row in the specification. VBIAS on the
extracted cell against the schematic is given in the operating-point study
(The drawn generator). In the converter TAIL sits near 2.6 V at ss −30 °C on
3.0 V, where P9 then has 0.40 V across it and gives about 5 % less than
``tail_ua`` (review W8 in the design review table).

Area
----

The three cells take 1574 µm² together. The plan's budget gave the N1/N2
array and the generator about 300 µm² and counted P8 to P10 in the
amplifier's 400 µm². P8 to P10 alone take 415 µm², and N6 takes 184 µm², of
which its two 20 µm dummies are about two thirds. Stacking the 63 µm diode
under the 89 µm mirror leaves about 180 µm² empty beside the diode, where the
converter's floorplan can place N5 or the nulling device. With 15 % for
wiring the three cells come to about 1810 µm², which leaves about 1030 µm²
before wiring for the rest of the amplifier under the 3000 µm² area row.
A mirror of 5:1:3 fingers would roughly halve P8 to P10, but P10's headroom
sets VBIAS at ss 130 °C, so that needs the operating-point study again.

The amplifier's MOS cells (Amplifier and loop) add 239 µm²: the input pair
85.6 µm², the N3/N4 mirror 26.5 µm², N5 90.4 µm² and the nulling device
36.9 µm². The seven MOS cells then take 1815 µm², and with 15 % for wiring
about 2090 µm², under the 2400 µm² target. The Miller capacitor (388.4 µm²)
uses metal 3 and metal 4 alone and is to lie over the output mirror, so it
adds no area once placed there.
