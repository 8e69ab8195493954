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
