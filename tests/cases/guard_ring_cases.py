# Layout faults for the guard-ring and emitter tests

import math
from pathlib import Path

import klayout.db as db

from cistern import build
from cistern.checks.guard_ring import NPN_TIE_MARGIN
from cistern.checks.layout import LAYERS
from cistern.kit import sg13_dev_library

ROOT = Path(__file__).resolve().parents[2]
RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")

# Synthetic ring cell: ring width, contact size and the inset of the two corner contacts
SYNTHETIC_WIDTH = 1000
CONTACT = 160
CONTACT_INSET = 100


def build_sample(name, folder):
    """Draw a sample cell from its parameter file into folder and return the GDS path."""
    path = Path(folder) / f"{name}.gds"
    if build.main([str(ROOT / "cells" / f"{name}.toml"), str(path)]) != 0:
        raise RuntimeError(f"cannot build {name}")
    return path


def schematic(name):
    return ROOT / "cells" / f"{name}.spice"


def read(path, flat=True):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if flat:
        top.flatten(-1, True)
    return layout, top


def layer_index(layout, name):
    return layout.layer(*LAYERS[name])


def region(layout, top, name):
    return db.Region(top.shapes(layer_index(layout, name))).merged()


def cut(layout, top, area, layers=RING_LAYERS):
    """Remove every shape of the layers inside area."""
    for name in layers:
        shapes = top.shapes(layer_index(layout, name))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def outer_ring(layout, top):
    """Return the outer box and the hole box of the outermost Activ polygon that has a hole."""
    rings = [polygon for polygon in region(layout, top, "Activ").each() if polygon.holes()]
    if not rings:
        raise RuntimeError("the layout has no Activ ring")
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    holes = [db.Polygon(list(ring.each_point_hole(index))).bbox() for index in range(ring.holes())]
    return ring.bbox(), max(holes, key=lambda box: box.area())


def side_band(outer, hole, side):
    """Return the ring's band on one side, corners included for top and bottom."""
    bands = {
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    return bands[side]


# Ring faults

def delete_ring(source, target):
    layout, top = read(source)
    outer, hole = outer_ring(layout, top)
    cut(layout, top, db.Region(outer) - db.Region(hole))
    layout.write(str(target))
    return target


def delete_ring_side(source, target, side, layers=RING_LAYERS):
    layout, top = read(source)
    outer, hole = outer_ring(layout, top)
    cut(layout, top, db.Region(side_band(outer, hole, side)), layers)
    layout.write(str(target))
    return side_band(outer, hole, side)


def delete_contact_row(source, target, side):
    """Remove the contacts of one side of the outer ring, and return that side's band."""
    return delete_ring_side(source, target, side, layers=("Cont",))


# npn unit faults

def npn_instances(layout, top):
    return [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]


def corner_instance(layout, top):
    """Return the unit nearest the lower left corner, a dummy in every array with a dummy ring."""
    return min(npn_instances(layout, top), key=lambda instance: instance.trans.disp.x + instance.trans.disp.y)


def central_instances(layout, top):
    """Return the units by their distance from the middle of the array, nearest first."""
    instances = npn_instances(layout, top)
    xs = [instance.trans.disp.x for instance in instances]
    ys = [instance.trans.disp.y for instance in instances]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    def distance(instance):
        return math.hypot(instance.trans.disp.x - middle[0], instance.trans.disp.y - middle[1])

    return sorted(instances, key=lambda instance: (distance(instance), instance.trans.disp.y, instance.trans.disp.x))


def delete_corner_npn(source, target):
    layout, top = read(source, flat=False)
    instance = corner_instance(layout, top)
    where = instance.trans.disp
    instance.delete()
    layout.write(str(target))
    return where


def float_corner_npn(source, target):
    """Cut the Metal1 over the corner dummy's own tie, so that its straps no longer reach the ring."""
    layout, top = read(source, flat=False)
    instance = corner_instance(layout, top)
    where = instance.trans.disp
    top.flatten(-1, True)
    trans = [polygon.bbox() for polygon in region(layout, top, "TRANS").each() if polygon.bbox().contains(where)]
    if len(trans) != 1:
        raise RuntimeError("cannot find the corner unit's TRANS")
    band = db.Region(trans[0].enlarged(NPN_TIE_MARGIN, NPN_TIE_MARGIN)) - db.Region(trans[0])
    cut(layout, top, band, ("Metal1",))
    layout.write(str(target))
    return where


def replace_npn(source, target, sizes):
    """Place an npn13G2 PCell with other sizes in place of the units nearest the middle, one size each.

    Return the origins of the replaced units, in the order of sizes.
    """
    layout, top = read(source, flat=False)
    layout.technology_name = "sg13g2"
    library = sg13_dev_library()
    pcell = library.layout().pcell_id("npn13G2")
    places = []
    for instance, params in zip(central_instances(layout, top), sizes):
        instance.cell_index = layout.add_pcell_variant(library, pcell, params)
        places.append(instance.trans.disp)
    layout.write(str(target))
    return places


# Resistor faults

def delete_footprint(source, target, footprint, layers=("PolyRes", "GatPoly", "SalBlock")):
    """Remove one device's shapes on the given layers inside its footprint."""
    layout, top = read(source)
    cut(layout, top, db.Region(footprint), layers)
    layout.write(str(target))


# Synthetic cell of small resistors, each in a ring contacted at two opposite corners

def write_ring_cell(folder, sizes, name="rings", open_sides=(), labels=None):
    """Write a GDS and a SPICE file of one rppd per ring, rings of the given outer sizes (nm) side by side.

    Each ring has one contact in its lower left and one in its upper right corner, so its farthest
    Activ lies at its other two outer corners, hypot(CONTACT_INSET, size - CONTACT_INSET - CONTACT)
    from a contact. A ring whose index (from 0) is in open_sides has no top side. labels maps a ring
    index to the two net names of its resistor's heads, r<N>_a and r<N>_b (N from 1) when not given.
    """
    labels = labels or {}
    folder = Path(folder)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def shapes(layer_name, datatype=None):
        number, drawing = LAYERS[layer_name]
        return top.shapes(layout.layer(number, drawing if datatype is None else datatype))

    lines = ["* Generated by tests/cases/guard_ring_cases.py for the guard-ring tests"]
    ports = []
    x = 0
    for index, size in enumerate(sizes, start=1):
        nets = labels.get(index - 1, (f"r{index}_a", f"r{index}_b"))
        width = SYNTHETIC_WIDTH
        ring = db.Region(db.Box(x, 0, x + size, size)) - db.Region(db.Box(x + width, width, x + size - width, size - width))
        if index - 1 in open_sides:
            ring -= db.Region(db.Box(x, size - width, x + size, size))
        for layer_name in ("Activ", "Metal1"):
            shapes(layer_name).insert(ring)
        shapes("pSD").insert(ring.sized(100))
        for corner in (db.Point(x + CONTACT_INSET, CONTACT_INSET),
                       db.Point(x + size - CONTACT_INSET - CONTACT, size - CONTACT_INSET - CONTACT)):
            shapes("Cont").insert(db.Box(corner.x, corner.y, corner.x + CONTACT, corner.y + CONTACT))
        shapes("Metal1", 25).insert(db.Text("sub", db.Trans(x + width // 2, width // 2)))

        # Resistor body with a contacted head at each end
        middle = x + size // 2
        body = db.Box(middle - 500, 2000, middle + 500, size - 2000)
        shapes("PolyRes").insert(body)
        for net, low in zip(nets, (body.bottom - 400, body.top)):
            head = db.Box(body.left, low, body.right, low + 400)
            shapes("GatPoly").insert(head)
            shapes("Metal1").insert(head)
            centre = head.center()
            shapes("Cont").insert(db.Box(centre.x - CONTACT // 2, centre.y - CONTACT // 2,
                                         centre.x + CONTACT // 2, centre.y + CONTACT // 2))
            shapes("Metal1", 25).insert(db.Text(net, db.Trans(centre.x, centre.y)))
            if net not in ports and net != "sub":
                ports.append(net)
        lines.append(f"XR{index} {nets[0]} {nets[1]} sub rppd w=1u l={body.height() / 1000:g}u")
        x += size + 3000
    lines.insert(1, f".subckt {name} {' '.join(ports)} sub")
    lines.append(f".ends {name}")
    gds = folder / f"{name}.gds"
    spice = folder / f"{name}.spice"
    layout.write(str(gds))
    spice.write_text("\n".join(lines) + "\n")
    return gds, spice


def far_corner_reach(size):
    """Return the exact farthest distance of a synthetic ring's Activ from its two contacts, in nm."""
    return ((size - CONTACT_INSET - CONTACT) ** 2 + CONTACT_INSET ** 2) ** 0.5
