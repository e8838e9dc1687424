==========================
cap_cmim decoupling tile
==========================

The cmim tile template draws an array of the kit's cmim PCells, all of one
unit size, with every bottom plate joined on Metal5 and every top plate on
TopMetal1. The top plate is the model's PLUS terminal and the bottom plate its
MINUS terminal. The tile carries one pin on each plate at its lower left. You
get it from ``cistern.primitives.cmim_tile.cmim_tile_template()``, and
``python -m cistern.build`` draws it from a cell file.

Layout
======

The units sit on a placement grid whose pitch is the unit plus 0.6 µm, the
least MIM space (MIM.b). One TopMetal1 sheet covers the units and the gaps
between them and reaches 0.3 µm past the outer MIM edges, because straps across
the gaps broke MIM.e and TM1.b in drc. One Metal5 sheet joins the bottom plates
under it. The template reads each unit's MIM, Metal5 and TopMetal1 boxes from
the kit's PCell and stops when the PCell draws them other than the rules that
it relies on.

The tile has no substrate tie, because it holds no diffusion. The extracted
netlist therefore puts the plates' capacitance to the substrate on an untied
substrate node, which ``signoff`` ties to ground.

Cell file
=========

A cell file of a tile is told apart by its key ``unit_w_um``. Every key other
than those below is refused.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 12 52

   * - Key
     - Type
     - Unit
     - Default
     - Meaning
   * - ``name``
     - string
     -
     - (required)
     - Cell and subcircuit name, letters, digits and underscores.
   * - ``unit_w_um``, ``unit_l_um``
     - number
     - µm
     - (required)
     - Size of one cmim unit, each side at least 1.14 µm (MIM.a) on the
       5 nm grid, and its area from 1.3 µm² (MIM.f) to 5625 µm² (MIM.g).
   * - ``rows``, ``columns``
     - integer
     -
     - (required)
     - Units down and across, each at least 1.
   * - ``plus_net``, ``minus_net``
     - string
     -
     - ``"plus"``, ``"minus"``
     - Port names of the top plate (TopMetal1) and the bottom plate (Metal5).

A bad value raises ``CmimTileError`` with the reason, and the builder writes
no GDS. The schematic generator ``cells/cmim_tile_schematic.py`` reads the same
file, shares no code with the layout, and writes one ``cap_cmim`` instance per
unit between ``plus_net`` and ``minus_net``.

Sample cell cmim_tile
=====================

The band-gap reference uses no capacitor, because its ac and start-up benches
showed none worth its area. The sample cell ``cells/cmim_tile.toml`` is
therefore sized at the 2 pF that the block's PSRR study tried on each of two
nodes: 2 × 2 units of 18.2 × 18.2 µm, 38.2 × 38.2 µm (1459.2 µm²) in all.
The model card gives 1.9991 pF for it, 1.5 fF/µm² over 4 × 331.24 µm² and
40 aF/µm over 4 × 72.8 µm of edge.

The bench ``benches/cmim.sp`` drives each plate in turn with 1 V ac at 1 MHz,
holds the other at ground, and prints the capacitance between the plates
(``c_pf``), each plate's extra capacitance to ground (``c_plus_ff``,
``c_minus_ff``), and the error against the design value scaled by the corner's
area capacitance (``c_corner_err_pct``). The kit's cap sections move the area
capacitance by 10 % (0.9 and 1.1 times 1.5 fF/µm² at ff_hot and ss_cold), more
than the 5 % that the tile's row holds, so the row on the design value holds at
tt and a second row holds every corner to its scaled value.

``signoff run signoff/primitives.toml``, run on the tree of the commit that
adds this guide, signed the tile off by drc, lvs and pex and gave these
figures on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - ``c_pf``
     - 2.0045 pF
     - 2.2027 pF
     - 1.8064 pF
     - 1.9 to 2.1 pF at tt
   * - ``c_corner_err_pct``
     - +0.223 %
     - +0.123 %
     - +0.355 %
     - −5 to +5 %
   * - ``c_minus_ff`` less ``c_plus_ff``
     - 9.118 fF
     - 9.118 fF
     - 9.118 fF
     - at least 1 fF

The extraction adds 5.37 fF between the plates, 14.62 fF from the bottom plate
to the substrate and 5.50 fF from the top plate. The bottom plate's larger
share is what tells the plates apart: a tile whose plates are swapped gives
−9.118 fF and fails the third row, although lvs and the schematic cannot see
the swap. ``tests/test_cmim_bench.py`` runs the bench on the schematic and
compares ``c_pf`` with the model card's figure, read from the kit's files, to
within 0.01 % at all three corners.

Note that lvs merges the parallel units and compares their total area, so a
tile drawn with w and l swapped, or with one large unit of the same area,
passes it. ``tests/test_cmim_tile.py`` compares every MIM of the drawn tile
with the generator's lines instead.
