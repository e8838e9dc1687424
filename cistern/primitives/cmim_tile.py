# cap_cmim decoupling tile template

import math
import re
from functools import lru_cache

import numpy as np

from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from ..tech.devices import KIT_LIBRARY, kit_cell, pcell_length
from ..tech.grids import FINE_PITCH, placement_grid
from ..tech.layers import gds_layer
from ..tech.rules import rule
from .drawn import drawn_template, rect

NM_PER_UM = 1000
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# The TopMetal1 sheet reaches this far past the outer MIM edges, so a tile of one least unit is still wider than
# TM1.a asks, and it stays inside the Metal5 sheet
TOP_PLATE_MARGIN = 300

TILE_PARAMETERS = ("w", "l", "rows", "columns", "plus_net", "minus_net")
CELL_KEYS = ("name", "unit_w_um", "unit_l_um", "rows", "columns", "plus_net", "minus_net")


class CmimTileError(ValueError):
    """A cmim tile that cannot be drawn as asked."""


# Kit footprint


def pcell_params(w, l):
    return {"w": pcell_length(w), "l": pcell_length(l)}


@lru_cache(maxsize=None)
def unit_footprint(w, l):
    """Return the MIM, Metal5 and TopMetal1 boxes of one cmim PCell, in nm about its origin.

    The kit's PCell is evaluated once for each size, so the tile follows the kit's own drawing.
    """
    import klayout.db as db

    layout, cell = kit_cell("cmim", pcell_params(w, l))
    boxes = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        index = layout.find_layer(*gds_layer(name))
        shapes = [] if index is None else list(db.Region(cell.begin_shapes_rec(index)).merged().each())
        if len(shapes) != 1:
            raise CmimTileError(f"the kit's cmim PCell drew {len(shapes)} {name} shapes, not 1")
        box = shapes[0].bbox()
        boxes[name] = ((box.left, box.bottom), (box.right, box.top))
    return boxes


def unit_template():
    def bbox(params):
        return np.array(unit_footprint(*params["size"])["Metal5"])

    def pins(params):
        return {}

    return ParameterizedInstanceTemplate(libname=KIT_LIBRARY, cellname="cmim", bbox_func=bbox, pins_func=pins)


# Input checks


def check_unit(w, l):
    for what, value in (("unit width", w), ("unit length", l)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise CmimTileError(f"{what} must be a whole number of nm, not {value!r}")
        if value < rule("MIM.a"):
            raise CmimTileError(f"{what} of {value} nm is under the kit's least {rule('MIM.a')} nm (MIM.a)")
        if value % FINE_PITCH:
            raise CmimTileError(f"{what} of {value} nm is off the {FINE_PITCH} nm grid")
    area = w * l
    if area < rule("MIM.f"):
        raise CmimTileError(f"a unit of {w} x {l} nm has {area / 1e6:g} um2, under the kit's least "
                            f"{rule('MIM.f') / 1e6:g} um2 (MIM.f)")
    if area > rule("MIM.g"):
        raise CmimTileError(f"a unit of {w} x {l} nm has {area / 1e6:g} um2, over the kit's largest "
                            f"{rule('MIM.g') / 1e6:g} um2 (MIM.g)")


def check_count(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CmimTileError(f"{what} must be a whole number of units, not {value!r}")
    if value < 1:
        raise CmimTileError(f"{what} must be at least 1, not {value}")


def check_nets(plus_net, minus_net):
    for what, net in (("plus_net", plus_net), ("minus_net", minus_net)):
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise CmimTileError(f"{what} {net!r} is not a plain name of letters, digits and underscores")
    if plus_net.casefold() == minus_net.casefold():
        raise CmimTileError(f"the plates need two nets, not {plus_net!r} and {minus_net!r}")


# Drawing


def draw_cmim_tile(w, l, rows, columns, plus_net="plus", minus_net="minus"):
    """Draw the tile and return a dict of elements, pins, bbox, unit origins and MIM box."""
    check_unit(w, l)
    check_count(rows, "rows")
    check_count(columns, "columns")
    check_nets(plus_net, minus_net)

    footprint = unit_footprint(w, l)
    (mim_x0, mim_y0), (mim_x1, mim_y1) = footprint["MIM"]
    (m5_x0, m5_y0), (m5_x1, m5_y1) = footprint["Metal5"]
    if (mim_x0, mim_y0, mim_x1, mim_y1) != (0, 0, w, l):
        raise CmimTileError(f"the kit's cmim PCell drew its MIM at {footprint['MIM']}, not from 0, 0 to {w}, {l}")
    enclosure = min(mim_x0 - m5_x0, mim_y0 - m5_y0, m5_x1 - mim_x1, m5_y1 - mim_y1)
    if enclosure < rule("MIM.c"):
        raise CmimTileError(f"the kit's cmim PCell encloses its MIM by {enclosure} nm of Metal5, under MIM.c")

    # Place the units at the least MIM space; their Metal5 plates overlap and join
    grid = placement_grid("cmim_units", (w + rule("MIM.b"), l + rule("MIM.b")))
    template = unit_template()
    elements, origins = {}, []
    for row in range(rows):
        for column in range(columns):
            origin = np.asarray(grid[column, row], dtype=int)
            unit = template.generate(name=f"C{len(origins) + 1}", params={"pcell": pcell_params(w, l), "size": (w, l)})
            unit.xy = origin
            elements[f"unit_{row}_{column}"] = unit
            origins.append(tuple(int(value) for value in origin))

    # Join the bottom plates with one Metal5 sheet and the top plates with one TopMetal1 sheet.
    # A TopMetal1 strap across the gap between two units fails MIM.e where its edge crosses a MIM edge, and TM1.b
    # beside the PCell's own plates, so the top sheet covers the gaps whole.
    span_x = columns * w + (columns - 1) * rule("MIM.b")
    span_y = rows * l + (rows - 1) * rule("MIM.b")
    bottom = np.array([[m5_x0, m5_y0], [span_x + m5_x1 - w, span_y + m5_y1 - l]])
    top = np.array([[-TOP_PLATE_MARGIN, -TOP_PLATE_MARGIN], [span_x + TOP_PLATE_MARGIN, span_y + TOP_PLATE_MARGIN]])
    elements["bottom_plate"] = rect("Metal5", *bottom[0], *bottom[1])
    elements["top_plate"] = rect("TopMetal1", *top[0], *top[1])

    # Pin the top plate at its lower left corner and the bottom plate on the rim below it
    side = rule("TM1.a")
    pins = {
        plus_net: Pin(xy=np.array([top[0], top[0] + side]), layer=["TopMetal1", "pin"], netname=plus_net),
        minus_net: Pin(xy=np.array([bottom[0], [bottom[0][0] + side, top[0][1]]]), layer=["Metal5", "pin"],
                       netname=minus_net),
    }
    return {
        "elements": elements,
        "pins": pins,
        "bbox": bottom,
        "origins": origins,
        "mim_box": ((0, 0), (span_x, span_y)),
    }


def cmim_tile_template():
    """Return the laygo2 template of a tile of cmim units joined plate to plate.

    Parameters: unit w and l (nm), rows, columns, and the nets of the top plate (plus_net) and the bottom plate
    (minus_net).
    """
    return drawn_template("cmim_tile", draw_cmim_tile, TILE_PARAMETERS, ("w", "l", "rows", "columns"), CmimTileError,
                          "a cmim tile", {"origins": "origins"})


# Cell files


def _nm(value, key):
    """Return a length in um as whole nm, or fail on a length that rounding to 1 nm would change."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CmimTileError(f"{key} must be a finite length in um, not {value!r}")
    nm = int(round(value * NM_PER_UM))
    if abs(value * NM_PER_UM - nm) > 1e-6:
        raise CmimTileError(f"{key} = {value} um is not a whole number of nm")
    return nm


def tile_params(config):
    """Return the cmim tile template parameters of a cell's TOML parameters."""
    if not isinstance(config, dict):
        raise CmimTileError(f"the cell parameters must be a table of keys, not {type(config).__name__}")
    unknown = sorted(set(config) - set(CELL_KEYS))
    if unknown:
        raise CmimTileError(f"the cell parameters have unknown keys {', '.join(unknown)}; "
                            f"a cmim tile knows {', '.join(CELL_KEYS)}")
    for key in ("name", "unit_w_um", "unit_l_um", "rows", "columns"):
        if key not in config:
            raise CmimTileError(f"the cell parameters have no '{key}'")
    if not isinstance(config["name"], str) or not NET_NAME.fullmatch(config["name"]):
        raise CmimTileError(f"the cell name {config['name']!r} is not a plain name of letters, digits and underscores")
    params = {
        "w": _nm(config["unit_w_um"], "unit_w_um"),
        "l": _nm(config["unit_l_um"], "unit_l_um"),
        "rows": config["rows"],
        "columns": config["columns"],
    }
    for key in ("plus_net", "minus_net"):
        if key in config:
            params[key] = config[key]
    return params
