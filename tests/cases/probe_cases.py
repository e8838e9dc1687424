# Probe case layouts for the layout checks

import sys
from pathlib import Path

import klayout.db as db

from cistern.checks.layout import LAYERS
from cistern.kit import sg13_dev_library
from cistern.tech.devices import kit_cell

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES))
from guard_ring_cases import outer_ring, read, region  # noqa: E402

# Contact size and pitch, ring width and outline of the synthetic rings, in nm
CONTACT = 160
CONTACT_PITCH = 360
RING_WIDTH = 780
RING = (0, 0, 10000, 8000)

# Synthetic MOS finger: lower left corner, Activ width, gate length and source and drain length
FINGER = (3000, 2500)
FINGER_WIDTH = 2000
GATE_LENGTH = 500
DIFFUSION = 600

# Four npn13G2 PCells as (Nx, le, orientation, x, y), each turned or mirrored another way
NPN_PLACES = [
    (2, "0.9u", db.Trans.R90, 8000, 8000),
    (1, "0.9u", db.Trans.M0, 20000, 8000),
    (1, "1.5u", db.Trans.R180, 8000, 20000),
    (1, "0.9u", db.Trans.M45, 20000, 20000),
]


def schematic(name):
    return CASES / f"{name}.spice"


# Drawing helpers

def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def add(layout, top, name, shape, datatype=None):
    """Insert a box (x0, y0, x1, y1 in nm), a Box, a Polygon or a Region on a layer."""
    if isinstance(shape, tuple):
        shape = db.Box(*shape)
    number, drawing = LAYERS[name]
    top.shapes(layout.layer(number, drawing if datatype is None else datatype)).insert(shape)


def label(layout, top, metal, text, x, y):
    add(layout, top, metal, db.Text(text, db.Trans(x, y)), datatype=25)


def ring_region(outer, width):
    box = db.Box(*outer)
    return db.Region(box) - db.Region(box.enlarged(-width, -width))


def contact_row(x0, y0, x1, y1):
    """Return contacts centred along a band at the kit pitch."""
    horizontal = x1 - x0 >= y1 - y0
    length = x1 - x0 if horizontal else y1 - y0
    count = max(1, (length - CONTACT) // CONTACT_PITCH)
    start = (length - (count - 1) * CONTACT_PITCH) // 2
    cuts = db.Region()
    for number in range(count):
        along = start + number * CONTACT_PITCH
        x, y = (x0 + along, (y0 + y1) // 2) if horizontal else ((x0 + x1) // 2, y0 + along)
        cuts.insert(db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    return cuts


def draw_ring(layout, top, outer, width, kind, net, text_at=None):
    """Draw a contacted ring with Metal1 over it: p+ (Activ and pSD) or n+ (Activ alone), labelled net."""
    x0, y0, x1, y1 = outer
    activ = ring_region(outer, width)
    add(layout, top, "Activ", activ)
    if kind == "p":
        add(layout, top, "pSD", ring_region((x0 - 100, y0 - 100, x1 + 100, y1 + 100), width + 200))

    # contact all four sides
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        add(layout, top, "Cont", contact_row(*side))
    add(layout, top, "Metal1", activ)
    if net:
        x, y = text_at or (x0 + width // 2, y0 + width // 2)
        label(layout, top, "Metal1", net, x, y)


def finger(layout, top, x, y, kind, strap=True):
    """Draw one MOS finger with its lower left corner at (x, y): source left, drain right, gate head above.

    Return the Activ box.
    """
    activ = (x, y, x + 2 * DIFFUSION + GATE_LENGTH, y + FINGER_WIDTH)
    add(layout, top, "Activ", activ)
    add(layout, top, "GatPoly", (x + DIFFUSION, y - 300, x + DIFFUSION + GATE_LENGTH, y + FINGER_WIDTH + 600))
    if kind == "p":
        add(layout, top, "pSD", (activ[0] - 200, activ[1] - 200, activ[2] + 200, activ[3] + 200))

    # contact the source, the drain and the gate head
    for left in (x, x + DIFFUSION + GATE_LENGTH):
        add(layout, top, "Cont", contact_row(left + 100, y + 100, left + DIFFUSION - 100, y + FINGER_WIDTH - 100))
        if strap:
            add(layout, top, "Metal1", (left + 40, y + 40, left + DIFFUSION - 40, y + FINGER_WIDTH - 40))
    head = (x + DIFFUSION, y + FINGER_WIDTH + 300, x + DIFFUSION + GATE_LENGTH, y + FINGER_WIDTH + 600)
    add(layout, top, "Cont", contact_row(head[0] + 70, head[1] + 70, head[2] - 70, head[3] - 70))
    if strap:
        add(layout, top, "Metal1", (head[0], head[1] + 30, head[2], head[3] - 30))
    return activ


def label_finger(layout, top, activ, number=""):
    x, y = activ[0], activ[1] + FINGER_WIDTH // 2
    label(layout, top, "Metal1", f"d{number}", activ[2] - 300, y)
    label(layout, top, "Metal1", f"g{number}", x + DIFFUSION + GATE_LENGTH // 2, activ[3] + 450)


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# Synthetic cells

def cmim_tile(folder):
    """Draw a 2 x 2 tile of the kit's cmim PCell at a 14 um pitch, with its bottom plate labelled bot."""
    layout, unit = kit_cell("cmim", {"w": "10u", "l": "10u"})
    top = layout.create_cell("probe_cmim")
    for x in (0, 14000):
        for y in (0, 14000):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
    box = top.bbox()
    label(layout, top, "Metal5", "bot", box.left + 1000, box.bottom + 1000)
    return write(layout, folder, "probe_cmim")


def mos_in_ring(folder, kind, butted):
    """Draw one finger in its ring, PMOS in an n+ ring on vdd in an NWell or NMOS in a p+ ring on sub.

    Butted, the source Activ runs on to the ring's inner edge, as a butted tie does. The source is
    strapped to the ring on Metal1 in either case.
    """
    name = "probe_pmos" if kind == "p" else "probe_nmos"
    layout, top = new_cell(name)
    if kind == "p":
        add(layout, top, "NWell", (RING[0] - 600, RING[1] - 600, RING[2] + 600, RING[3] + 600))
    draw_ring(layout, top, RING, RING_WIDTH, "n" if kind == "p" else "p", "vdd" if kind == "p" else "sub")
    x, y = FINGER
    activ = finger(layout, top, x, y, kind)
    label_finger(layout, top, activ)

    # run the source on to the ring
    if butted:
        add(layout, top, "Activ", (RING_WIDTH, y, x, y + FINGER_WIDTH))
        if kind == "p":
            add(layout, top, "pSD", (RING_WIDTH, y - 200, x, y + FINGER_WIDTH + 200))
    add(layout, top, "Metal1", (RING_WIDTH - 100, y + 800, x + 300, y + 1200))
    return write(layout, folder, name)


def nested_rings(folder, inner_net):
    """Draw an NMOS and a dummy inside an inner p+ ring labelled inner_net, inside an outer p+ ring on sub.

    The dummy's gate, source and drain are strapped to the inner ring alone, and the working finger's
    source is labelled sub.
    """
    layout, top = new_cell("probe_nest")
    draw_ring(layout, top, (0, 0, 16000, 12000), RING_WIDTH, "p", "sub")
    draw_ring(layout, top, (2000, 2000, 14000, 10000), 500, "p", inner_net, text_at=(2250, 2250))

    # working finger
    activ = finger(layout, top, 4000, 4000, "n")
    label_finger(layout, top, activ)
    label(layout, top, "Metal1", "sub", activ[0] + 300, activ[1] + FINGER_WIDTH // 2)

    # dummy finger strapped to the inner ring
    finger(layout, top, 11000, 4000, "n")
    for strap in ((12600, 4800, 13600, 5200), (11400, 4400, 12300, 4600), (11700, 6400, 11900, 9700)):
        add(layout, top, "Metal1", strap)
    return write(layout, folder, "probe_nest")


def two_wells(folder, swapped):
    """Draw two PMOS, each in an NWell and n+ ring of its own, the first on vdd and the second on vdda.

    Swapped, each ring carries the other finger's body label, while the sources keep their own.
    """
    layout, top = new_cell("probe_wells")
    for number, (offset, body) in enumerate(((0, "vdd"), (14000, "vdda")), start=1):
        ring_net = {"vdd": "vdda", "vdda": "vdd"}[body] if swapped else body
        add(layout, top, "NWell", (offset - 600, -600, offset + 10600, 8600))
        draw_ring(layout, top, (offset, 0, offset + 10000, 8000), RING_WIDTH, "n", ring_net)
        activ = finger(layout, top, offset + FINGER[0], FINGER[1], "p")
        label_finger(layout, top, activ, number)
        label(layout, top, "Metal1", body, activ[0] + 300, activ[1] + FINGER_WIDTH // 2)
    return write(layout, folder, "probe_wells")


def npn_quad(folder):
    """Draw four npn13G2 PCells, turned and mirrored, in one p+ ring on sub, emitters labelled e1 to e4."""
    library = sg13_dev_library()
    pcell = library.layout().pcell_id("npn13G2")
    layout, top = new_cell("probe_npn")
    layout.technology_name = "sg13g2"
    emitter_layer = layout.layer(*LAYERS["EmWind"])
    for number, (emitters, length, orientation, x, y) in enumerate(NPN_PLACES, start=1):
        unit = layout.cell(layout.add_pcell_variant(library, pcell, {"Nx": emitters, "le": length, "we": "0.07u"}))
        trans = db.Trans(orientation, x, y)
        top.insert(db.CellInstArray(unit.cell_index(), trans))

        # label each emitter's Metal1 with the unit's emitter net
        for shape in unit.shapes(emitter_layer).each():
            centre = trans * shape.bbox().center()
            label(layout, top, "Metal1", f"e{number}", centre.x, centre.y)
    draw_ring(layout, top, (0, 0, 28000, 28000), RING_WIDTH, "p", "sub")
    return write(layout, folder, "probe_npn")


def via_pad(folder, metal, space):
    """Draw a 3 um by 0.5 um line with a 0.2 um neighbour at space over 1.98 um, and a 0.26 um pad 0.18 um away.

    The pad sits on the neighbour in the middle of its run. With no space given, the pad is drawn alone.
    """
    name = f"probe_pad_{metal.lower()}_{space or 'alone'}"
    layout, top = new_cell(name)
    add(layout, top, metal, (0, 0, 3000, 500))
    middle = 1490
    add(layout, top, metal, (middle - 130, 680, middle + 130, 940))
    if space:
        add(layout, top, metal, (500, 500 + space, 2480, 700 + space))
    return write(layout, folder, name)


# Edits of a built sample cell

def cut_corner(source, target, corner, neck=0):
    """Remove one corner square of the outermost ring's Activ, all but a strip neck nm high beside the hole.

    With no neck, the two sides of the ring touch at one point only. Return the hole's corner there.
    """
    layout, top = read(source)
    outer, hole = outer_ring(layout, top)
    x0, x1 = (outer.left - 10, hole.left) if "left" in corner else (hole.right, outer.right + 10)
    if "lower" in corner:
        box, meet = db.Box(x0, outer.bottom - 10, x1, hole.bottom - neck), hole.bottom
    else:
        box, meet = db.Box(x0, hole.top + neck, x1, outer.top + 10), hole.top
    shapes = top.shapes(layout.layer(*LAYERS["Activ"]))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(target))
    return (x1 if "left" in corner else x0, meet)


def fill_ring_gap(source, target):
    """Fill the gap between the outermost ring and the p+ Activ inside it with p+ Activ.

    Return the number of p+ Activ polygons with holes before and after, which must fall to one.
    """
    layout, top = read(source)
    outer, hole = outer_ring(layout, top)
    p_plus = region(layout, top, "Activ") & region(layout, top, "pSD")
    inside = p_plus & db.Region(hole)
    if inside.is_empty():
        raise RuntimeError(f"{source}: no p+ Activ inside the ring")
    band = db.Region(hole) - db.Region(inside.bbox())
    add(layout, top, "Activ", band)
    add(layout, top, "pSD", band)
    layout.write(str(target))

    # count the closed p+ pieces before and after
    after = region(layout, top, "Activ") & region(layout, top, "pSD")
    return (sum(1 for polygon in p_plus.each() if polygon.holes()),
            sum(1 for polygon in after.each() if polygon.holes()))


def label_ring(source, target, text):
    """Put a second label on the Metal1 over the middle of the outermost ring's left side."""
    layout, top = read(source)
    outer, hole = outer_ring(layout, top)
    point = db.Point((outer.left + hole.left) // 2, (hole.bottom + hole.top) // 2)
    if region(layout, top, "Metal1").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
        raise RuntimeError(f"{source}: no Metal1 over the ring at {point}")
    label(layout, top, "Metal1", text, point.x, point.y)
    layout.write(str(target))
    return point


def add_bent_metal2(source, target):
    """Add a 0.3 um Metal2 wire with two 45-degree bends 20 um right of everything in the cell."""
    layout, top = read(source)
    x, y = top.bbox().right + 20000, top.bbox().bottom
    points = [db.Point(x, y), db.Point(x + 5000, y), db.Point(x + 8000, y + 3000), db.Point(x + 13000, y + 3000)]
    add(layout, top, "Metal2", db.Path(points, 300).polygon())
    layout.write(str(target))
