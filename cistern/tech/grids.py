# laygo2 grids for SG13G2

import numpy as np

from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from .devices import NPN13G2, npn13g2_origin_in_cell, npn13g2_pitch
from .layers import METALS
from .rules import rule
from .vias import via_template

# Database unit of every coordinate in the library
RESOLUTION_NM = 1

# Fine placement grid for rings, straps and free shapes (5 nm manufacturing grid)
FINE_PITCH = 5


def placement_grid(name, pitch):
    """Return a placement grid whose points repeat at pitch = (x, y) in nm."""
    pitch = np.asarray(pitch, dtype=int)
    if pitch.shape != (2,) or np.any(pitch <= 0):
        raise ValueError(f"placement grid '{name}' needs two positive pitches, not {pitch.tolist()}")
    vgrid = OneDimGrid(name=f"{name}_x", scope=[0, int(pitch[0])], elements=[0])
    hgrid = OneDimGrid(name=f"{name}_y", scope=[0, int(pitch[1])], elements=[0])
    return PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid)


def routing_grid(name, vertical, horizontal, cut):
    """Return a laygo2 routing grid.

    vertical and horizontal are dicts with the keys layer, scope, tracks and
    width (nm); cut is the via layer between them.
    """
    for side in (vertical, horizontal):
        tracks = list(side["tracks"])
        if tracks != sorted(tracks) or tracks[0] < 0 or tracks[-1] >= side["scope"]:
            raise ValueError(f"grid '{name}': tracks {tracks} must be sorted inside [0, {side['scope']})")
    vcount, hcount = len(vertical["tracks"]), len(horizontal["tracks"])

    def widths(side, count):
        return CircularMapping(np.array([side["width"]] * count))

    def layers(side, count, purpose):
        return CircularMapping(np.array([[side["layer"], purpose]] * count, dtype=object), dtype=object)

    # Put the via's endcaps along each wire so that no pad crosses a narrow line.
    bottom_is_horizontal = METALS.index(horizontal["layer"]) < METALS.index(vertical["layer"])
    template = via_template(cut, "h" if bottom_is_horizontal else "v", "v" if bottom_is_horizontal else "h")
    viamap = CircularMappingArray(elements=np.array([[template] * hcount] * vcount, dtype=object), dtype=object)
    half_v = vertical["width"] // 2
    half_h = horizontal["width"] // 2
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, vertical["scope"]], elements=list(vertical["tracks"])),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, horizontal["scope"]], elements=list(horizontal["tracks"])),
        vwidth=widths(vertical, vcount),
        hwidth=widths(horizontal, hcount),
        vextension=CircularMapping(np.array([half_h + rule("Mn.c1")] * vcount)),
        hextension=CircularMapping(np.array([half_v + rule("Mn.c1")] * hcount)),
        vlayer=layers(vertical, vcount, "drawing"),
        hlayer=layers(horizontal, hcount, "drawing"),
        pin_vlayer=layers(vertical, vcount, "pin"),
        pin_hlayer=layers(horizontal, hcount, "pin"),
        viamap=viamap,
        primary_grid="vertical",
        vextension0=CircularMapping(np.array([half_h + rule("Mn.c1")] * vcount)),
        hextension0=CircularMapping(np.array([half_v + rule("Mn.c1")] * hcount)),
    )


# Uniform grids for general routing; 480 nm clears width, space and via pads
UNIFORM_PITCH = 480


def _uniform(layer, width):
    return {"layer": layer, "scope": UNIFORM_PITCH, "tracks": [0], "width": width}


def routing_12():
    """Metal1 horizontal, Metal2 vertical."""
    return routing_grid("routing_12", _uniform("Metal2", rule("Mn.a")), _uniform("Metal1", rule("M1.a")), "Via1")


def routing_23():
    """Metal2 horizontal, Metal3 vertical."""
    return routing_grid("routing_23", _uniform("Metal3", rule("Mn.a")), _uniform("Metal2", rule("Mn.a")), "Via2")


def routing_34():
    """Metal4 horizontal, Metal3 vertical."""
    return routing_grid("routing_34", _uniform("Metal3", rule("Mn.a")), _uniform("Metal4", rule("Mn.a")), "Via3")


# npn array grid: six Metal3 tracks per unit column (collector, base and emitter
# of each device) over Metal2 stubs at the rows of the unit's three terminals.
NPN_TRACK_OFFSETS = {
    ("A", "B"): -2100, ("A", "C"): -1260, ("A", "E"): -420,
    ("B", "E"): 420, ("B", "C"): 1260, ("B", "B"): 2100,
}
NPN_TRACK_WIDTH = 300
NPN_STUB_WIDTH = 240


def npn_unit_placement_grid():
    """Placement grid of npn13G2 units that share their substrate ties."""
    return placement_grid("npn13g2_units", npn13g2_pitch())


def npn_stub_rows():
    """Return the y of each terminal's Metal2 stub inside one pitch cell."""
    origin = npn13g2_origin_in_cell()
    rows = {}
    for terminal, (_, ((_, y0), (_, y1))) in NPN13G2["pins"].items():
        middle = (y0 + y1) / 2
        rows[terminal] = int(origin[1] + round(middle / FINE_PITCH) * FINE_PITCH)
    return rows


def npn_track_columns():
    """Return the x of each (device, terminal) Metal3 track inside one pitch cell."""
    origin = npn13g2_origin_in_cell()
    return {key: int(origin[0] + offset) for key, offset in NPN_TRACK_OFFSETS.items()}


def npn_routing_grid():
    """Metal2 stubs (horizontal) and Metal3 tracks (vertical) over an npn unit array."""
    pitch = npn13g2_pitch()
    columns = sorted(npn_track_columns().values())
    rows = sorted(set(npn_stub_rows().values()))
    vertical = {"layer": "Metal3", "scope": int(pitch[0]), "tracks": columns, "width": NPN_TRACK_WIDTH}
    horizontal = {"layer": "Metal2", "scope": int(pitch[1]), "tracks": rows, "width": NPN_STUB_WIDTH}
    return routing_grid("npn_routing", vertical, horizontal, "Via2")
