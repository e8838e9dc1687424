# SG13_dev device footprints

import numpy as np

from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

KIT_LIBRARY = "SG13_dev"


def pcell_length(nm):
    """Write a length of whole nm in um with no rounding, as the PCell parameters want it."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def kit_cell(pcell, params):
    """Evaluate one of the kit's PCells in a layout of its own and return the layout and the cell."""
    import klayout.db as db

    from ..kit import sg13_dev_library

    library = sg13_dev_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id(pcell), params))

# npn13G2 with Nx = 1, le = 0.9 um, we = 0.07 um, in nm about the PCell origin.
# These boxes were read off the kit's PCell; tests/test_klayout_writer.py
# evaluates the PCell again and fails when the kit draws something else.
NPN13G2_PARAMS = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
NPN13G2 = {
    "bbox": ((-3350, -3330), (3350, 3780)),
    # Activ and pSD substrate tie that the PCell draws around TRANS
    "tie_outer": ((-3150, -3130), (3150, 3580)),
    "tie_width": 500,
    "pins": {
        "C": ("Metal1", ((-925, 1010), (925, 1250))),
        "B": ("Metal1", ((-975, -1260), (975, -1020))),
        "E": ("Metal2", ((-925, -785), (925, 770))),
    },
    # Metal1 over the emitter, under the Metal2 plate
    "emitter_metal1": ((-350, -785), (350, 770)),
}


def npn13g2_pitch():
    """Return the unit pitch at which neighbouring substrate ties overlap exactly.

    The SG13G2 Layout Rules allow npn substrate ties to overlap (rule npnG2.f),
    so the units share one tie ring between them.
    """
    (x0, y0), (x1, y1) = NPN13G2["tie_outer"]
    width = NPN13G2["tie_width"]
    return np.array([x1 - x0 - width, y1 - y0 - width])


def npn13g2_origin_in_cell():
    """Return where the PCell origin sits inside one pitch cell (lower left at 0, 0)."""
    (x0, y0), _ = NPN13G2["tie_outer"]
    half = NPN13G2["tie_width"] // 2
    return np.array([-x0 - half, -y0 - half])


def _npn13g2_bbox(params):
    return np.array(NPN13G2["bbox"])


def _npn13g2_pins(params):
    pins = {}
    for terminal, (layer, box) in NPN13G2["pins"].items():
        pins[terminal] = Pin(xy=np.array(box), layer=[layer, "pin"], netname=terminal)
    return pins


def npn13g2_template():
    """Return the laygo2 template of one npn13G2 unit (Nx = 1)."""
    return ParameterizedInstanceTemplate(
        libname=KIT_LIBRARY,
        cellname="npn13G2",
        bbox_func=_npn13g2_bbox,
        pins_func=_npn13g2_pins,
    )
