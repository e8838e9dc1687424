=============
Layout checks
=============

The project runs four layout checks of its own on every built cell, beside the
drc and lvs of ``signoff``. They measure what the kit's decks do not measure as
the specification words it: rule LU.b with contacted ties only, the wide-line
spacing rules, closed and contacted guard rings with every dummy drawn and
tied, and the emitter size of every npn13G2. Each check reads the cell's GDS
and its schematic, never the records of the template that drew it, so a
template fault shows up in its output.

Running the checks
==================

``make checks`` builds what it needs and runs the four checks on every sample
cell, and CI runs it as a stage of its own. You can run them on cells of your
own with::

   .venv/bin/python -m cistern.checks CELL [CELL ...] \
       --layout 'build/gds/{cell}.gds' --schematic 'cells/{cell}.spice'

The command prints one progress line per cell, then a table with one line per
rule and cell: the worst figure, the limit, the verdict and where the worst
figure lies, in micrometres from the cell's origin. A ``FAIL`` line follows the
table for every rule that failed, and the last line is ``CHECKS PASS`` or
``CHECKS FAIL``. The exit code is 0 when every rule passes, 1 when a rule
fails and 2 when a cell or one of its checks cannot run. A cell cannot run
with a missing, empty or garbled GDS file, a top cell of another name, or a
schematic without the cell's subcircuit or with an element outside every
subcircuit. A single check cannot run on a shape that it cannot measure (a
non-Manhattan metal edge stops the wide-line check), and then the table shows
that check as ``cannot be checked`` beside the figures of the others.

What the checks read
====================

The top cell of the GDS is flattened, and the layers are read by their GDS
numbers from the kit's layer map, drawing datatypes only. Nets are extracted
from diffusion and poly up through Cont, Metal1 and the vias to TopMetal2,
with the gates cut out of Activ and the resistor bodies (PolyRes) cut out of
GatPoly, and named by the labels on the metals' pin and text datatypes.
Shapes that touch at a corner only are kept apart. The
schematic is the subcircuit of the cell's name, flattened. Its kit devices
give the substrate nets (the bodies of npn13G2, rppd, rhigh and the NMOS
devices) and the well nets (the bodies of the PMOS devices). cap_cmim
instances are read too, and need no ring. Net names are compared without case,
as SPICE compares them.

Rule LU.b
=========

Every part of an N+ Activ area outside an NWell must lie within 20 µm of a
substrate tie. A tie is p+ Activ outside an NWell with contacts and Metal1 on
a substrate net of the schematic, so uncontacted p+ Activ, p+ Activ on another
net and p+ Activ inside an NWell are not ties. N+ Activ is Activ without pSD,
which includes the collector contact of every npn13G2 and the source, drain
and channel of every NMOS.

The figure is the largest Euclidean distance from any point of N+ Activ to
the nearest tie, found by refining each N+ rectangle until its bound lies
within 0.5 nm of the figure, with where that point is. The rule passes at
20 µm or less. A cell with no N+ Activ outside an NWell passes with that said,
and a cell whose N+ Activ has no tie to measure against (no substrate net in
the schematic, no label of it in the layout, or no p+ Activ on it) fails.

The kit's own deck checks only the N+ of transistors and counts uncontacted
p+ as a tie, which is why the npn arrays passed it while the centre of
npn_16to128 lay about 40 µm from a contacted tie. The npn array template now
contacts the ties between its units (see the npn array guide).

Wide-line spacing
=================

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16

   * - Rule
     - Metal
     - Line wider than
     - Parallel run above
     - Least space
   * - M1.e
     - Metal1
     - 0.3 µm
     - 1 µm
     - 0.22 µm
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 µm
     - 1 µm
     - 0.24 µm
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10 µm
     - 10 µm
     - 0.6 µm
   * - TM2.bR
     - TopMetal2
     - 5 µm
     - 50 µm
     - 5 µm

A line is wide where a square wider than the rule's width fits inside the
merged metal, so a line that narrows is wide, and its run counted, only along
its wide stretch. Along each edge of a wide stretch, the space to the nearest
metal that faces it is followed piece by piece. The space that applies is the
largest space within the window, longer than the rule's run, in which that
largest space is least. A neighbour that jogs or carries a via pad is
therefore measured over its whole run, not piece by piece. A notch inside one
shape counts as a space. The check prints the
least margin (space minus the rule's space) of each of the eleven rules in each
cell, with where it lies. A rule with no wide line, or with no neighbour
within twice its space over a run above its run, passes and says so. Only
Manhattan shapes are measured, and a non-Manhattan edge on a checked metal
stops the check. Metal fill (datatype 22) is not read, and the TopMetal2 rule
is measured everywhere, also where the kit leaves out inductor areas.

The verdicts were compared with the kit's own deck on 41 small cases written
by ``tests/cases/wide_metal_cases.py``, through ``signoff run
tests/cases/wide_metal_drc/wide_metal_drc.toml --only drc``, which
``tests/test_wide_metal.py`` runs and compares case by case (about 8 s). They
agree on 37. On the other four the kit's deck misses a violation that this
check reports:

* two 0.31 µm Metal1 lines 0.219 µm apart (case ``both_wide``) and two 0.4 µm
  Metal3 lines 0.239 µm apart (``both_wide_m3``). A rerun of the deck's
  separation step in KLayout with shielding turned off finds both pairs.
* a neighbour 0.20 µm and then 0.21 µm from a wide line, over 0.99 µm each,
  on Metal1 (``jog``) and Metal2 (``jog_m2``). The deck takes the run of each
  pair of edges on its own, and each run is under 1 µm.

These four cases stay in the test as expected failures, and the item is open
in ``signoff/pending`` under ``checks:wide-metal-kit-deck``, with this check
standing in.

Guard rings and dummies
=======================

The check finds the devices in the layout: an npn13G2 is one TRANS polygon, a
resistor one PolyRes polygon with the two poly heads that touch it, and a MOS
finger one gate (GatPoly over Activ), NMOS outside an NWell and PMOS inside
one. Every npn13G2, resistor and NMOS finger must lie in a closed p+ ring on a
substrate net of the schematic. Every PMOS finger must lie in a closed n+ ring
(Activ without pSD) inside the finger's own NWell polygon, on the body net
that the schematic gives the PMOS.

A ring is closed when it is one p+ (or n+) polygon with a hole that holds the
device's whole footprint. For an npn13G2 the footprint is TRANS with the tie
that the PCell draws around it (TRANS grown by 0.7 µm), so the tie mesh of an
array, whose holes each hold one TRANS only, is not the ring around the array.
The ring must stand apart from that mesh. For a resistor the footprint is the
body with its heads, and for a finger the Activ that holds it. A ring is
contacted when every point of its Activ lies within 6 µm of a Cont with Metal1
over it (rule LU.d1 for a substrate tie, LU.d for an n-well tie). The check
prints, for each kind of device, the farthest ring Activ from a Cont, or the
gravest problem (no closed ring, a ring on the wrong net, a ring too far from
its contacts) with the first device it concerns.

A dummy in the schematic is a kit device whose terminals are all on its body
net (an npn13G2 with collector, base and emitter on ``sub``, a resistor with
both ends on it, a MOS finger with drain, gate and source on the ring net). In
the layout a device is a tied dummy when all its terminals lie on one net that
is a body net of the schematic (a substrate net, or a well net for a PMOS). For each kind, the working devices (those that are not tied dummies)
must equal the schematic's in number, and the tied dummies must be at least as
many as the schematic lists. A strip's schematic does not list the dummies
that the interleaved dealing adds inside its rows, which is why the count is
at least the schematic's, not equal to it. When a count differs, the check
names the first dummy that floats or sits on another net.

This check catches what a random draw of layout mutations on the sample cells
left to drc and lvs: a ring with one side deleted, and a dummy deleted or left
floating, both of which lvs passes because it drops shorted dummies.

Emitter size
============

Every npn13G2 in the layout must have the emitter that the schematic gives:
Nx emitter windows (EmWind) of le × we in its TRANS. The drawn sizes are
compared with the schematic's instances within 1 nm, because the PCell rounds
half of le and we to the grid (le = 0.905 µm is drawn 0.906 µm long). lvs
compares npn13G2 by Nx only, so a unit drawn with an emitter 0.99 µm long
passed it. The item is open in ``signoff/pending`` under
``checks:emitter-size``, with this check standing in.

Planted faults
==============

Two faults of ``signoff/primitives.toml`` plant a guard-ring fault in a copy
of the project and expect ``make checks`` to fail on it.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Fault
     - Patch
     - Caught as
   * - ``npn_ring_missing``
     - the npn array template leaves out the substrate ring, keeping its pin
     - ``FAIL npn_1to8 ring npn: in no closed p+ ring``
   * - ``npn_ring_side_missing``
     - the npn array template leaves out the ring's top side and its contacts
     - the same line

Figures of the sample cells
===========================

``make checks`` at commit a82c9fb gave these figures, and every rule passed.
The same command at commit 84cd2c9, after the changes that the probe below
asked for, gave the same figures.
Every cell's emitter check passed too: npn_1to8 and npn_16to128 draw 25 and
196 npn13G2 with one 0.9 × 0.07 µm emitter each, as their schematics give, and
the other cells have no npn13G2.

.. list-table::
   :header-rows: 1
   :widths: 16 20 26 16 22

   * - Cell
     - LU.b, largest distance
     - Least wide-line margin
     - Ring Activ to a Cont, farthest
     - Devices with tied dummies
   * - npn_1to8
     - 2.100 µm
     - 0.160 µm (M2.e, 0.4 µm over 13 µm)
     - 0.393 µm
     - 25 npn13G2, 16 tied
   * - npn_16to128
     - 2.100 µm
     - 0.160 µm (M2.e, 0.4 µm over 71 µm)
     - 0.347 µm
     - 196 npn13G2, 52 tied
   * - rppd_strip
     - no N+ Activ
     - 0.060 µm (M1.e and M2.e)
     - 0.419 µm
     - 111 resistors, 14 tied
   * - rhigh_strip
     - no N+ Activ
     - 0.060 µm (M2.e); M1.e 0.070 µm
     - 0.385 µm
     - 204 resistors, 4 tied
   * - rppd_narrow
     - no N+ Activ
     - no wide line near a neighbour
     - 0.398 µm
     - 36 resistors, 16 tied (12 listed)
   * - hvp_mirror
     - no N+ Activ
     - no wide line near a neighbour
     - 0.462 µm (n+ ring)
     - 21 PMOS fingers, 6 tied
   * - hvn_group
     - 8.110 µm
     - no wide line near a neighbour
     - 0.402 µm
     - 6 NMOS fingers, 2 tied

The LU.b figure of the npn arrays is the collector contact of a unit next to
a contacted tie line. No cell has a line wider than 10 µm, nor any TopMetal2.
The LU.b distance of one case was checked against a hand figure: an N+ corner
11.5 µm and 9 µm from a tie's corner measures 14.603 µm, against
√(11.5² + 9²) = 14.6031 µm (``tests/test_latchup.py``). The ring's contact
distance was checked the same way on rings whose farthest Activ lies 5995.8
and 6005.8 nm from a contact by Pythagoras. They pass and fail, and the
measured figure agrees within 2 nm (``tests/test_guard_ring.py``).

Limits of the checks
====================

A probe of the checks with layouts drawn to break them found the faults that
the checks now handle (a jogged neighbour, a ring cut down to a corner, a dummy
tied to an inner ring of another net, a cmim tile, an element after
``.ends``, one non-Manhattan shape) and the limits below. Each limit is an
expected failure in ``tests/test_check_probes.py`` or one of the other check
tests:

* rppd_narrow's schematic lists 12 of its 16 dummies, so one of its dummies
  can be deleted and the dummy count still passes (an expected failure in
  ``tests/test_guard_ring.py``).
* One rhigh segment drawn 10 % long moves its resistor by 0.09 to 0.12 % and
  the divider ratio by 0.03 to 0.05 %, inside the strip's 0.1 % row and lvs's
  1 %. None of the checks looks at segment lengths, so it survives.
* A device of the right kind but the wrong type (an rhigh where the schematic
  has rppd, a low-voltage finger where it has a high-voltage one) is counted as
  the same kind.
* LU.b's figure can lie up to 0.5 nm below the true largest distance.
* A MOS finger whose Activ is butted onto its ring, and an npn array whose
  ring is merged with the tie mesh between its units, are found in no closed
  ring, because the device's footprint and the ring become one polygon. The
  templates keep both apart.
* Ring nets are compared with all the body nets of the schematic, not with
  each device's own. Two PMOS rows in separate wells whose ring labels are
  swapped pass, and lvs is left to find the swapped bodies.
* Emitter sizes are compared as a whole set, so two npn13G2 of different sizes
  drawn in each other's place pass. Every unit of the library has the same
  emitter, so this cannot happen in the sample cells.
* A second label on a ring's metal (a ring shorted to another port) passes
  these checks, and lvs is left to find the short.
