==========================
rppd and rhigh ratio strip
==========================

The resistor strip template draws the resistors whose ratios a circuit relies
on as one strip of identical straight segments of one kit resistor, rppd or
rhigh. Every segment is its own PCell instance, because the kit's mismatch
model draws the sheet resistance, width and length of each instance on its
own, and the segments of all the resistors are interleaved so that every
resistor has its centroid at the centre of the strip. You get it from
``cistern.primitives.resistor_strip.resistor_strip_template()`` as a laygo2
template, and ``python -m cistern.build CELL.toml CELL.gds`` draws a sample
cell from its parameter file.

Layout
======

The segments stand side by side in rows at the pitch of the PCell's own box
(1.4 µm for a 1 µm wide segment), so that their SalBlock, pSD and EXTBlock
merge. The PCell draws its implant and EXTBlock heads 20 nm inside its box,
which would leave 40 nm notches between neighbours, so each row is covered by
one pSD box (and one nSD box for rhigh, to keep the two identical) and one
EXTBlock box. Horizontal channels above, between and below the rows carry the
straps, and a substrate ring encloses the whole.

A resistor's segments are joined in a chain from its end ``a`` to its end
``b``. Wherever two segments of one resistor are neighbours, the chain joins
them on Metal1 alone, either with a bridge between two pads of one row or with
a stack straight across a channel to the segment above or below. Where it
cannot, it jumps: a Metal1 stub runs from the pad into the channel, a square
Via1 array lands on a Metal2 strap on its own track, and where the two pads
face different channels a Metal3 riser with Via2 arrays changes channel. The
arrays have 3 × 3 cuts where the column pitch leaves 240 nm between the
straps of neighbouring columns (a unit width of 0.95 µm or more), 2 × 2 down
to 0.54 µm and one cut below that.
The chain is chosen by a walk that prefers bridges, then stacks, and jumps
only when it must, so its strap resistance stays low. A trimmed segment is
drawn at the bottom of its slot with a Metal1 riser to the row's top pad, and
it is always last in its chain, at ``b``, as in the schematic.

Each end of a resistor is a Metal1 pin just past its pad, and a tap is a pin
on the bridge, stack or strap that joins its two segments. The dummies at the
row ends are tied to the ring on Metal1 at both pads. A dummy inside the
bottom or top row is tied through the outer channel, with its pads joined over
its body, so a dummy inside a middle row is refused.

Pattern
=======

The automatic pattern deals the cells of the strip in point-symmetric pairs
from the centre out, one resistor after another, smallest first. Each
resistor therefore takes two mirrored blocks, and the smallest ones sit at the
centre, where their few segments join with no via at all. A resistor with an
odd count takes one cell of its first pair. In a strip of one or two rows the
mate of that cell becomes a dummy (every cell of such a strip can reach the
ring), and in a taller strip it goes to the next resistor with an odd count.
The centroid of every resistor must lie within half a segment pitch of the
strip's centre, with each segment weighted by its length at the centre of its
body, so that a short trim counts for what it is. The smallest-first order is
kept when it meets that, and up to 720 other orders are tried when it does
not. A trimmed segment goes on its resistor's cell that leaves that centroid
nearest the centre. Since the routed channels set the real row pitch, a
pattern that misses with the first guess of the pitch is dealt again with the
routed one. A given pattern is checked for its counts, its trim marks and its
centroid.

Parameters
==========

A cell is described by a cell file, ``cells/CELL.toml``, which both the
builder ``python -m cistern.build`` and the schematic generator
``cells/resistor_strip_schematic.py`` read. Its lengths are in µm. The
generator shares no code with the layout. The template itself takes its
parameters in nm, and they are listed after the cell file for those who call
it from Python.

Cell file
---------

The cell file gives the strip's own keys and one ``[[resistor]]`` table for
each resistor. Every net and resistor name is made of letters, digits and
underscores.

.. list-table:: Keys of a resistor strip cell file
   :name: resistor-strip-cell-keys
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
   * - ``material``
     - string
     -
     - required
     - ``"rppd"`` or ``"rhigh"``.
   * - ``design``
     - string
     -
     - none
     - Path of the sizing's design file from the project's root, such as
       ``"cells/bandgap_design.toml"``. The unit size and each resistor's
       segments, trim and tap position then come from its
       ``[resistors.NAME]`` tables, whose material must be the cell's, and
       the cell file must not give them.
   * - ``w_um``
     - number
     - µm
     - required without ``design``
     - Width of the unit segment, on the 5 nm grid and at least 0.5 µm.
   * - ``l_um``
     - number
     - µm
     - required without ``design``
     - Length of the unit segment, on the 5 nm grid and at least 0.5 µm
       (rppd) or 0.96 µm (rhigh).
   * - ``rows``
     - integer
     -
     - 2
     - Rows of segments.
   * - ``pattern``
     - string or array of strings
     -
     - ``"interleaved"``
     - The automatic pattern, or the rows of a given pattern as described
       under the template parameters.
   * - ``dummies``
     - integer
     -
     - 1
     - Dummy segments at each end of every row, at least 1.
   * - ``dummy_net``
     - string
     -
     - required
     - Net of the dummies and of the substrate ring, usually ``"sub"``. The
       schematic generator needs it, although the builder alone would take
       ``sub``.
   * - ``ring_width``
     - number
     - µm
     - 0.78
     - Width of the substrate ring, a multiple of 0.01 µm and at most 4 µm.
   * - ``ring_contact_pitch``
     - number
     - µm
     - 0.36
     - Pitch of the ring's contacts, at most 6 µm (rule LU.d1).
   * - ``resistor``
     - array of tables
     -
     - required
     - One ``[[resistor]]`` table for each resistor, with the keys below.

.. list-table:: Keys of each ``[[resistor]]`` table
   :name: resistor-strip-resistor-keys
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
     - Name of the resistor. Its segments are ``XNAME_1``, ``XNAME_2`` and
       so on in the schematic, and its inner nodes ``NAME_1``, ``NAME_2``
       and so on.
   * - ``a``
     - string
     -
     - required
     - Net of the end where the chain of segments starts.
   * - ``b``
     - string
     -
     - required
     - Net of the other end, where a trimmed segment sits.
   * - ``tap``
     - string
     -
     - none
     - Net of a tap between two segments.
   * - ``tap_after``
     - integer
     -
     - required with ``tap`` and without ``design``
     - Full segments from ``a`` to the tap. The design file gives it as
       ``tap_segments``.
   * - ``mode``
     - string
     -
     - ``"series"``
     - ``"series"`` or ``"parallel"``.
   * - ``segments``
     - integer
     -
     - required without ``design``
     - Segments of the full unit length, at least 1.
   * - ``trim_l_um``
     - number
     - µm
     - 0
     - Length of one more, shorter segment at ``b``, or 0 for none. It is
       given without ``design`` only.

The builder and the schematic generator refuse a key that is in neither
table, and a size, count, trim or tap position in the cell file when it names
a design file. The schematic
generator lists the dummies that the cell file fixes, those at the row ends
and the ``D`` cells of a given pattern, as ``XD1``, ``XD2`` and so on with
both ends and the body on ``dummy_net``. The sign-off's lvs drops these
shorted dummies on both sides, so they serve the guard-ring check of ``make
checks`` (see the layout checks guide), which counts them in the layout. An
interleaved pattern can leave more dummies inside its rows, which only the
template's dealing knows and the schematic does not list: rppd_narrow
draws 16 dummies and its schematic lists 12.

This cell file draws three resistors at a ratio of 1:2:5 from rppd segments
2 µm wide and 10 µm long. In the default two rows no interleaved pattern keeps
every centroid within half a pitch, and the builder refuses the strip with a
message that says so, so the file asks for three rows.

.. code-block:: toml
   :caption: cells/rppd_125.toml
   :name: resistor-strip-cell-file

   # rppd_125 parameters
   name = "rppd_125"
   material = "rppd"
   w_um = 2.0
   l_um = 10.0
   rows = 3
   pattern = "interleaved"
   dummies = 1            # dummy segments at each end of every row
   dummy_net = "sub"

   # three resistors at 1:2:5, with the nets of their ends a and b
   [[resistor]]
   name = "ra"
   segments = 1
   a = "ra_a"
   b = "ra_b"

   [[resistor]]
   name = "rb"
   segments = 2
   a = "rb_a"
   b = "rb_b"

   [[resistor]]
   name = "rc"
   segments = 5
   a = "rc_a"
   b = "rc_b"

Placed in ``cells/``, it is built by ``make`` with the sample cells. You can
also build it alone:

.. code-block:: sh

   .venv/bin/python -m cistern.build cells/rppd_125.toml build/gds/rppd_125.gds
   .venv/bin/python cells/resistor_strip_schematic.py cells/rppd_125.toml cells/rppd_125.spice
   .venv/bin/python -m cistern.strip_report cells/rppd_125.toml

The strip report at commit 1eaf464 prints the pattern below (A is ``ra``, B ``rb`` and C
``rc``). The centroids of ``ra``, ``rb`` and ``rc`` lie 1200, 0 and 240 nm
from the centre, within the 1200 nm that half of the 2.4 µm pitch allows.
The schematic lists the 6 dummies at the row ends, and the layout draws 4
more inside the top and bottom rows.

.. code-block:: text

   DDCBDD
   DCACCD
   DDBCDD

Template parameters
-------------------

``resistor_strip_template()`` takes these parameters, with lengths in nm.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - ``material``
     - (none)
     - ``rppd`` or ``rhigh``.
   * - ``w``, ``l``
     - (none)
     - Width and length of the unit segment in nm, on the 5 nm grid and at
       least the kit's 500 nm (rhigh needs a length of 960 nm, from the kit's
       PCell parameters).
   * - ``resistors``
     - (none)
     - One entry per resistor: ``name``, ``segments``, ``trim`` (length of
       one more, shorter segment in nm, 0 for none), ``mode`` (``series`` or
       ``parallel``), the nets ``a`` and ``b``, and ``tap`` as (net, full
       segments from ``a``). The resistors get the pattern letters A, B, C,
       E, F and so on, in order, since D marks a dummy.
   * - ``rows``
     - 2
     - Rows of segments.
   * - ``pattern``
     - ``"interleaved"``
     - The automatic pattern, or a list of rows (top row first) of the
       resistors' letters and ``D``, with each trimmed segment in lower case.
   * - ``dummies``
     - 1
     - Dummy segments at each end of every row, at least 1.
   * - ``dummy_net``
     - ``sub``
     - Net of the dummies and of the substrate ring.
   * - ``ring_width``, ``ring_contact_pitch``
     - 780 nm, 360 nm
     - Width of the substrate ring (a multiple of 10 nm, at most 4 µm) and
       the pitch of its contacts (at most 6 µm, rule LU.d1).

A parallel resistor bridges the bottoms of its segments to ``a`` and their
tops to ``b``, and can have neither a tap nor a trim. A bad parameter raises
``StripError`` with the reason, and the builder writes no GDS: an unknown
material, a unit under the kit's least size or off the grid, a resistor with
no segments, a pattern that does not hold the counts or the centroid, a tap
outside its resistor, two resistors (or a resistor and the dummies) on one
net name, and a port named like an inner node (``NAME_1``, ``NAME_2`` and so on,
which the schematic uses).

Some strips cannot be drawn and are refused with a StripError that says so.
The router keeps each jump on one Metal2 track, so two jumps whose stubs face
each other from opposite rows in two shared columns cannot both be routed
(two resistors of two segments in two rows is the smallest such strip).
Rarely, no column is free for a Metal3 riser. A resistor too small to centre
with its trim, or a strip of many tiny resistors, is refused on its centroid.

Sample cells
============

The first two sample cells are drawn from ``cells/bandgap_design.toml``,
``rppd_strip`` in three rows with a given pattern and ``rhigh_strip`` in two
rows with the automatic one, and the third shows the general features at the
kit's least width.
``python -m cistern.strip_report cells/rppd_strip.toml cells/rhigh_strip.toml``
prints each pattern, the centroid of every resistor and its strap and via
resistance. The areas are those of the lvs check of ``signoff run
signoff/primitives.toml`` at commit bf5d785, whose design file is the variant i1_9u_i2_2u.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 34

   * - Cell
     - Resistors
     - Area
     - Size inside the ring
   * - ``rppd_strip``
     - R1 (8 + trim), R2 (36, tap after 21), R3 (4), R4 (44 + trim),
       R3r (3), rppd 1 × 45.875 µm, trims 2.475 µm
     - 8862.1 µm²
     - 3 rows of 37, 51.8 × 155.7 µm
   * - ``rhigh_strip``
     - upper (82) and lower (118), rhigh 1 × 10 µm
     - 5207.3 µm²
     - 2 rows of 102, 142.8 × 31.8 µm
   * - ``rppd_narrow``
     - ra (9 + 2 µm trim, tap after 4), rb (4 in parallel), rc (6), rppd
       0.5 × 5 µm, two dummies at each row end
     - 551.24 µm²
     - 3 rows of 12, 10.8 × 34.1 µm

``rppd_strip`` is drawn from the pattern given in ``cells/rppd_strip.toml``,
because no automatic pattern of one to five rows holds the strap resistance
of every core resistor under 0.01 % of its value. With ``pattern =
"interleaved"`` in a copy of the cell file, the strip report gives these
misses: two and four rows miss the centroid, one row puts 0.0103 % on R1,
and three and five rows put 0.024 % and 0.063 % on R3. Only one of
R3r (three segments) and R3 (four) can join on Metal1 alone with its centroid
within half a pitch, since both need the centre of the middle row, and the
given pattern keeps that for R3r, the smallest. In the middle row R3r takes
the three centre cells, R3 two cells on either side with one jump, and R1
four cells further out on either side with one jump and its trim at the left
end. R2 takes the bottom and top rows over the middle, 18 segments in each,
one column apart so that the two rows are point-symmetric, and joins them
with one Metal3 riser. R4 takes the outer columns, with its trim near the
right end. The length-weighted centroids of R1, R2, R3, R4 and R3r lie 164,
0, 0, 199 and 0 nm from the centre, within the 700 nm limit.

In ``rhigh_strip`` the upper part takes the centre and the lower part the two
ends, and both centroids lie at the centre.
The rhigh segments give the divider 2.99 MΩ and 2000 µm² of resistor body,
which is what finding R3 of the design review asks for.

Strap resistance
================

The strap and via resistance in series with each resistor is estimated from
the kit's typical sheet and via resistances (Metal1 0.110 Ω/□, Metal2 and
Metal3 0.088 Ω/□, 9 Ω per Via1 or Via2 cut) and the drawn lengths. The
template adds up its bridges, stacks, stubs, via arrays, straps, risers and
trim risers, and the same strip report prints the result.

.. list-table::
   :header-rows: 1
   :widths: 15 40 15 15 15

   * - Resistor
     - Links
     - Straps and vias
     - Value at tt, 27 °C
     - Share
   * - R1
     - 7 bridges, 1 jump, trim riser
     - 9.37 Ω
     - 95.55 kΩ
     - 0.0098 %
   * - R2
     - 34 bridges, 1 jump with a riser
     - 21.48 Ω
     - 426.82 kΩ
     - 0.0050 %
   * - R3
     - 2 bridges, 1 jump
     - 3.22 Ω
     - 47.42 kΩ
     - 0.0068 %
   * - R4
     - 36 bridges, 6 stacks, 2 jumps, trim riser
     - 20.88 Ω
     - 522.37 kΩ
     - 0.0040 %
   * - R3r
     - 2 bridges
     - 0.28 Ω
     - 35.57 kΩ
     - 0.0008 %
   * - upper
     - 80 bridges, 1 jump
     - 14.50 Ω
     - 1225.29 kΩ
     - 0.0012 %
   * - lower
     - 113 bridges, 2 stacks, 2 jumps
     - 28.02 Ω
     - 1763.23 kΩ
     - 0.0016 %

Here is the sum for R3r, the smallest resistor, term by term. A bridge is
1.4 µm long between pad centres and 1.1 µm tall (the 0.3 µm pad and 0.8 µm
more), so it is 0.110 × 1.4 / 1.1 = 0.14 Ω. Two bridges make 0.28 Ω, which
is 0.0008 % of R3r's 35.57 kΩ and equals the template's sum. R3r has no via,
because one jump, with its two 3 × 3 via arrays (2 Ω), its stubs and its
strap over R3, would take 3.4 Ω or more of the 3.56 Ω that 0.01 % allows.
R3's jump over R3r costs 3.22 Ω of its 4.74 Ω, and R1's jump over R3r and
R3 with the 5.0 Ω of its trim riser costs 9.37 Ω of its 9.56 Ω.

Every resistor's own strap resistance is thus below 0.01 % of its value. Note
that the largest strap resistance of the strip, R2's 21.48 Ω, is not below
0.01 % of the smallest resistor (3.56 Ω of R3r). A strip whose interleaved
segments each need a via cannot reach that, since a via array costs 1 Ω and R4
alone has 44 links. The sign-off extracts the strips with capacitance only
(``parasitics = "c"``), so the strip bench does not see these resistances.

Strip bench
===========

``benches/strip_core.sp`` and ``benches/strip_divider.sp`` drive every
resistor of a strip with 0.1 V from ``a`` to ``b``, leave R2's tap open, and
print each value in kΩ and each ratio that the band-gap relies on. The sizing
gives each ratio its nominal value at tt and 27 °C, a tolerance and a sigma
limit (``.venv/bin/python -m cistern.bandgap.sizing --ratios``). The
tolerance is 0.5 % for the core ratios, which a missing segment in any core
resistor exceeds, 1 % for the tap, which only biases MN1's gate, and 0.1 % for
the divider, which a missing segment moves by 0.35 % or more. The sizing's
sigma limit is the ratio's sigma from the kit's mismatch terms times 2.929,
the factor by which the largest resistor part of the design's worst VREF
sigma (the upper divider part's 0.910 mV of 6.536 mV at 125 °C) could grow
before VREF reaches the 7 mV budget. The rows of ``signoff/primitives.toml``
hold the nominal values and tolerances on the extracted netlists. Every
sigma row keeps the lower limit that it has already met, because a limit is
never eased, and the sizing's limit of the committed design is higher for
each of them.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 14 14 15 15

   * - Ratio
     - Nominal
     - Tolerance
     - Sigma, kit terms
     - Sigma, 40 samples
     - Sizing's limit
     - Row's limit
   * - R2/R1
     - 4.466758
     - 0.5 %
     - 0.1037 %
     - 0.1006 %
     - 0.3038 %
     - 0.1149 %
   * - R2/R3
     - 9.000000
     - 0.5 %
     - 0.1402 %
     - 0.1221 %
     - 0.4107 %
     - 0.3200 %
   * - R4/(R1 + R2)
     - 1.000000
     - 0.5 %
     - 0.0567 %
     - 0.0663 %
     - 0.1660 %
     - 0.08123 %
   * - R3r/R3
     - 0.750000
     - 0.5 %
     - 0.2032 %
     - 0.1696 %
     - 0.5951 %
     - 0.3379 %
   * - tap of R2
     - 0.583333
     - 1 %
     - 0.0375 %
     - 0.0427 %
     - 0.1098 %
     - 0.06445 %
   * - lower/(upper + lower)
     - 0.590000
     - 0.1 %
     - 0.0973 %
     - 0.1015 %
     - 0.2849 %
     - 0.1394 %

The 40-sample sigmas are those of ``signoff run signoff/primitives.toml`` at
tt at commit bf5d785, whose design file is the variant i1_9u_i2_2u. The
same run gave every ratio at tt, ss_cold and ff_hot within 17 ppm of its
nominal value (R2/R1 4.4668309 at ss_cold is the farthest), and the resistor
values at tt, ss_cold and ff_hot below, in kΩ, on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Resistor
     - tt, 27 °C
     - ss_cold, −40 °C
     - ff_hot, 125 °C
   * - R1
     - 95.554
     - 104.09
     - 87.755
   * - R2
     - 426.82
     - 464.93
     - 391.98
   * - R3
     - 47.424
     - 51.659
     - 43.554
   * - R4
     - 522.37
     - 569.02
     - 479.74
   * - R3r
     - 35.568
     - 38.744
     - 32.665
   * - upper
     - 1225.3
     - 1778.3
     - 732.98
   * - lower
     - 1763.2
     - 2559.0
     - 1054.8

``tests/test_strip_bench.py`` runs ``signoff sim signoff/primitives.toml
strip_divider --samples 300`` and compares the divider's sigma with the value
worked from the kit's rhigh mismatch terms, the sheet term of 5 %·µm over the
square root of each segment's area with its width and length terms, which is
0.0964 %. The extracted netlist gave 0.0929 % (0.964 of it) in that test's
run at commit bf5d785. One draw per divider part would give about nine
times as much, and one draw shared by all the segments nothing, so the test
shows that every segment draws its own mismatch. ``signoff sim
signoff/primitives.toml strip_core strip_divider --corner tt --samples 300``
at the same commit gave 0.90 to 1.04 times the kit-term sigma of each
core ratio (R2/R1 0.1082 %, R2/R3 0.1268 %, R4/(R1 + R2) 0.0562 %, R3r/R3
0.1856 %, the tap 0.0390 %).

Note that the kit's mismatch sections draw each instance's number of
standard deviations as ``gauss(1, 1, ...)``, whose mean is 1, so every sample
moves every resistor by about one sigma of its own terms (the upper part
averaged 1242.22 kΩ over the 300 divider samples of that run against
1225.29 kΩ). Ratios of equal segments do not move, but the mean of a Monte
Carlo run of the band-gap carries the offset.
