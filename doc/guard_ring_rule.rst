Guard-ring rule
===============

Every thick-oxide device of a built cell must sit inside a closed tap ring
of the matching type, and every contact of that ring must reach the body net
that the cell declares through metal, vias and contacts. The kit's DRC deck
does not ask for rings, and LVS cannot see a missing one, because Magic
extracts the p substrate as one node. A p-tap ring whose wire to VSS is
missing therefore passes LVS, and the extracted simulation sees an ideal
connection. rules/guard_ring.py is the project's own rule for this. It is
KLayout Python and reads the GDS files that ``make layouts`` writes.

::

    make rings
    python3 rules/guard_ring.py --cells rules/cells.toml build/gds

``make test`` runs ``make rings`` after the build and before ``signoff run``.
Each cell gets a PASS or FAIL line, and the last line is ``rings: PASS`` or
``rings: FAIL``. The command exits 1 on any failure.

Declared body nets
------------------

rules/cells.toml names every cell that the build draws, with the body net of
its rings for each place a device can sit.

.. list-table::
   :header-rows: 1

   * - Key
     - Devices
     - Ring
     - Net
   * - ``substrate``
     - NMOS outside any well
     - p tap, out of every n-well
     - VSS in every present cell
   * - ``nwell``
     - PMOS in an n-well
     - n tap in the same n-well
     - VDD in every present cell
   * - ``isolated``
     - NMOS in a p-well over deep n-well
     - p tap inside the same deep n-well
     - a named bias pin of the block
   * - ``deep_nwell``
     - the deep n-well around isolated NMOS
     - n tap in the n-well over the deep n-well's edge
     - the pin that ties the deep n-well

A GDS in the build folder that the list does not name fails, and so does a
listed cell that was not built, because the rule cannot know a body net it
was not given.

A cell that holds no device at all, such as a MIM capacitor, declares
``devices = "none"`` and no body net. It passes only while no gate of any
oxide (poly over diffusion) is drawn in it, and the rule then checks nothing
else in it. The declaration cannot stand beside a body net.

What is checked
---------------

A device region is a diffusion that carries a thick-oxide gate (poly over
diffusion inside the thick-oxide marker). For each region the rule finds the
tap rings of the matching type, merged across shapes, whose hole holds the
whole region, and then checks each of them.

1. At least one such ring exists. A ring with a gap has no hole, whatever
   metal crosses the gap, so a gap of one grid step fails like a missing
   ring.
2. The ring sits in the right well: an n-tap ring inside the n-well that
   holds its devices, a p-tap ring out of every n-well, and the ring of an
   isolated p-well inside the deep n-well that holds its devices. A device
   across the edge of an n-well or a deep n-well fails.
3. Each of the ring's four sides, without the corners, carries contacts, and
   no stretch of a side longer than 1 µm is without one. The library fills
   every side at the kit's least contact pitch, so a longer stretch is a
   contact strip left out or cut.
4. Every contact on the ring reaches, through li, metal and vias, a port
   label of the cell's own top cell with the declared net. Tap, diffusion,
   well and substrate are never a path, and labels in subcells are not
   ports.
5. An isolated NMOS also needs a closed n-tap ring around it on the deep
   n-well, held to the ``deep_nwell`` net by the same checks.

Every port name must label exactly one net. Two pins of one name that only
the substrate joins would otherwise let a ring with no wire to VSS pass,
because its own label would carry the name. The rule also fails a cell in
which it finds no thick-oxide device, a port label that lies on no
conductor, a declared net that no port carries, and a GDS that cannot be
read or holds no cell of the listed name.

Messages
--------

.. list-table::
   :header-rows: 1

   * - Case
     - Message (after the cell name)
   * - no ring
     - the nfet region at (x, y) um is not enclosed by a closed p-tap ring
   * - ring with a gap
     - the same, ending ``: the p-tap around it is open``
   * - ring of the wrong type
     - the same, ending ``: it sits in an n-tap ring``
   * - side with no contact
     - the p-tap ring around the nfet region at (x, y) um has no contact on
       its top side
   * - contacts too far apart
     - the p-tap ring around ... has 1.05 um without a contact on its right
       side, more than 1 um
   * - wire to the body net missing
     - the p-tap ring around ... is wired to no port through metal, not to
       its declared body net VSS
   * - isolated well on another pin
     - the p-tap ring around ... is wired to VBX through metal, not to its
       declared body net VBN
   * - part of the contacts astray
     - 8 of the 44 contacts of the p-tap ring around ... reach OUT through
       metal, not VSS, the first at (x, y) um
   * - one name on two nets
     - port VSS labels 2 nets that no metal joins
   * - ring in the wrong well
     - the n-tap ring around ... does not lie in the n-well of its devices,
       or the p-tap ring around ... lies in an n-well, or leaves its deep
       n-well
   * - deep n-well not tied
     - the deep n-well around the nfet region at (x, y) um is not enclosed
       by a closed n-tap ring
   * - gate in a cell declared without devices
     - declared with no devices, but holds a gate at (x, y) um

Tests and the fault
-------------------

tests/test_ring_rule.py draws small cells in the kit's GDS layers with
klayout.db and checks each case above, with an isolated well tied to its
declared bias pin and its deep n-well tied to VDD, which passes, a stretch of
0.95 µm without a contact, which passes, and a garbled GDS, which cannot be
checked.
It also runs the rule on a two-device array that Magic draws from the
library, with its ring, without it, and with a 1 µm gap cut through every
layer of one side.

The fault ``missing_guard_ring`` in signoff/vi_converter.toml applies
tests/faults/missing_guard_ring.patch to a copy of the project, which draws
the output mirror without its n-tap ring, rebuilds the layouts and expects
``make rings`` to fail with ``is not enclosed by a closed n-tap ring``. It
passed in the ``faults`` check of the signoff run of commit 3343797.
