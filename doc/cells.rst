Core and generator cells
========================

Two cells of the converter carry its DC operating point: the N1/N2 array,
which turns VIN into I1 and I2, and the VBIAS generator, which sets N1's
gate. Both are drawn by the library from the records of the chosen point
(Operating-point study) and pass DRC, LVS and extraction in the signoff run
of commit 3343797 like the output mirror. The ring rule holds every ring of
both to its declared body net (Guard-ring rule).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - Devices
   * - core
     - 25.96 × 3.68
     - 95.5
     - N1, N2 and 2 dummies
   * - vbias_generator
     - 80.59 × 8.77
     - 706.4
     - P8, P10, N6 and 4 dummies
   * - tail_mirror
     - 51.00 × 3.67
     - 187.2
     - P11, P9 and 2 dummies
   * - tail_stack
     - 29.13 × 2.98
     - 87.0
     - N7, N8 and 2 dummies
   * - output_mirror
     - 90.62 × 7.67
     - 695.1
     - P3 to P7 and 2 dummies

The sizes are the bounding boxes of the GDS files that ``make layouts``
writes, and the areas are the ``area_um2`` figures of the signoff run of
commit 3343797.

N1/N2 array
-----------

N1 and N2 are two fingers each of a 1.30/3.5 thick-oxide NMOS in the row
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
in blocks/vi_converter/generator.py). The mirror holds P8 and P10 on a 2/4
PMOS finger in the row ``DAAAAACCCCCCAAAAAD`` inside an n-tap ring on VDD
(``bias_mirror()``). P8 is the diode from whose drain IBIAS is sunk, and P10
feeds N6. N6 is one 0.9/20 NMOS finger with a dummy at each end inside a
p-tap ring on VSS (``vbias_diode()``). The diode sits under the mirror with
both flush on the right, 1 µm clear of the mirror's n-well. VBIAS leaves both
metal-2 buses on the right and joins them past the ends of the mirror's other
buses, so it crosses no other net on metal 2. Until the span was widened the
mirror also held the tail P9 as two fingers, a fixed 2 µA, and the cell had a
TAIL port.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Current (tt)
   * - P8
     - 10
     - IBIAS, 10 µA
   * - P10
     - 6
     - 5.91 µA into N6
   * - N6
     - 1
     - the feed of P10

P10's current is the ``feed_ua`` column of views/vbias.csv. At ss 130 °C on
3.0 V, P10 leaves saturation, its current falls to 4.61 µA and VBIAS stops
at 2.785 V.

.. list-table::
   :header-rows: 1

   * - Port
     - Converter net
   * - VDD
     - supply, sources, body and dummies of P8 and P10
   * - VSS
     - ground, source, body and dummies of N6
   * - BIAS
     - gate and drain of P8, where IBIAS is sunk
   * - VBIAS
     - drains of P10 and N6, to N1's gate, the nulling device and N7

The vbias bench (benches/vbias.sp) sinks 10 µA from BIAS and prints
``vbias_v`` and ``idd_ua``. It has no row in the specification. VBIAS on the
extracted cell against the schematic is given in the operating-point study
(The drawn generator), for the cell that still held P9.

Tail
----

The first stage's tail comes from two cells of its own (``tail_mirror()``
and ``tail_stack()`` in design.py). N7, one 0.5/5 NMOS finger, has its gate
at VBIAS and its source on the diode N8, two fingers of the same unit, in the
row ``DBABD`` inside a p-tap ring on VSS. N7's drain current flows from the
diode P11, three 1/4 PMOS fingers, and P9, six fingers of the same unit,
copies it twice into the pair's sources. P11's fingers sit between P9's in
the row ``DBBABABABBD`` inside an n-tap ring on VDD.

N7 sees VBIAS less the gate voltage of N8 and its own threshold, about VBIAS
less two thresholds. VBIAS rises with temperature, because the generator's
diode needs more overdrive as its mobility falls, while the thresholds fall,
so the tail at the span top rises from 0.47 µA at ss −30 °C through 1.56 µA
at tt to 3.75 µA at ff 130 °C (the loop bench at commit 3343797). gm1 of the
pair then rises with temperature instead of falling, which is what lets the
span widen (Operating-point study, Input span). N7's source sits on N8's
gate, 0.99 V (ff −30 °C) to 1.18 V (tt 130 °C) above the p-tap ring at
mid-span (operating points of the loop bench at commit 3343797), so N7 runs
with that much source-body bias. It has no state but its operating point,
because nothing feeds back into VBIAS.

.. list-table::
   :header-rows: 1

   * - Port
     - Converter net
   * - VDD (tail_mirror)
     - supply, sources, body and dummies of P11 and P9
   * - TAILBIAS
     - drains of P11 and N7, gates of P11 and P9
   * - TAIL
     - drain of P9, the sources of P1 and P2
   * - VSS (tail_stack)
     - ground, N8's source, body and dummies
   * - VBIAS
     - gate of N7
   * - STACK
     - N7's source and N8's gate and drain

Area
----

The core, the generator, the output mirror and the two tail cells take
1771 µm² together in the signoff run of commit 3343797. Of the generator,
the mirror of P8 and P10 takes 375.5 µm² and N6 183.9 µm², of which its two
20 µm dummies are about two thirds (the layouts of ``bias_mirror()`` and
``vbias_diode()`` at that commit). Stacking the 63 µm diode under the 81 µm
mirror leaves about 150 µm² empty beside the diode, where the converter's
floorplan can place N5 or the nulling device.

The amplifier's MOS cells (Amplifier and loop) add 239 µm²: the input pair
85.6 µm², the N3/N4 mirror 26.5 µm², N5 90.4 µm² and the nulling device
36.9 µm². The nine MOS cells then take 2010 µm², and with 15 % for wiring
about 2310 µm², under the 2400 µm² target. The Miller capacitor (388.4 µm²)
uses metal 3 and metal 4 alone and is to lie over the output mirror, so it
adds no area once placed there.
