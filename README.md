# cistern-ref

cistern is a Python library of laygo2 templates and grids for IHP SG13G2. It draws the analog primitives that a precision block is built from, with matching, dummies and guard rings placed by the template rather than polygon by polygon. The library is proved on a beta-stabilized band-gap reference that is built from these primitives.

| Primitive | Device | State |
|---|---|---|
| Emitter array at 1:N in common centroid with dummies | npn13G2 | Built, drawn in the sample cells npn_1to8 and npn_16to128 |
| Substrate guard ring | p-substrate tap | Built, drawn around every npn array, resistor strip and NMOS row |
| Ratio strip with interleaved segments | rppd | Built, drawn in the sample cells rppd_strip and rppd_narrow |
| Ratio strip with interleaved segments | rhigh | Built, drawn in the sample cell rhigh_strip |
| Row of fingers shared among devices, for mirrors and cascode pairs | sg13_hv_pmos, sg13_hv_nmos | Built, drawn in the sample cells hvp_mirror (the feed mirror) and hvn_group (the cascodes MN1 and MN2) |
| Start-up devices of the NMOS group | sg13_hv_nmos | Planned |
| Decoupling tile | cap_cmim | Built, drawn in the sample cell cmim_tile (2 pF) |
| Band-gap reference `bandgap` | all of the above | Schematic built and signed off on the schematic (`cells/bandgap.spice`); layout planned |
| N-well guard ring | n-well tap | Built, drawn around the PMOS rows of hvp_mirror |

## Building

Two commands are used:

```sh
make          # builds every view, runs the layout checks and signs it off
make test     # runs the tests
make checks   # runs the project's own layout checks on every sample cell
```

The first run of either command creates the virtual environment `.venv` in the checkout and installs the package with its test extra. The build writes the schematic netlist `cells/CELL.spice` and the layout `build/gds/CELL.gds` of every cell file `cells/CELL.toml` (every `cells/*.toml` but the sizing's design file). One key of the cell file tells its kind: `units` an npn array, `material` a resistor strip, `device` a MOS row and `unit_w_um` a cmim tile. A file with none or several of them is refused with their names. Each schematic comes from its own short generator, `cells/npn_array_schematic.py`, `cells/resistor_strip_schematic.py`, `cells/mos_row_schematic.py` and `cells/cmim_tile_schematic.py`, chosen by `cells/schematic.py`, and none shares code with the layout, so that lvs and the layout checks can catch a layout fault. Each schematic lists the dummies that its cell file fixes. The strips take their resistor values, and the MOS rows their finger sizes and unit counts, from the sizing's design file `cells/bandgap_design.toml`, and `.venv/bin/python -m cistern.strip_report cells/rppd_strip.toml` prints a strip's pattern, centroids and strap resistance. `make png` draws every cell with the kit's layer colours into `build/png/`, cropped to the cell's aspect and without the PCells' own description texts, and `make clean` removes `build/`.

`make` ends with one line for each sign-off configuration that repeats its verdict and counts its rows in `signoff/pending`. `primitives: SIGNOFF PASS` means the library is signed off. `bandgap: SIGNOFF OPEN` means that every item that failed is one of the block's pending rows (today, the layout that is not built yet) and that nothing else failed. It is not a failure of the library, but the block is not signed off until the line reads PASS.

`make checks` measures rule LU.b with contacted ties only, the wide-line spacing of Metal1 to Metal5 and TopMetal2, the guard rings and dummies of every cell against its schematic, and the emitter size of every npn13G2, and prints one table for all cells. It exits non-zero when a rule fails or a cell cannot be read. `doc/checks.rst` describes the four checks.

The Makefile sets `PDK=ihp-sg13g2` for its recipes and stops at once when `PDK_ROOT` is not set or `$PDK_ROOT/ihp-sg13g2` is missing.

## Adding a cell of your own

You can draw a cell of your own from the npn array, resistor strip, MOS row or cmim tile template and sign it off with a configuration of your own, apart from the sample cells. Each template's guide gives the keys of its cell file in a table and one complete cell file to start from (npn_1to4, rppd_125 and hvp_1to4, and for the cmim tile its sample cell `cells/cmim_tile.toml`). The builder and the schematic generators refuse a key that its table does not list, and lengths are in µm.

1. Write the cell file as `cells/CELL.toml`. The key `units`, `material`, `device` or `unit_w_um` tells which template draws it.
2. Run `make build`. It builds every `cells/*.toml` but the sizing's design file, so it writes `build/gds/CELL.gds` and the generated schematic `cells/CELL.spice`. `make checks` then runs the project's layout checks on your cell with the others, and `make` does both and signs off the sample cells. Commit the cell file and its schematic, never the GDS.
3. Write a sign-off configuration of your own, such as `signoff/my_cells.toml`. It lists your cells and includes no locked limits file, because the specification covers only the sample cells and the band-gap block. For the MOS guide's mirror it reads:

```toml
# Sign-off of my own cells
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["hvp_1to4"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
```

4. Run the layout groups of the sign-off from the project's root:

```sh
signoff run signoff/my_cells.toml --only drc,lvs,pex
```

When drc, lvs and pex pass, the run ends in `SIGNOFF PARTIAL`, which is not signed off. A whole run needs at least one `[[spec]]` row with its `[[bench]]` and `[[corner]]` tables (`signoff help spec`), because `signoff` fails a configuration without a `[[spec]]` row. `make` runs only `signoff/primitives.toml` and `signoff/bandgap.toml`, so run your configuration yourself. `tests/test_guides.py` runs `make checks` and the command above on the MOS guide's mirror in a scratch copy of the project.

## Band-gap study and sizing

These commands make the band-gap core's data and design file and study the block. None of them is part of `make`. `doc/derivation.rst` gives the figures of the core's runs and `doc/bandgap.rst` those of the block's.

| Command | Writes | Time |
|---|---|---|
| `.venv/bin/python -m cistern.bandgap.study` | Gummel-Poon study table, to the terminal | about 10 s |
| `.venv/bin/python -m cistern.bandgap.characterise` | `cistern/bandgap/npn13g2.csv`, `resistors.csv` and `hvnmos.csv` (generated, committed) | about 10 s |
| `.venv/bin/python -m cistern.bandgap.sizing --jobs 8` | `cells/bandgap_design.toml` (generated, committed), with the compared variants, the choice and its runners-up | about 4 minutes on 8 cores |
| `.venv/bin/python -m cistern.bandgap.core_bench` | the sized core on the kit's models at three corners and the crossing of hbt_bcs with res_wcs, to the terminal | about 17 minutes |
| `.venv/bin/python -m cistern.bandgap.core_bench --monte-carlo 300 --temp 125 --seed S --jobs 8` | a Monte Carlo of the sized core on the kit's mismatch sections at tt, compared with the sizing's estimate | about 20 minutes at 27 °C on 3 cores, and over 2 hours at 125 °C, where some samples converge slowly |
| `.venv/bin/python -m cistern.bandgap.schematic_study STUDY --jobs 3` | studies of the block's schematic outside CI (trap, startup_off, q2_collector, mismatch, feed, psrr) into `build/schematic_study/`, with a table on the terminal | from under a minute (psrr) to about 30 minutes (mismatch) |
| `signoff sim signoff/bandgap.toml BENCH --corner C --schematic --samples 0` | one bench of the block at one corner, without the Monte Carlo samples | about 1 to 5 minutes |

After a new design file, run `.venv/bin/python tests/cases/make_sizing_cases.py` to write the design file cases of the sizing tests again. The tests check that the three tables, the design file and those cases equal what their generators write.

## Tools you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It must be on PATH and is not part of this repository. |
| Python 3.11 | Runs the library, the build and the tests |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | Models, PCells and rule decks |
| ngspice | Simulation of the benches |
| KLayout's Python module (`klayout` from PyPI) | Layout database and the kit's PCells, installed into `.venv` |
| Magic and Netgen | Used by `signoff` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `signoff` exits with 0 for PASS and for OPEN, so `make` can pass while items are still open, but such a run is not signed off.

The templates are written for laygo2 0.6.9. If laygo2 ever stops installing, the same templates are built in klayout.db instead.

## Open items

Every figure, cell and fault of the specification that is not yet met is listed in `signoff/pending`, and CI prints that file at the end of every run. A release is cut only when the list is empty.

## Documents

| Document | Contents |
|---|---|
| `doc/npn_array.rst` | The npn13G2 array template, its cell file's keys with an example cell file, its parameters and its sample cells |
| `doc/resistor_strip.rst` | The rppd and rhigh ratio strip template, its cell file's keys with an example cell file, its sample cells, their strap resistance and their bench |
| `doc/mos_row.rst` | The MOS row and n-well ring templates, their cell file's keys with an example cell file, the feed mirror and the cascode pair, and the mirror bench |
| `doc/cmim_tile.rst` | The cap_cmim decoupling tile template, its cell file, its sample cell and its capacitance bench |
| `doc/checks.rst` | The project's own layout checks (LU.b, wide-line spacing, guard rings and dummies, emitter size) and their figures on the sample cells |
| `doc/bandgap.rst` | The band-gap block as designed: its schematic, start-up, benches and every figure against its row |
| `doc/derivation.rst` | The notes' derivation in code, the Gummel-Poon study, the npn13G2 and resistor model data, and the sizing of the band-gap core |
| `doc/design_review.rst` | The findings of the reviews of the plan, each with the test or run that covers it |
| `DEVELOPERS.md` | How the project is worked on |
