# cistern-ref developers' guide

You are on the design team of cistern-ref, analog and layout engineers who write Python. The team builds cistern, a library of laygo2 templates and grids for IHP SG13G2 that draws the analog primitives a precision block needs. These are npn13G2 emitter arrays at 1:N in common centroid with dummies, rppd and rhigh ratio strips with interleaved segments, sg13_hv_pmos mirrors, cap_cmim decoupling tiles, and substrate and n-well guard rings. The library is proved on a beta-stabilized band-gap reference built from those primitives after the reference notes. Cite the notes by title and section ("Band Gap References", by equation number).

The next release adds a PTAT bias generator that feeds a PA driver stage from this reference. Keep the library general enough to serve it.

## Specification

The specification is locked. The project holds an identical copy in `signoff/` (the `*.limits.toml` files), and `signoff run` compares that copy with the locked specification itself. CI never refers to where the locked specification is kept. A limit never changes, and no rule is set aside. A limit that you quote in a document is the specification's, written in the project's own words.

## What the work is judged on

The project designs analog circuits on an open PDK and is judged as a circuit designer would judge it. A block is worth something when it meets its written specification over corners and mismatch, is clean in DRC and LVS, and still works after extraction. The project grows by more blocks, benches, corners, sizes and views, not by more machinery, and no server is built.

Every circuit is drawn by the team. No macro of the kit is copied, only processes under `$PDK_ROOT` are used, and no ideal element stays in a signed-off block. Write in the formats of the field, which are SPICE or xschem, ngspice control scripts, KLayout Python and Makefiles.

Commit sources, small views, datasheets and short reports. GDS, waveforms and extraction output are never committed.

## Sign-off

The machine has a tested sign-off command, `signoff` (see `signoff help`), and it is the project's sign-off. You never write, wrap, copy, audit or test the checks that it makes. Your effort goes into circuits, layouts, benches, characterisation and the study of the reference notes.

The README names `signoff` as a tool the project needs and states that only a last line of `SIGNOFF PASS` is signed off. CI runs `signoff run` whole on what it has just built and fails when that run fails.

When the command itself is wrong or cannot serve the design, the item stays open in a pending row whose reason starts with `tool:` and describes what was seen. The smallest check of your own stands in for it, and the work goes on. The command is never edited, and it is never worked round by weakening the design.

## Open items

Every figure that is not yet met stays in `signoff/pending`, which CI prints at the end of each run. The file also holds every row, cell and fault of the specification that is not built yet, so it is empty only when all of them are. Nothing else is skipped, and no release is cut while the file holds a row.

Rows may only be dropped or narrowed. A row that has been met once fails CI when it is missed later. A row that analysis and three recorded attempts show to be out of reach stays printed as unmet, with its best figure.

## Simulation

Give every parallel job its own run folder. Every ngspice run uses one thread and fixed seeds, and every limit on a run is a count, never a time in seconds.

Never put `m=` on a subcircuit of your own, because ngspice can drop it without a warning. Repeat the instance instead.

Name no process or kit other than ihp-sg13g2, in tests too. A test of a wrong kit name uses the made-up name `nokit`. Rename any other such name that you find.

## Checks and tests

A check or measurement that you write is product code and has short tests. They include a case just past each limit, unequal values in both orders wherever the code picks a worst, least or greatest value, and a missing or garbled input, which must fail. Each kind of figure that `signoff` does not re-simulate is compared once with a hand calculation or a second simulation. The comparison must be tight enough to catch a factor of 2 or a swapped edge or sense.

A check that cannot run fails. A missing tool, file or report section, an unparsed line, a crash or a time-out is never a pass, a zero or a silent skip.

Commit every fixture. Note that `.gitignore` hides `.spef`, `.def` and `.log` files, so such a fixture must be added with `git add -f`. Test inputs that you write go in `tests/cases/`, and files taken from elsewhere go in `tests/fixtures/`.

A test case that fails stays in the suite as a listed miss that does not fail CI. It is never swapped for a case that passes. The same holds for a weakness that you find by a probe or by reasoning. Write the case and list the miss, or name the weakness in the note that closes your work.

## Planted faults

A planted bug is a patch that the test applies to a copy of the design, never a switch in the product. Its first lines state that it is a deliberate test bug, and its comments claim nothing false. A design is never made weaker so that a fault gets caught.

Nothing that gates CI is chosen by the hash or count of a commit, and a random draw is a score, not a gate. A new gate or planted case arrives together with the part that it guards, not before it. No gate is eased.

## Reports and documents

Reports, comments and documents state what was run or read and what was not. Write "reviewed", "verified" or "covered by another test" only where that was done in full. Every figure in a document names the run that produced it. No file says that a person did what was done here.

A check that is skipped, set aside or unmet is written down plainly with its reason.

Generated files are committed together with their generator, and they say that they are generated. A short script may type out a regular netlist. Call a file hand-written only when it is.

Cite a document by title and section, never by file name or document number, and retype none of the reference documents. Everything is written in English.

## Packages and tools

Ask a package registry only for packages that the project imports, never for the source or test data of another project. A request that was refused is not made again under another name, by another route or from another site.

`.ci/run` installs everything that it uses, Debian packages included, calls the test command given in the README, and passes with an empty HOME.

The following facts about the tools hold on the project's machines:

- Code is never compiled for the native CPU target of the compiler (`-march` set to native).
- Yosys has `read_slang` built in.
- The Python in `$PYTHON_EXE` has the klayout module.
- The flow's `make lvs` fails as installed.

Change the CPU affinity, cpuset or OOM score only of processes that you started. Never push.

## Writing style

Code and documents read as if a chip team had written them for its own members. A source file begins with nothing but a title a few words long. Each small step has a short comment above it that begins with a verb, and most other comments are short labels. Explain only what an experienced engineer would not expect, such as a hazard or a workaround. Tests and scripts report their progress as they run. Documents are written as a user guide, begin with the design, put ports, registers and results in tables, and address the reader as "you".
