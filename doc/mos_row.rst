============================
MOS rows and the n-well ring
============================

The MOS row template draws transistors whose currents must track as rows of
identical sg13_hv_pmos or sg13_hv_nmos fingers, each finger its own kit PCell
instance, shared among the named transistors in common centroid or
interdigitated. Every finger draws its own mismatch in the kit's model, so a
transistor of many fingers averages over them, as the matched devices of a
hand-drawn mirror do. You get it from
``cistern.primitives.mos_row.mos_row_template()`` as a laygo2 template, and
``python -m cistern.build CELL.toml CELL.gds`` draws a sample cell from its
parameter file. A PMOS row sits in an n-well ring from
``cistern.primitives.nwell_ring``, and an NMOS row in the substrate ring.

Layout
======

The fingers stand side by side in each row with 0.5 µm between their Activ
areas, and the rows are stacked, each over its own channel of Metal2 tracks.
Every channel below a row is as high as the fullest of them, and so is every
channel above, so all rows share one pitch and a pattern that is centred in
cells is centred in nm too.
The source and drain of every finger are the kit PCell's Metal1 strips. Each
strip runs down into the channel below its row and lands with a Via1 on the
track of its net, so every net of a row has a track of its own, and the ring
net's track lies nearest the row. The gate poly is extended above the Activ
into a head with up to eight contacts under a Metal1 pad, and a Metal1 stub
takes the pad up to the gate track of its net in the channel above the row.

A dummy finger stands at each end of every row. Its gate pad is joined on
Metal1 to its source and drain strips, and both strips go down to the ring
net's track, so the dummy's gate, source and drain all sit on the ring net,
which is its source rail. The ring net's tracks end on the ring itself with a
Via1. Every other net has one vertical Metal3 spine left of the rows, which
joins its tracks in every row through Via2 and carries the net's pin. The
ring net's pin is on the ring's Metal1.

One ThickGateOx box covers all rows, and a PMOS row also gets one pSD box
that holds the gate heads, so the gaps between the PCells' own implant boxes
leave no notch. A PMOS row is enclosed by a closed N+ ring with one n-well
over the ring and everything inside it, so the well of every finger is tied
inside that one well (the kit's LU.a and NW.b1 rules fail when a separate
ntap1 sits in a well of its own). An NMOS row is enclosed by the project's
substrate ring. The template refuses a layout in which any finger's Activ
lies more than 20 µm from the ring's Activ (rule LU.a for PMOS, LU.b for
NMOS).

Pattern
=======

With ``pattern = "centroid"`` the cells of a grid of the given number of rows
are dealt in point-symmetric pairs from the centre out, each pair to the
transistor furthest behind its share, so every transistor has its centroid at
the centre and is spread over the whole grid. A transistor with an odd finger
count takes the centre cell, so at most one transistor may have an odd count,
and then the rows and the columns must be odd. Cells left over at the outer
edge become dummies, and a row left with no transistor finger is refused.
``pattern = "interdigitated"`` fills the rows cell by
cell, each cell to the transistor furthest behind its share (ABAB for two
equal transistors), with no claim on the centroid. A given pattern is a list
of rows of letters, top row first, with A, B, C, E and so on for the
transistors in the order they are listed and D for a dummy. It is checked for
its shape and for the finger count of every transistor. The template reports
each transistor's centroid distance from the centre of the fingers, measured
on the drawn Activ areas (``centroid_nm`` in the instance's parameters).

Parameters
==========

A cell is described by a cell file, ``cells/CELL.toml``, which both the
builder ``python -m cistern.build`` and the schematic generator
``cells/mos_row_schematic.py`` read. Its lengths are in µm, and it sizes a
unit of ``ng`` fingers that each transistor repeats. The template itself
takes one finger's size in nm and each transistor's finger count, and its
parameters are listed after the cell file for those who call it from Python.

Cell file
---------

The cell file gives the row's own keys and one ``[[transistor]]`` table for
each transistor. Every net and transistor name is made of letters, digits and
underscores.

.. list-table:: Keys of a MOS row cell file
   :name: mos-row-cell-keys
   :header-rows: 1
   :widths: 18 16 6 14 46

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
   * - ``device``
     - string
     -
     - required
     - ``"sg13_hv_pmos"`` or ``"sg13_hv_nmos"``.
   * - ``design``
     - string
     -
     - none
     - Path of the sizing's design file from the project's root, such as
       ``"cells/bandgap_design.toml"``. The unit size then comes from the
       table that ``section`` names, and the cell file must not give it.
   * - ``section``
     - string
     -
     - required with ``design``
     - Table of the design file that gives ``w_um``, ``l_um`` and ``ng``,
       and any unit counts that the transistors name.
   * - ``w_um``
     - number
     - µm
     - required without ``design``
     - Width of one unit, all its fingers together. Each finger of
       ``w_um / ng`` must be at least 0.3 µm and a multiple of 0.01 µm.
   * - ``l_um``
     - number
     - µm
     - required without ``design``
     - Gate length, on the 5 nm grid and at least 0.4 µm (PMOS) or
       0.45 µm (NMOS).
   * - ``ng``
     - integer
     -
     - required without ``design``
     - Fingers of one unit.
   * - ``rows``
     - integer
     -
     - 1
     - Rows of fingers.
   * - ``pattern``
     - string or array of strings
     -
     - ``"centroid"``
     - ``"centroid"``, ``"interdigitated"`` or the rows of a given pattern,
       as the section on the pattern describes them.
   * - ``dummies``
     - integer
     -
     - 1
     - Dummy fingers at each row end, at least 1.
   * - ``ring_net``
     - string
     -
     - required
     - Net of the ring, the bodies and the dummies.
   * - ``ring_width``
     - number
     - µm
     - 1.0 (PMOS), 0.78 (NMOS)
     - Width of the ring, a multiple of 0.01 µm and at most 4 µm, and at
       least 1 µm for an n-well ring.
   * - ``ring_contact_pitch``
     - number
     - µm
     - 0.36
     - Pitch of the ring's contacts, from 0.34 to 6 µm.
   * - ``transistor``
     - array of tables
     -
     - required
     - One ``[[transistor]]`` table for each transistor, with the keys
       below.

.. list-table:: Keys of each ``[[transistor]]`` table
   :name: mos-row-transistor-keys
   :header-rows: 1
   :widths: 18 16 6 14 46

   * - Key
     - Type
     - Unit
     - Default
     - Meaning
   * - ``name``
     - string
     -
     - required
     - Name of the transistor. Its units are ``XNAME_1``, ``XNAME_2`` and so
       on in the schematic.
   * - ``d``
     - string
     -
     - required
     - Drain net.
   * - ``g``
     - string
     -
     - required
     - Gate net.
   * - ``s``
     - string
     -
     - required
     - Source net, which must differ from the drain.
   * - ``units``
     - integer or string
     -
     - required
     - Units of the transistor, or the name of a key of the design file's
       section that holds them.

The builder and the schematic generator refuse a key that is in neither
table, and ``w_um``, ``l_um`` or ``ng`` in a cell file that names a design
file. The builder also refuses a length that is not a whole number of nm.

This cell file draws a 1:4 sg13_hv_pmos mirror with 2/5 µm units of one
finger each. Its five fingers stand in one row as D B B A B B D, with the
input A at the centre, and both centroids lie at the centre.

.. code-block:: toml
   :caption: cells/hvp_1to4.toml
   :name: mos-row-cell-file

   # hvp_1to4 parameters
   name = "hvp_1to4"
   device = "sg13_hv_pmos"
   w_um = 2.0                 # one unit of ng fingers
   l_um = 5.0
   ng = 1
   rows = 1
   pattern = "centroid"
   dummies = 1                # dummy fingers at each row end, tied to the ring net
   ring_net = "vdd"           # n-well ring, the body of every finger

   # mirror input, diode-connected, and the output at four times its units
   [[transistor]]
   name = "min"
   d = "in"
   g = "in"
   s = "vdd"
   units = 1

   [[transistor]]
   name = "mout"
   d = "out"
   g = "in"
   s = "vdd"
   units = 4

Placed in ``cells/``, it is built by ``make`` with the sample cells. You can
also build it alone:

.. code-block:: sh

   .venv/bin/python -m cistern.build cells/hvp_1to4.toml build/gds/hvp_1to4.gds
   .venv/bin/python cells/mos_row_schematic.py cells/hvp_1to4.toml cells/hvp_1to4.spice

Template parameters
-------------------

``mos_row_template()`` takes these parameters, with lengths in nm.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - ``device``
     - (none)
     - ``sg13_hv_pmos`` or ``sg13_hv_nmos``.
   * - ``w``, ``l``
     - (none)
     - Width of one finger and channel length, in nm. The width must be at
       least 300 nm and on the 10 nm grid, because the kit's PCell draws a
       finger under 0.3 µm that is no multiple of 10 nm without contacts. The
       length must be at least the kit's 400 nm (PMOS) or 450 nm (NMOS) and
       on the 5 nm grid.
   * - ``transistors``
     - (none)
     - A list of tables with ``name``, the nets ``d``, ``g`` and ``s``, and
       ``fingers``. The body of every finger is the ring net.
   * - ``rows``
     - 1
     - Number of rows.
   * - ``pattern``
     - ``"centroid"``
     - ``"centroid"``, ``"interdigitated"`` or a list of rows of letters.
   * - ``dummies``
     - 1
     - Dummy fingers at each row end, at least 1.
   * - ``ring_net``
     - (none)
     - Net of the ring, the bodies and the dummies.
   * - ``ring_width``
     - 1000 (PMOS), 780 (NMOS)
     - Width of the ring in nm, a multiple of 10 nm so that the contact rows
       sit on the 5 nm grid, and at most 4 µm. An n-well ring must be at
       least 1 µm wide, the least width that the signoff manual gives for the
       kit's ntap1 (rule NBL.a). This ring draws no nBuLay, and the kit's
       deck also passed rings of 0.3 to 0.78 µm (``signoff run --only
       drc,lvs`` on a scratch copy with the check lifted, not kept), but the
       1 µm is kept.
   * - ``ring_contact_pitch``
     - 360
     - Pitch of the ring's contacts in nm, from 340 nm to 6 µm, so that no
       tie Activ lies more than 6 µm from a contact (rules LU.d and LU.d1).

Bad input raises ``MosRowError`` with a message that names the fault, and the
builder then writes no GDS. The template refuses a finger width or length
outside the limits above, a pattern that does not hold the finger counts or
cannot be centred, two transistors with one name, two transistors on one
gate, source and drain (source and drain may be swapped), since lvs would
merge them into one device, a transistor whose drain and source are one net,
two net names that differ only in case, and a finger beyond the latch-up
distance of its ring.

Schematic
=========

``cells/mos_row_schematic.py`` writes a cell's SPICE subcircuit from the same
parameter file and design file, with no code shared with the layout. Every
unit is its own instance (``XMO_1`` to ``XMO_14`` in the mirror). The dummy
fingers follow as ``XD1``, ``XD2`` and so on, one finger each (``ng=1``) with
drain, gate, source and body on the ring net: those at the row ends, and those
that fill the last places of the rows, which the generator counts the way the
centroid and interdigitated patterns size their rows. lvs drops these shorted
dummies on both sides, and the guard-ring check of ``make checks`` counts them
in the layout. The ports are the transistors' nets in the order they first
appear, then the ring net.

Sample cells
============

Both cells take their sizes from the design file, and
``signoff run signoff/primitives.toml`` signs them off by drc, lvs and pex.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - Cell
     - Contents
     - Pattern
     - Ports
   * - hvp_mirror
     - The feed mirror: input ``mi`` (1 unit, diode-connected) and output
       ``mo`` (14 units), sg13_hv_pmos 4/10 µm fingers, in an n-well ring on
       ``vdd``. 2262.6 µm².
     - 3 rows of 5 with the input at the centre, one dummy at each row end
     - ``mi vdd mo``
   * - hvn_group
     - The cascodes MN1 (drain ``z``, source ``c3``) and MN2 (drain ``mi``,
       source ``cr``), gates on the tap ``t``, sg13_hv_nmos 20/1 µm with two
       fingers each, in the substrate ring on ``sub``. 370.03 µm².
     - D B A A B D (A is MN1)
     - ``z t c3 mi cr sub``

The areas are those of the lvs check of ``signoff run
signoff/primitives.toml`` at commit bf5d785, whose design file is the variant i1_9u_i2_2u. The mirror's 15 fingers fill 3 rows of 5 exactly. A
centroid needs an odd number of rows and columns here, because the input has
one finger, and 3 rows keep the cell smallest. The bounding boxes that
``cistern.primitives.mos_row.draw_mos_row`` returns are 2263 µm² for 3 rows,
2291 µm² for 1 row of 15 and 2608 µm² for 5 rows of 3.

The feed mirror
===============

The band-gap core is fed k = 14 times the replica's collector current, which
is 1.025 µA at tt and 27 °C, 0.7224 µA at ss_cold and −40 °C and 1.508 µA at
ff_hot and 125 °C (the sizing's solution of the committed design,
``cistern.bandgap.sizing.Cell(...).solve()["ic2r"]``). The plan
allows a wide-swing cascode or a single pair with L of at least 10 µm. The
single pair was chosen, because the mirror bench below, which simulates the
pair alone at these currents, meets every figure with a wide margin, and a
cascode would add a bias branch and take headroom for nothing. The unit is
one 4/10 µm finger, the size that the design review had tried (finding U3).
A longer unit would match better, since the model draws the threshold of
each finger with 4.5 mV·µm over the root of its area, but it would also raise
VSG and so take room from MN2 under the mirror input, and 4/10 µm already
fits the budget for k. The sizes are in
``[mirror]`` of the design file (``MIRROR_WIDTH``, ``MIRROR_LENGTH``,
``MIRROR_FINGERS`` and ``MIRROR_INPUT_UNITS`` in ``cistern/bandgap/sizing.py``),
and the output has ``feed_ratio`` times the input's units.

Mirror bench
============

``benches/mirror.sp`` pulls the input current out of ``mi`` and holds ``mo``
with a voltage source. It cannot tell the corners apart, so at every corner
it runs each of the replica's three currents and prints the worst. At each
current it gives k at 2.07 V (about VZ), its error against 14, the output
resistance from the two points 2.02 and 2.12 V, and the least headroom: the
smallest VSD from which k stays within 1 % of 14 all the way up to 1.3 V, in
5 mV steps. It prints the error at every 50 mV of VSD, so that the tests can
recompute every figure. The deck sets ``reltol`` to 1e-6, because the
default left the currents near the knee up to 0.1 % off. The deck's three
currents and its k are compared with the design file in
``tests/test_mirror_bench.py`` to four significant digits.

The rows of ``signoff/primitives.toml`` hold these figures on the extracted
netlist at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Reason
   * - ``mirror_rout``
     - at least 2.736 MΩ
     - 22.90 MΩ
     - 16.27 MΩ
     - 29.09 MΩ
     - 180 times the 15.2 kΩ at z at Q3's least current
   * - ``mirror_ratio``
     - −0.5 to 0.5 %
     - +0.044 %
     - −0.076 %
     - +0.127 %
     - 0.5 % of the 3 % budget for k
   * - ``mirror_headroom``
     - at most 0.9052 V
     - 0.37 V
     - 0.33 V
     - 0.43 V
     - the 3.0 V − 2.0948 V that the largest VZ of any corner leaves
   * - ``mirror_k_sigma``
     - at most 0.833 %
     - 0.283 %
     -
     -
     - three sigma plus 0.5 % within 3 %

The figures come from ``signoff run signoff/primitives.toml`` at commit
bf5d785, whose design file is the variant i1_9u_i2_2u. Each is the worst of
the three currents at its corner, which for Rout and the headroom is the
highest current at every corner. The sigma is that of 40 samples at tt and
1.025 µA. ``signoff sim
signoff/primitives.toml mirror --schematic`` gave the same corner figures to
the digits shown, since the extraction adds only capacitance, and a sigma of
0.338 %. A sigma from 40 samples is itself uncertain by about 11 % (one over
the root of 78), so two such estimates differ by about 16 % on average, and
these two differ by 19 %.

The impedance at z of 15.2 kΩ is the largest that the design review found
(finding U3). The sizing's own 1.65 VT / IQ3 at Q3's least current of the
committed design, 2.512 µA at ss_cold and −40 °C, gives 13.19 kΩ, and 180
times that would be 2.375 MΩ. A limit is never eased, so the row keeps
2.736 MΩ.

The output resistance from the two DC points is compared in
``tests/test_mirror_bench.py`` with the value from an ac run of the same
extracted netlist, which the test makes with ``signoff extract``. In that
test's run at the same commit, at tt, 27 °C and 1.025 µA, they gave
35.55 MΩ and 35.58 MΩ, 0.08 % apart.

Note that the headroom figure measures the nominal mirror, and the row is
judged at the corners only. With mismatch each part's own ratio error moves
its crossing. In the 40 samples at tt of the same sign-off run, the headroom
at 1.025 µA lay between 0.295 and 0.415 V, against 0.315 V for the nominal
mirror, and no sample stayed above 1 % at every VSD.
