# Guard ring and dummy check

import math
import re
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from .layout import CheckError, Result, microns, point_text

# Farthest tie Activ from a Cont, rules LU.d (n-well tie) and LU.d1 (substrate tie)
TIE_REACH = 6000

# The npn13G2 PCell draws its p+ tie with the outer edge this far outside TRANS
NPN_TIE_MARGIN = 700

# Points per quarter circle of a rounded contact. The chords and the 1 nm vertex grid
# keep the measured reach within about 1 nm of the true one at 6 um.
ARC_POINTS = 64

# Side of the square tiles in which the reach of a ring is searched
TILE = 10000

KINDS = ("npn", "resistor", "nmos", "pmos")
PLURALS = {"npn": "npn13G2", "resistor": "resistors", "nmos": "NMOS fingers", "pmos": "PMOS fingers"}
MODEL_KINDS = {
    "npn13g2": "npn",
    "rppd": "resistor",
    "rhigh": "resistor",
    "rsil": "resistor",
    "sg13_hv_nmos": "nmos",
    "sg13_lv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
    "sg13_lv_pmos": "pmos",
}
# Capacitors need no ring and are no dummies
UNRINGED = {"cap_cmim"}
TERMINAL_COUNTS = {"npn": 3, "resistor": 2, "nmos": 3, "pmos": 3}
WHOLE = re.compile(r"[+]?(\d+)(\.0*)?")


@dataclass(frozen=True)
class Terminal:
    """The net under one device terminal: its cluster, or a key of its own when nothing conducts there."""

    key: object
    names: frozenset

    @property
    def text(self):
        return ",".join(sorted(self.names)) or "an unnamed net"

    @property
    def identity(self):
        """Return the labels of a named net, which join its pieces as lvs joins them, else the cluster."""
        return self.names or self.key


@dataclass
class Device:
    kind: str
    footprint: db.Polygon
    centre: tuple
    terminals: list
    well: object = None


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    holes: list
    net: Terminal
    contacts: list
    well: object = None
    reach: object = field(default=None, init=False)
    far: tuple = field(default=None, init=False)
    measured: bool = field(default=False, init=False)

    def measure(self):
        """Return the farthest distance of the ring's Activ from a contact, None when it has none."""
        if not self.measured:
            self.reach, self.far = contact_reach(db.Region(self.polygon), self.contacts)
            self.measured = True
        return self.reach


def inner_point(polygon):
    """Return a point inside a polygon, the mean corner of its largest trapezoid."""
    piece = max(polygon.decompose_trapezoids(), key=lambda simple: simple.area())
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def centre_of(box):
    return (box.center().x, box.center().y)


def where_text(point):
    return point_text(*point) if point is not None else ""


def position_key(point):
    return (point[1], point[0]) if point is not None else (math.inf, math.inf)


def whole_parameter(element, key, default):
    """Return a whole-number parameter of a schematic element, or fail on one that is not."""
    text = element.parameters.get(key)
    if text is None:
        return default
    match = WHOLE.fullmatch(text)
    if match is None or int(match[1]) < 1:
        raise CheckError(f"line {element.line}: {element.name} has {key}={text}, not a positive whole number")
    return int(match[1])


# Terminals

def _probe(nets, layer, point, spare):
    net = nets.l2n.probe_net(nets.layers[layer], point)
    if net is None:
        return Terminal(spare, frozenset())
    names = frozenset(name.lower() for name in (net.name or "").split(",") if name)
    return Terminal(net.cluster_id, names)


def _pieces(region):
    return [polygon for polygon in region.each()]


# Device recognition

def _npn_devices(cell, nets):
    devices = []
    conts = cell.region("Cont")
    emitters = cell.region("EmWind")
    for polygon in _pieces(cell.region("TRANS")):
        inside = db.Region(polygon)
        terminals = []
        for cut in _pieces(conts.inside(inside)):
            terminals.append(_probe(nets, "Cont", inner_point(cut), ("cont", len(devices), len(terminals))))
        for window in _pieces(emitters.inside(inside)):
            terminals.append(_probe(nets, "Metal1", inner_point(window), ("emitter", len(devices), len(terminals))))
        while len(terminals) < TERMINAL_COUNTS["npn"]:
            terminals.append(Terminal(("missing", "npn", len(devices), len(terminals)), frozenset()))
        footprint = db.Region(polygon).sized(NPN_TIE_MARGIN)
        devices.append(Device("npn", _single(footprint), centre_of(polygon.bbox()), terminals))
    return devices


def _single(region):
    """Return the one polygon of a region, merged."""
    region = region.dup()
    region.merge()
    pieces = _pieces(region)
    if len(pieces) == 1:
        return pieces[0]
    return db.Polygon(region.bbox())


def _resistor_devices(cell, nets):
    devices = []
    bodies = cell.region("PolyRes")
    heads_all = cell.region("GatPoly") - bodies
    for body in _pieces(bodies):
        heads = heads_all.interacting(db.Region(body))
        terminals = []
        for head in _pieces(heads):
            terminals.append(_probe(nets, "poly", inner_point(head), ("head", len(devices), len(terminals))))
        while len(terminals) < TERMINAL_COUNTS["resistor"]:
            terminals.append(Terminal(("missing", "resistor", len(devices), len(terminals)), frozenset()))
        devices.append(Device("resistor", _single(heads + db.Region(body)), centre_of(body.bbox()), terminals))
    return devices


def _mos_devices(cell, nets):
    devices = []
    activ = cell.region("Activ")
    wells = _pieces(cell.region("NWell"))
    gates = cell.region("GatPoly") & activ
    for gate in _pieces(gates):
        here = db.Region(gate)
        touching = [index for index, well in enumerate(wells) if not db.Region(well).interacting(here).is_empty()]
        kind = "pmos" if touching else "nmos"
        well = None
        if kind == "pmos":
            holding = [index for index in touching if (here - db.Region(wells[index])).is_empty()]
            well = holding[0] if len(holding) == 1 else ("straddling", len(devices))
        terminals = [_probe(nets, "poly", inner_point(gate), ("gate", len(devices)))]
        for layer in ("ndiff", "pdiff"):
            for side in _pieces(nets.regions[layer].interacting(here)):
                terminals.append(_probe(nets, layer, inner_point(side), (layer, len(devices), len(terminals))))
        while len(terminals) < TERMINAL_COUNTS[kind]:
            terminals.append(Terminal(("missing", kind, len(devices), len(terminals)), frozenset()))
        footprint = _single(activ.interacting(here))
        devices.append(Device(kind, footprint, centre_of(gate.bbox()), terminals, well))
    return devices


def layout_devices(cell, nets):
    """Return the npn13G2, resistors and MOS fingers of a flattened cell, each with the nets of its terminals."""
    return _npn_devices(cell, nets) + _resistor_devices(cell, nets) + _mos_devices(cell, nets)


# Rings

def _ring_contacts(cell, ring_region):
    """Return the contacts of a ring as polygons: Cont on its Activ with Metal1 over it."""
    contacts = (cell.region("Cont") & ring_region) & cell.region("Metal1")
    return _pieces(contacts)


def layout_rings(cell, nets):
    """Return every closed tie: p+ Activ outside the n-wells, and n+ Activ inside one n-well, with a hole."""
    rings = []
    for polygon in _pieces(cell.p_activ()):
        if polygon.holes():
            region = db.Region(polygon)
            net = _probe(nets, "pdiff", inner_point(polygon), ("ring", len(rings)))
            rings.append(Ring("p", polygon, _holes(polygon), net, _ring_contacts(cell, region)))
    wells = _pieces(cell.region("NWell"))
    n_plus = cell.region("Activ") - cell.region("pSD")
    for polygon in _pieces(n_plus):
        if not polygon.holes():
            continue
        region = db.Region(polygon)
        holding = [index for index, well in enumerate(wells) if (region - db.Region(well)).is_empty()]
        if len(holding) != 1:
            continue
        net = _probe(nets, "ndiff", inner_point(polygon), ("ring", len(rings)))
        rings.append(Ring("n", polygon, _holes(polygon), net, _ring_contacts(cell, region), holding[0]))
    return rings


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def _holds(hole, footprint):
    outer, inner = hole.bbox(), footprint.bbox()
    if not (outer.contains(inner.p1) and outer.contains(inner.p2)):
        return False
    return (db.Region(footprint) - db.Region(hole)).is_empty()


def enclosing_rings(device, rings):
    """Return the rings whose hole holds the device's whole footprint, innermost first."""
    wanted = "n" if device.kind == "pmos" else "p"
    found = []
    for ring in rings:
        if ring.kind != wanted or (wanted == "n" and ring.well != device.well):
            continue
        if any(_holds(hole, device.footprint) for hole in ring.holes):
            found.append(ring)
    return sorted(found, key=lambda ring: ring.polygon.area())


# Contact reach

def _rounded(box, radius):
    """Return the points within radius of a box, as a polygon inscribed in the true shape."""
    if radius <= 0:
        return db.Polygon(box)
    angles = np.linspace(0.0, math.pi / 2, ARC_POINTS + 1)
    points = []
    corners = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
    for quarter, (x, y) in enumerate(corners):
        turned = angles + quarter * math.pi / 2
        xs = np.rint(x + radius * np.cos(turned)).astype(int)
        ys = np.rint(y + radius * np.sin(turned)).astype(int)
        points.extend(db.Point(int(px), int(py)) for px, py in zip(xs, ys))
    return db.Polygon(points)


class _Contacts:
    """Contact pieces split into boxes, with their extents kept for a quick window search."""

    def __init__(self, polygons):
        self.boxes = []
        for polygon in polygons:
            for piece in polygon.decompose_trapezoids():
                self.boxes.append(piece.bbox())
        self.extent = np.array([[box.left, box.bottom, box.right, box.top] for box in self.boxes]).reshape(-1, 4)

    def near(self, window, radius):
        if not self.boxes:
            return []
        hit = ((self.extent[:, 2] >= window.left - radius) & (self.extent[:, 0] <= window.right + radius)
               & (self.extent[:, 3] >= window.bottom - radius) & (self.extent[:, 1] <= window.top + radius))
        return [self.boxes[index] for index in np.nonzero(hit)[0]]

    def uncovered(self, tile, radius):
        grown = db.Region([_rounded(box, radius) for box in self.near(tile.bbox(), radius)])
        return tile - grown


def contact_reach(activ, contact_polygons):
    """Return (farthest distance in nm of the Activ from a contact, that point), or (None, None) with no contact.

    Each tile of the Activ is searched in whole nm, so the reach is the least radius at which the
    contacts, grown round, cover the tile.
    """
    contacts = _Contacts(contact_polygons)
    if not contacts.boxes:
        return None, None
    bbox = activ.bbox()
    ceiling = int(math.hypot(bbox.width(), bbox.height())) + 1
    worst, far = 0, None

    # walk the tiles and raise the worst reach where a tile needs more
    for x in range(bbox.left, bbox.right, TILE):
        for y in range(bbox.bottom, bbox.top, TILE):
            tile = activ & db.Region(db.Box(x, y, x + TILE, y + TILE))
            if tile.is_empty() or contacts.uncovered(tile, worst).is_empty():
                continue
            low, high = worst, max(2 * worst, 500)
            while not contacts.uncovered(tile, high).is_empty():
                low, high = high, min(2 * high, ceiling)
                if low >= ceiling:
                    raise CheckError("contact reach search did not converge")
            while high - low > 1:
                middle = (low + high) // 2
                if contacts.uncovered(tile, middle).is_empty():
                    high = middle
                else:
                    low = middle
            worst = high
            left = contacts.uncovered(tile, high - 1)
            far = min((centre_of(piece.bbox()) for piece in left.each()), key=position_key)
    return worst, far


# Schematic counts

def schematic_counts(schematic):
    """Return, kind by kind, the schematic's devices (MOS by fingers) and its dummies tied to their body net."""
    drawn, tied = Counter(), Counter()
    for element in schematic.devices:
        if element.model in UNRINGED:
            continue
        kind = MODEL_KINDS.get(element.model)
        if kind is None:
            raise CheckError(f"line {element.line}: {element.name} is a {element.model}, which this check does not know")
        copies = whole_parameter(element, "m", 1)
        if kind in ("nmos", "pmos"):
            copies *= whole_parameter(element, "ng", 1)
        terminals = element.nodes[:TERMINAL_COUNTS[kind]]
        drawn[kind] += copies
        if len(set(terminals)) == 1 and terminals[0] == element.nodes[-1]:
            tied[kind] += copies
    return drawn, tied


# The check

def _ring_problem(device, rings, body_nets, limit):
    """Return (rank, text, where, reach) of a device's rings, rank 0 when one of them is good."""
    kind = "n+" if device.kind == "pmos" else "p+"
    if not rings:
        return (3, 0), f"in no closed {kind} ring", device.centre, None
    problems = []
    for ring in rings:
        if not ring.net.names & body_nets:
            problems.append(((2, 0), f"ring on {ring.net.text}, not on {', '.join(sorted(body_nets)) or 'a body net'}",
                             centre_of(ring.polygon.bbox()), None))
            continue
        reach = ring.measure()
        if reach is None:
            problems.append(((1, math.inf), "ring with no Cont under Metal1", centre_of(ring.polygon.bbox()), None))
        elif reach > limit:
            problems.append(((1, reach), f"ring Activ {microns(reach)} um from a Cont", ring.far, reach))
        else:
            return (0, 0), "", ring.far, reach
    return min(problems, key=lambda problem: problem[0])


def _ring_result(cell, kind, devices, rings_of, body_nets):
    rule = "LU.d" if kind == "pmos" else "LU.d1"
    tie = "n+ ring in the finger's NWell" if kind == "pmos" else "p+ ring"
    nets_text = ", ".join(sorted(body_nets)) or "no body net in the schematic"
    limit = f"closed {tie} on {nets_text}, Activ within {microns(TIE_REACH)} um of a Cont ({rule})"
    failures, reaches = [], []
    for device in devices:
        rank, text, where, reach = _ring_problem(device, rings_of[id(device)], body_nets, TIE_REACH)
        if rank == (0, 0):
            reaches.append((reach, where))
        else:
            failures.append((rank, text, where, device))
    if not failures:
        reach, where = max(reaches, key=lambda item: (item[0], [-value for value in position_key(item[1])]))
        return Result(cell.name, f"ring {kind}", f"ring Activ {microns(reach)} um from a Cont", limit, True,
                      where_text(where))

    # report the gravest problem, the first device by position among equals
    worst = max(failures, key=lambda item: (item[0], [-value for value in position_key(item[3].centre)]))
    alike = sum(1 for item in failures if item[1] == worst[1])
    text = f"{worst[1]} ({alike} of {len(devices)} {PLURALS[kind]})"
    return Result(cell.name, f"ring {kind}", text, limit, False, where_text(worst[2]))


def _single_net(device):
    return len({terminal.identity for terminal in device.terminals}) == 1


def _suspects(devices, tied_flags, shared):
    """Return (rank, text, device) of every untied device whose terminals look like a dummy's gone astray."""
    found = []
    for device, tied in zip(devices, tied_flags):
        if tied:
            continue
        if _single_net(device):
            net = device.terminals[0]
            text = "floating dummy" if not net.names else f"dummy on {net.text}, not on the ring net"
            found.append((0, text, device))
        elif any(not terminal.names and shared[terminal.key] < 2 for terminal in device.terminals):
            found.append((1, "terminal on an unnamed net of its own", device))
    return sorted(found, key=lambda item: (item[0], position_key(item[2].centre)))


def _dummy_result(cell, devices, rings_of, schematic):
    """Compare the drawn devices with the schematic's, kind by kind.

    The working devices must match in number, and the tied dummies must be at least those that the schematic
    lists, because a strip's schematic does not list the dummies that the template's dealing adds inside its rows.
    """
    want_drawn, want_tied = schematic_counts(schematic)
    shared = Counter(key for device in devices for key in {terminal.key for terminal in device.terminals})
    limit = "the schematic's devices, and at least its dummies drawn and tied"
    mismatches, summary = [], []
    for kind in KINDS:
        mine = [device for device in devices if device.kind == kind]
        if not mine and not want_drawn[kind]:
            continue
        body = set(schematic.well_nets if kind == "pmos" else schematic.substrate_nets)
        flags = []
        for device in mine:
            flags.append(_single_net(device) and bool(device.terminals[0].names & body))
        drawn, tied = len(mine), sum(flags)
        working, want_working = drawn - tied, want_drawn[kind] - want_tied[kind]
        extra = f" ({tied - want_tied[kind]} more than the schematic lists)" if tied > want_tied[kind] else ""
        summary.append(f"{drawn} {PLURALS[kind]} with {tied} tied dummies{extra}")
        if working != want_working or tied < want_tied[kind]:
            suspects = _suspects(mine, flags, shared)
            text = (f"{drawn} {PLURALS[kind]} with {tied} tied dummies drawn, the schematic has "
                    f"{want_drawn[kind]} with {want_tied[kind]}")
            where = ""
            if suspects:
                text += f"; {suspects[0][1]}"
                where = where_text(suspects[0][2].centre)
            mismatches.append((text, where))
    if mismatches:
        text, where = mismatches[0]
        if len(mismatches) > 1:
            text += f" (and {len(mismatches) - 1} more kinds)"
        return Result(cell.name, "dummies", text, limit, False, where)
    return Result(cell.name, "dummies", "; ".join(summary) or "no device", limit, True, "")


def check(cell, nets, schematic):
    """Check the guard rings and dummies of one cell against its schematic."""
    if nets.cell is not cell:
        raise CheckError(f"{cell.path}: the nets were extracted from another layout")
    devices = layout_devices(cell, nets)
    rings = layout_rings(cell, nets)
    rings_of = {id(device): enclosing_rings(device, rings) for device in devices}

    results = []
    for kind in KINDS:
        mine = [device for device in devices if device.kind == kind]
        if not mine:
            continue
        body = set(schematic.well_nets if kind == "pmos" else schematic.substrate_nets)
        results.append(_ring_result(cell, kind, mine, rings_of, body))
    results.append(_dummy_result(cell, devices, rings_of, schematic))
    return results
