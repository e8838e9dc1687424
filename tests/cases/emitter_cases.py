# Small npn13G2 layouts for the emitter tests

from pathlib import Path

import klayout.db as db

from cistern.checks.layout import LAYERS
from cistern.kit import sg13_dev_library

PITCH = 10000


def write_npn_cell(folder, sizes, name="pair", stray=False):
    """Write a GDS of npn13G2 PCells side by side, one per parameter set in sizes, and return its path.

    With stray, an EmWind rectangle is also drawn outside every TRANS.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    library = sg13_dev_library()
    pcell = library.layout().pcell_id("npn13G2")
    for index, params in enumerate(sizes):
        variant = layout.add_pcell_variant(library, pcell, params)
        top.insert(db.CellInstArray(variant, db.Trans(index * PITCH, 0)))
    if stray:
        top.shapes(layout.layer(*LAYERS["EmWind"])).insert(db.Box(-PITCH, 0, -PITCH + 70, 900))

    # Keep a cell with no npn13G2 from being empty
    if not sizes:
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
