Primitives
==========

The library draws thick-oxide (g5v0d10v5) devices of the sky130 kit. A cell is
built from a parameter record, which is checked before anything is drawn or
simulated. Every record offers ``spice()``, which renders its Jinja2
subcircuit, ``tcl()``, which returns the Magic Tcl that draws it as its own
cell with every port labelled on metal, and ``characterise()``, which renders
its bench and runs batch ngspice in a run folder of its own with one thread
and a fixed seed.

Device
------

One finger of a kit device.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``model``
     - kit model
     - ``pfet_g5v0d10v5`` or ``nfet_g5v0d10v5``
   * - ``w``
     - finger width in µm
     - 0.42 to 100, on the 5 nm grid
   * - ``l``
     - finger length in µm
     - 0.5 to 20.2, on the 5 nm grid
   * - ``kit``
     - process kit
     - ``sky130``

The length range is the span of the kit's model bins. ``characterise()``
biases the finger at ``vgs`` and ``vds`` (magnitudes, source and body at the
rail) and returns ``id``, ``gm``, ``gds``, ``vth``, ``vdsat`` and ``gm_id``.
``sweep()`` runs the sweep bench at one corner and returns the saturation,
linear and output sweeps with the model's figures at the bias point, from
which ``bayline.measure`` extracts k, Vth, vdsat and gds (see Device
characterisation and the loop bench).

Array
-----

One or two rows of fingers of one device, with dummies at both ends of every
row. Adjacent fingers share a diffusion where the nets of the touching sides
agree, and the diffusion is broken where they differ. A row that reads the
same from both ends is drawn as its own mirror image whenever that shares as
many diffusions as the best orientation, so that devices placed symmetrically
about the middle keep one centroid (N1 and N2 in ``DABBAD``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``name``
     - cell name
   * - ``device``
     - the unit ``Device``
   * - ``rows``
     - one or two patterns of equal length, a character a finger, such as
       ``DABBAD``. ``D`` is a dummy, and every row starts and ends with one
   * - ``terminals``
     - for each device letter a ``Terminal(name, d, g, s)`` with its drain,
       gate and source nets
   * - ``ports``
     - port order of the cell, by default the rail first and then the nets in
       the order of the terminal map
   * - ``ring``
     - draw the guard ring, true by default

A dummy has gate, source and drain on the device's rail (VDD for PMOS, VSS for
NMOS), so it carries no current and LVS drops it. The rail is also the body
and the ring's net. A record is refused when a pattern names a letter with no
terminal, a terminal letter has no finger, a row lacks its end dummies, rows
differ in length, or a net name is not legal.

Each net other than the rail runs on its own metal-2 bus, and the rail on
the ring's metal 1. A bus port is labelled at the drain strap nearest the
centroid of the net's drain straps (at the diode of a mirror), or at the middle
of a bus that only feeds gates. The rail port is labelled at the middle of the
ring's lower side. The block above connects there.

``characterise()`` biases every device's fingers alike at ``vgs`` and
``vds`` and returns each device's current per finger (``i_NAME``). With
``samples`` it draws kit mismatch, one fixed seed a sample.

Mirror
------

An array whose devices form one or more current mirrors on one unit finger.
Each group is a list of ``Branch(letter, name, fingers, drain)``. The first
branch of a group is the diode, and its drain net is the group's gate. The
ratio of a copy is its finger count over the diode's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``groups``
     - lists of branches, each led by its diode
   * - ``source``
     - source net of every branch, by default the rail
   * - ``name``, ``device``, ``rows``, ``ports``, ``ring``
     - as for ``Array``

The finger count of each branch must equal its count in the pattern. Two
diodes may not share a gate net, and no copy may drain into the gate net of
any group. ``characterise(currents, drains)`` sinks the
given current from each diode, holds each copy's drain at the given voltage,
and returns the copy currents (``i_NAME``) and each branch's gm/ID
(``gm_id_NAME``).

GuardRing
---------

A closed tap ring, contacted all round on li and metal 1: n tap in the n-well
around PMOS, p tap around NMOS. It is the only body contact of the devices
inside it. An array draws its own ring, and ``GuardRing`` draws one alone
around a given inner size.

The ring rule checks every built cell's GDS (Guard-ring rule). A ring passes
only when it is closed, contacted, of the type that matches the devices
inside, and joined to the body net that the cell declares through metal, vias
and contacts alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``name``
     - cell name
   * - ``kind``
     - ``ntap`` or ``ptap``
   * - ``width``, ``height``
     - inner opening in µm
   * - ``rail``
     - net of the ring

A ring is one net, so its subcircuit holds no device. ``characterise()``
returns ``r_far_ohm``, the resistance of the ring's li and metal-1 straps in
parallel from the port corner to the far corner, at the kit's nominal sheet
resistance.

DiffPair
--------

Two devices on one tail in two rows about a common centroid. The first device
is drawn as ``A`` and the second as ``B``, in the rows ``ABBA`` and ``BAAB``
repeated ``groups`` times, with a dummy at both ends of each row, so each
device has 4 × ``groups`` fingers. The first row is placed at the bottom, and
the second is mirrored above it so that both rows turn their buses inwards.
Both rows read the same from either end and hold as many fingers of one
device as of the other, so the two centroids coincide in both axes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``name``
     - cell name
     - a legal net name
   * - ``device``
     - the unit ``Device``
     - either thick-oxide model
   * - ``first``, ``second``
     - ``Terminal(name, d, g, s)`` of each device
     - one shared source (the tail), not the rail, two different drains,
       neither on the tail, and two different gates
   * - ``groups``
     - number of ``ABBA`` groups in each row
     - a whole number of at least 1
   * - ``ports``
     - port order, by default the rail, the tail, both gates and both drains
     - the nets of the cell
   * - ``ring``
     - draw the guard ring, true by default
     -

``characterise()`` places the pair's fingers without the dummies, feeds the
tail from an ideal current source (from VDD for a PMOS pair, to ground for an
NMOS pair) and holds both drains with ideal sources. ``common_mode`` and
``drain`` are measured from the side opposite the rail, so they are above
ground for a PMOS pair and below VDD for an NMOS pair. The second gate is
swept ±0.2 V about the first in 1 mV steps, and ``offset_v`` is the second
gate less the first where the drain currents are equal. An offset outside the
sweep fails the run. Each sample has its own run folder and seed, and
``bayline.measure.spread`` gives the mean, the sample sigma and the worst of
mean ∓ 3σ.

tests/test_diff_pair.py runs a pair of 4 fingers of 0.5/1 µm a device at tt,
27 °C and 3.3 V, at the bench's default bias (a 2 µA tail, the first gate at
1.15 V and the drains at 1.0 V), which is the test's own and not the
converter's. Over 30 samples (seeds 1 to 30, run once at commit 3343797) it
measured a mean offset of +1.03 mV and a sigma of 11.48 mV, against 12.0 mV
from √2 × 12 mV·µm over the root of each device's 2 µm² of gate. The test
holds the sigma within 0.7 to 1.7 times that estimate. Without mismatch the
offset is under 1e-14 V.

Capacitor
---------

A MIM capacitor of the kit (``sky130_fd_pr__cap_mim_m3_1``) drawn on metal 3
and metal 4 only, so that it can be placed over a MOS cell, which keeps to
metal 1 and metal 2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``name``
     - cell name
     - a legal net name
   * - ``w``, ``l``
     - plate size in µm, as Magic extracts it
     - 1.0 (capm.1) to 30.0 (the largest plate of the kit's Magic device
       library), on the 5 nm grid
   * - ``top``
     - net of the top plate (capm)
     - ``TOP`` by default
   * - ``bottom``
     - net of the bottom plate (metal 3)
     - ``BOTTOM`` by default, never the top net
   * - ``kit``
     - process kit
     - ``sky130``

The capm plate sits on metal 3, which encloses it by capm.3 on three sides.
On the fourth side the metal 3 runs on to a strip one m3.1 wide, capm.11
below the plate, which carries the bottom port. A single mimcc contact area
covers the plate, inset by capm.4 less via3.4, so that the top plate has low
resistance. Metal 4 covers it by m4.3 less via3.4 and carries the top port
along its far edge. A 19.1 µm by 19.1 µm plate gives a cell of 19.38 µm by
20.04 µm (388.4 µm²).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Index
   * - ``top``
     - metal 4
     - 1
   * - ``bottom``
     - metal 3
     - 2

The top plate comes first, as the sign-off LVS expects for a MIM.

``characterise(run_dir, bias, section, temp)`` holds the top plate at
``bias`` volts above the bottom plate, drives it with 1 mV of AC at 1 MHz and
takes C from the imaginary part of the bottom-plate current. It returns
``c_f``, ``c_per_um2`` (per µm² of drawn plate), ``c_per_cell_um2`` (per µm²
of the cell's bounding box) and the measured ``bias_v``. A missing or
unparsed figure, a capacitance that is not positive or a bias that was not
applied raises ``SpiceError``. The kit's sections ll and hh hold the low and
high MIM capacitance, and ss and ff load the nominal one.

tests/test_capacitor.py measured a 19.1 µm by 19.1 µm plate at 27 °C and
0 V as follows.

.. list-table::
   :header-rows: 1

   * - Section
     - C (fF)
     - Per µm² of plate (fF)
     - Per µm² of cell (fF)
   * - ll
     - 653.107
     - 1.790
     - 1.682
   * - tt
     - 741.125
     - 2.032
     - 1.908
   * - hh
     - 834.531
     - 2.288
     - 2.149

The tt value equals the kit's model, sw_cap_mim_ca × (w + dw)(l + dw) with
2 fF/µm² and dw = 0.15 µm, within 1e-4, and the test reads both numbers from
the kit's files. The plate edge puts the density per µm² of plate 1.6 %
above the kit's area value, and the density per µm² of cell is 1.91 fF, the
figure that the area budget takes (review case R8). C is the same at
−0.31 V and +0.37 V, because the model has no voltage dependence (review
case T2). The sign-off extraction of this cell adds 31.9 fF of metal-4 to
metal-3 overlap between the plates, about 4.3 % on top of the device.

Output mirror cell
------------------

``blocks.vi_converter.design.output_mirror()`` holds P3 to P7 of the
converter in one row, ``DEFAABBCBBAAFED``, on a 5 µm by 5.5 µm PMOS finger.

.. list-table::
   :header-rows: 1

   * - Device
     - Letter
     - Fingers
     - Drain
     - Gate
   * - P3
     - C
     - 1
     - G1
     - G1
   * - P4
     - A
     - 4
     - D1
     - G1
   * - P5
     - B
     - 4
     - IOUT
     - G1
   * - P6
     - E
     - 2
     - G2
     - G2
   * - P7
     - F
     - 2
     - IOUT
     - G2

Every source and the body are on VDD. P4, P5 and P3 share a centroid, and so do
P6 and P7.

.. list-table::
   :header-rows: 1

   * - Port
     - Converter net
   * - VDD
     - supply
   * - G1
     - gate of P3 to P5, driven by N5
   * - D1
     - drain of P4, to the drain of N1
   * - G2
     - gate and drain of P6, from the drain of N2
   * - IOUT
     - drains of P5 and P7, the output

Cells of several arrays
-----------------------

``Layout.place(other, x, y)`` paints a drawn array into a larger cell with
its lower left corner at (x, y), so that a cell can hold arrays of both
device kinds, each in its own ring. Only the geometry and the fingers are
copied. The larger cell labels its own ports, because a port label of a part
would name a net that the cell may wire differently. The VBIAS generator is
built this way (Core and generator cells).
