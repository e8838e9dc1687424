=====================
npn13G2 emitter array
=====================

The npn array template draws two npn13G2 devices, Q1 and Q2, at a unit ratio
of 1:N in common centroid, with rings of dummies around them and a substrate
ring around the whole. Every unit is its own npn13G2 PCell instance with
Nx = 1, le = 0.9 µm and we = 0.07 µm, because the kit's mismatch model draws
the emitter area of each instance on its own. You get it from
``cistern.primitives.npn_array.npn_array_template()`` as a laygo2 template,
and ``cistern.klayout_writer`` turns what it generates into GDS.

Layout
======

The units sit on a placement grid whose pitch (5.8 × 6.21 µm) makes the
substrate ties that the PCell draws around each unit overlap exactly, which
the SG13G2 Layout Rules allow (rule npnG2.f). Each unit column carries six
vertical Metal3 tracks, one for each terminal of each device. A unit of Q1
drops its collector and base to Metal2 stubs on the left of the column and
its emitter plate meets the track directly, and a unit of Q2 does the same on
the right. The tracks run up to six horizontal Metal2 buses above the array,
one per terminal, and each port is labelled on its bus.

The shared ties are contacted at every crossing and half way between, and a
0.3 µm Metal1 line runs along each of them out to the substrate ring, so that
no unit lies more than a few micrometres from a contacted tie (rule LU.b, which
the project measures with contacted ties only). The lines stay at 0.3 µm, so
that the wide-line spacing of rule M1.e does not apply beside them. Every
dummy has its collector, base and emitter joined on Metal1. A dummy at the
edge of the array is strapped to the substrate ring through the nearest edge,
and an inner dummy, such as those that a 1:4 array leaves in the corners of
its centre, to the tie line on its left. The schematic generator ties the
inner dummies to ``sub`` as well (``XDI1`` and so on). ``make png`` draws each
sample cell into ``build/png/`` so that you can look at this arrangement.

Parameters
==========

A cell is described by a cell file, ``cells/CELL.toml``, which both the
builder ``python -m cistern.build`` and the schematic generator
``cells/npn_array_schematic.py`` read. Its lengths are in µm. The template
itself takes its parameters in nm, and they are listed after the cell file
for those who call it from Python.

Cell file
---------

.. list-table:: Keys of an npn array cell file
   :name: npn-array-cell-keys
   :header-rows: 1
   :widths: 18 16 6 12 48

   * - Key
     - Type
     - Unit
     - Default
     - Meaning
   * - ``name``
     - string
     -
     - required
     - Name of the cell, which is the top cell of its GDS and its
       subcircuit.
   * - ``units``
     - array of integers
     -
     - required
     - Unit counts of Q1 and Q2, ``[1, 8]`` for 1:8. Both must be positive
       and the count of Q2 a multiple of that of Q1.
   * - ``pattern``
     - string
     -
     - required
     - ``"centroid"``, the only pattern that the schematic generator
       accepts.
   * - ``dummy_rings``
     - integer
     -
     - required
     - Rings of dummies around the units, 0 or more.
   * - ``model``
     - string
     -
     - required
     - ``"npn13G2"``.
   * - ``le``
     - string
     -
     - required
     - ``"0.9u"``, the emitter length as SPICE writes it. A bare number
       such as ``0.9`` is refused.
   * - ``we``
     - string
     -
     - required
     - ``"0.07u"``, the emitter width.
   * - ``ring_width``
     - number
     - µm
     - 0.78
     - Width of the substrate ring's Activ and Metal1, a multiple of
       0.01 µm and at most 4 µm.
   * - ``ring_contact_pitch``
     - number
     - µm
     - 0.36
     - Pitch of the ring's single row of contacts, at most 6 µm (rule
       LU.d1).

The builder and the schematic generator refuse a key that is not in this
table. The template draws only npn13G2 units with a 0.9 × 0.07 µm emitter, so
both refuse any other ``model``, ``le`` or ``we``. The ports are fixed by the
template.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Terminal
   * - ``c1``, ``b1``, ``e1``
     - Collector, base and emitter of Q1
   * - ``c2``, ``b2``, ``e2``
     - Collector, base and emitter of Q2
   * - ``sub``
     - Substrate ring and every dummy

This cell file draws a 1:4 array. Four inner dummies fill the corners of its
3 × 3 centre, and one ring of 16 dummies surrounds it.

.. code-block:: toml
   :caption: cells/npn_1to4.toml
   :name: npn-array-cell-file

   # npn_1to4 parameters
   name = "npn_1to4"
   units = [1, 4]          # unit instances of Q1 and Q2
   pattern = "centroid"
   dummy_rings = 1
   model = "npn13G2"
   le = "0.9u"
   we = "0.07u"
   ring_width = 0.78       # substrate ring, um
   ring_contact_pitch = 0.36

Placed in ``cells/``, it is built by ``make`` with the sample cells. You can
also build it alone:

.. code-block:: sh

   .venv/bin/python -m cistern.build cells/npn_1to4.toml build/gds/npn_1to4.gds
   .venv/bin/python cells/npn_array_schematic.py cells/npn_1to4.toml cells/npn_1to4.spice

Template parameters
-------------------

``npn_array_template()`` takes these parameters, with lengths in nm.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - ``units``
     - (none)
     - Unit counts of Q1 and Q2. Both must be positive whole numbers and the
       count of Q2 a multiple of that of Q1.
   * - ``pattern``
     - ``"centroid"``
     - ``"centroid"`` places the units from the centre out in mirrored pairs,
       dealt to each device in proportion to its share. A list of rows of
       ``A`` (Q1), ``B`` (Q2) and ``D`` (dummy) is drawn as given, after it
       is checked for the unit counts and a common centroid.
   * - ``dummy_rings``
     - 1
     - Rings of dummies around the units.
   * - ``ring_width``, ``ring_contact_pitch``
     - 780 nm, 360 nm
     - Width of the substrate ring's Activ and Metal1 (a multiple of 10 nm,
       at most 4 µm), and the pitch of its single row of contacts (at most
       6 µm, rule LU.d1).
   * - ``nets``
     - ``c1 b1 e1``, ``c2 b2 e2``, ``sub``
     - Port names of the collector, base and emitter of each device, and of
       the substrate ring.

A bad parameter raises ``NpnArrayError`` with the reason, and the builder
writes no GDS. Only one device may have an odd unit count, because only one
can take the centre cell. 1:1 with one unit each therefore cannot be centred,
and neither can a given pattern whose two centroids differ.

Sample cell npn_1to8
====================

``cells/npn_1to8.toml`` holds the parameters that both the layout and the
schematic generator ``cells/npn_array_schematic.py`` read. It gives 1 unit of
Q1 at the centre, 8 units of Q2 around it and 16 dummies in one ring, inside
a substrate ring of 0.78 µm. The cell measures 33.66 × 40.71 µm
(1370.3 µm² in the lvs check of ``signoff run signoff/primitives.toml``).

The bench ``benches/pair.sp`` diode-connects each half, feeds it 1 µA and
prints ``dvbe_mv``. On the extracted netlist, ``signoff run
signoff/primitives.toml`` gave 55.054 to 55.073 mV over tt, ss_cold and
ff_hot at 27 °C, against the row npn_dvbe of 53.5 to 56.0 mV. The same deck
on the schematic at hbt_typ gave 55.063 mV in ``tests/test_pair_bench.py``,
0.31 mV above n·VT·ln 8 = 54.75 mV for the model's n = 1.018.

Sample cell npn_16to128
=======================

``cells/npn_16to128.toml`` draws the same 1:8 ratio at the size of the
band-gap core, 16 units of Q1 and 128 of Q2 on a 12 × 12 grid with one ring of
dummies (52 of them), 85.86 × 96.6 µm. It is signed off for drc, lvs and
pex only, because no bench measures it yet. Its area is 8294.1 µm² in the same run.

Model range
===========

Note that each unit of Q2 in npn_1to8 carries only 0.125 µA in this bench, so its VBE of
0.610 V lies below the 0.65 to 0.96 V that the npn13G2 model card states as
its measured range. The figure is still the one that the specification asks
for, but a design that runs units this lightly uses the model outside its
card.

Substrate ties
==============

Before the ties between the units were contacted, the PCell's ties were Activ
and pSD without contacts, and only the template's substrate ring tied the
substrate to a net. The centre units of npn_16to128 then lay about 40 µm
inside that ring, twice the 20 µm of rule LU.b, although the kit's deck
reported no violation because it counts uncontacted ties. With the contacted
tie lines, ``make checks`` at commit a82c9fb measures the farthest N+ Activ (the collector
contacts) 2.1 µm from a contacted tie in both sample cells. The pair bench gave
the same figures before and after the change, 55.063, 55.073 and 55.054 mV at
tt, ss_cold and ff_hot (``signoff run signoff/primitives.toml --only pex,spec``
on commit 18a0d72 and on the change in commit 04e73f4), and the npn_1to8 wiring capacitance went
from 46.37 to 48.27 fF in that run's pex.
