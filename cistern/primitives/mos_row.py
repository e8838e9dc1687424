# MOS finger row template

import math
import re
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

import numpy as np

from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import ParameterizedInstanceTemplate

from ..tech.devices import KIT_LIBRARY, kit_cell, pcell_length
from ..tech.rules import rule
from ..tech.vias import via_template
from .centroid import DUMMY, PatternError, check_counts, deal_centred
from .drawn import drawn_template, rect, snap
from .nwell_ring import nwell_ring_elements
from .substrate_ring import RingError, ring_elements

# Kit devices: PCell, least channel length, ring kind and the latch-up rule of the fingers
DEVICES = {
    "sg13_hv_pmos": {"pcell": "pmosHV", "least_l": 400, "well": True, "latch_up": "LU.a"},
    "sg13_hv_nmos": {"pcell": "nmosHV", "least_l": 450, "well": False, "latch_up": "LU.b"},
}
LEAST_FINGER_WIDTH = 300
FINGER_GRID = 10
LENGTH_GRID = 5

# Row geometry in nm
FINGER_GAP = 500           # Activ to Activ between neighbouring fingers
GATE_CONTACT_GAP = 250     # Activ top to the gate contacts, more than Cnt.e
GATE_CONTACT_PITCH = 340
MOST_GATE_CONTACTS = 8
TRACK_WIDTH = 300
TRACK_PITCH = 540
BOTTOM_EDGE = 600          # Activ bottom to the nearest source or drain track
TOP_EDGE = 400             # gate pad top to the nearest gate track
ROW_GAP = 300              # between the tracks of neighbouring rows
SPINE_WIDTH = 300
SPINE_PITCH = 600
SPINE_LEAST_LENGTH = 600
RING_GAP = 1000            # drawn row or spine to the ring's inner edge
PSD_HEAD_MARGIN = 100

PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class MosRowError(ValueError):
    """A MOS row that cannot be drawn as asked."""


@dataclass
class Transistor:
    name: str
    letter: str
    d: str
    g: str
    s: str
    fingers: int


# Kit footprint


def pcell_params(w, l):
    return {"w": pcell_length(w), "l": pcell_length(l), "ng": 1}


@lru_cache(maxsize=None)
def finger_footprint(device, w, l):
    """Return the bbox, Activ, gate poly and source and drain strips of one finger, in nm about its origin.

    The kit's PCell is evaluated once for each size, so the row follows the kit's own drawing.
    """
    import klayout.db as db

    pcell = DEVICES[device]["pcell"]
    layout, cell = kit_cell(pcell, pcell_params(w, l))

    def boxes(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    activ, poly, strips, contacts = boxes(1, 0), boxes(5, 0), boxes(8, 2), boxes(6, 0)
    if len(activ) != 1 or len(poly) != 1 or len(strips) != 2 or not contacts:
        raise MosRowError(f"the kit's {pcell} PCell did not draw one Activ, one gate and two contacted strips at w {w} nm")
    box = cell.bbox()
    corners = lambda item: ((item.left, item.bottom), (item.right, item.top))  # noqa: E731
    return {
        "bbox": corners(box),
        "activ": corners(activ[0]),
        "poly": corners(poly[0]),
        "source": corners(strips[0]),
        "drain": corners(strips[1]),
    }


def finger_template(device):
    def bbox(params):
        return np.array(finger_footprint(device, *params["size"])["bbox"])

    def pins(params):
        return {}

    return ParameterizedInstanceTemplate(libname=KIT_LIBRARY, cellname=DEVICES[device]["pcell"], bbox_func=bbox, pins_func=pins)


# Input checks


def check_size(device, w, l):
    """Fail unless the finger width and length are whole nm the kit's PCell draws with contacts."""
    if device not in DEVICES:
        raise MosRowError(f"device must be one of {', '.join(DEVICES)}, not {device!r}")
    for value, what in ((w, "finger width"), (l, "length")):
        if isinstance(value, bool) or not isinstance(value, int):
            raise MosRowError(f"the {what} must be whole nm, not {value!r}")
    if w < LEAST_FINGER_WIDTH or w % FINGER_GRID:
        raise MosRowError(
            f"a finger width of {w} nm is under {LEAST_FINGER_WIDTH} nm or off the {FINGER_GRID} nm grid, and the "
            "kit's PCell would draw it without contacts"
        )
    least = DEVICES[device]["least_l"]
    if l < least or l % LENGTH_GRID:
        raise MosRowError(f"a {device} length of {l} nm is under the kit's {least} nm or off the {LENGTH_GRID} nm grid")


def make_transistors(transistors, ring_net):
    """Check the transistor entries and return them with a pattern letter each, from A and skipping D."""
    if not isinstance(transistors, (list, tuple)) or not transistors:
        raise MosRowError("a MOS row needs a list of transistors")
    if len(transistors) > 25:
        raise MosRowError(f"a MOS row holds at most 25 transistors, not {len(transistors)}")
    if ring_net is None:
        raise MosRowError("a MOS row needs the net of its ring, which is also the body of every finger")
    if not isinstance(ring_net, str) or not PLAIN_NAME.match(ring_net):
        raise MosRowError(f"the ring net must be a plain name, not {ring_net!r}")
    records, names, terminals = [], {}, {}
    spellings = {ring_net.lower(): ring_net}
    letters = [chr(ord("A") + k) for k in range(26) if chr(ord("A") + k) != DUMMY]
    for index, entry in enumerate(transistors):
        if not isinstance(entry, dict):
            raise MosRowError(f"transistor {index + 1} must be a table of name, d, g, s and fingers")
        unknown = sorted(set(entry) - {"name", "d", "g", "s", "fingers"})
        if unknown:
            raise MosRowError(f"transistor {entry.get('name', index + 1)} has unknown keys {', '.join(unknown)}")
        for key in ("name", "d", "g", "s", "fingers"):
            if key not in entry:
                raise MosRowError(f"transistor {entry.get('name', index + 1)} has no '{key}'")
        name = entry["name"]
        for key in ("name", "d", "g", "s"):
            if not isinstance(entry[key], str) or not PLAIN_NAME.match(entry[key]):
                raise MosRowError(f"{key} of transistor {name} must be a plain name, not {entry[key]!r}")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise MosRowError(f"transistor {name} needs a positive whole number of fingers, not {fingers!r}")
        if name.lower() in names:
            raise MosRowError(f"two transistors are named {name!r}")
        for key in ("d", "g", "s"):
            spelled = spellings.setdefault(entry[key].lower(), entry[key])
            if spelled != entry[key]:
                raise MosRowError(f"nets {spelled!r} and {entry[key]!r} differ only in case, and SPICE would join them")
        if entry["d"] == entry["s"]:
            raise MosRowError(f"transistor {name} has its drain and source on one net {entry['d']!r}")
        nets = (entry["d"], entry["g"], entry["s"])

        # Refuse two transistors that LVS would merge; source and drain may swap
        key = (entry["g"], frozenset((entry["d"], entry["s"])))
        if key in terminals:
            raise MosRowError(
                f"transistors {terminals[key]} and {name} are on one set of nets (gate {entry['g']}, source and drain "
                f"{entry['s']} and {entry['d']}), so they are one device; give it the fingers of both"
            )
        names[name.lower()] = name
        terminals[key] = name
        records.append(Transistor(name, letters[index], *nets, fingers))
    return records


# Patterns


def interdigitated_grid(counts, rows):
    """Fill the rows cell by cell, each cell to the device furthest behind its share."""
    total = sum(counts.values())
    columns = -(-total // rows)
    dealt = {letter: 0 for letter in counts}
    cells = []
    for _ in range(total):
        letter = min((x for x in counts if dealt[x] < counts[x]), key=lambda x: (Fraction(dealt[x] + 1, counts[x]), x))
        dealt[letter] += 1
        cells.append(letter)
    cells += [DUMMY] * (rows * columns - total)
    return ["".join(cells[r * columns:(r + 1) * columns]) for r in range(rows)]


def centroid_grid(counts, rows):
    """Return a common-centroid pattern of the given rows, top row first."""
    odd = check_counts(counts)
    if odd and rows % 2 == 0:
        raise MosRowError(
            f"device {odd[0]} has an odd finger count, so a common centroid needs an odd number of rows, not {rows}"
        )
    columns = -(-sum(counts.values()) // rows)
    if odd and columns % 2 == 0:
        columns += 1
    if not odd and rows % 2 and columns % 2 and sum(counts.values()) == rows * columns:
        columns += 1
    return deal_centred(counts, rows, columns)


def given_grid(pattern, counts, rows):
    """Check a given pattern (rows of letters, top first) for its shape and counts."""
    if not isinstance(pattern, (list, tuple)) or not all(isinstance(row, str) for row in pattern):
        raise MosRowError("pattern must be 'centroid', 'interdigitated' or a list of rows of letters")
    if len(pattern) != rows:
        raise MosRowError(f"the pattern has {len(pattern)} rows, not the {rows} asked for")
    if len({len(row) for row in pattern}) != 1 or not pattern[0]:
        raise MosRowError("every row of the pattern must have the same, non-zero length")
    unknown = sorted(set("".join(pattern)) - set(counts) - {DUMMY})
    if unknown:
        raise MosRowError(f"the pattern holds letters {unknown} that name no transistor")
    for letter, count in counts.items():
        found = "".join(pattern).count(letter)
        if found != count:
            raise MosRowError(f"the pattern holds {found} fingers of transistor {letter}, not its {count}")
    return list(pattern)


def centroid_offsets(layout, drawn_grid, counts):
    """Return each device's centroid distance in nm from the centre of all fingers, from the drawn Activ boxes."""
    centres = {}
    for r, row in enumerate(drawn_grid):
        for c, letter in enumerate(row):
            (x0, y0), (x1, y1) = layout.box(r, c, "activ")
            centres.setdefault(letter, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    every = [point for points in centres.values() for point in points]
    middle = ((min(x for x, _ in every) + max(x for x, _ in every)) / 2, (min(y for _, y in every) + max(y for _, y in every)) / 2)
    offsets = {}
    for letter in counts:
        points = centres[letter]
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        offsets[letter] = math.hypot(x - middle[0], y - middle[1])
    return offsets


# Drawing helpers




def _via(cut_layer, bottom, top, x, y, name):
    via = via_template(cut_layer, bottom, top).generate(name=name)
    via.xy = np.array([x, y])
    return via


def gate_contacts(poly, activ_top):
    """Return the gate contacts on a head above the Activ, centred across the gate."""
    (px0, _), (px1, _) = poly
    size = rule("Cnt.a")
    span = px1 - px0 - 2 * rule("Cnt.d")
    count = min(MOST_GATE_CONTACTS, (span - size) // GATE_CONTACT_PITCH + 1)
    first = snap((px0 + px1) / 2 - ((count - 1) * GATE_CONTACT_PITCH + size) / 2)
    y0 = activ_top + GATE_CONTACT_GAP
    return [((first + k * GATE_CONTACT_PITCH, y0), (first + k * GATE_CONTACT_PITCH + size, y0 + size)) for k in range(count)]


class Layout:
    """Coordinates of the fingers, channels, tracks and spines of a row."""

    def __init__(self, footprint, grid, bottom_nets, top_nets):
        (bx0, by0), (bx1, by1) = footprint["bbox"]
        (ax0, ay0), (ax1, ay1) = footprint["activ"]
        self.footprint = footprint
        self.pitch_x = ax1 - ax0 + FINGER_GAP
        self.bottom_nets, self.top_nets = bottom_nets, top_nets
        pad_top = ay1 + GATE_CONTACT_GAP + rule("Cnt.a") + rule("M1.c1")

        # Stack each row over its source and drain channel, with its gate channel above. Every channel of a kind
        # has the height of the fullest one, so all rows share one pitch and the pattern's centroid holds in nm.
        bottom_count = max(len(nets) for nets in bottom_nets)
        top_count = max(len(nets) for nets in top_nets)
        below = max((bottom_count - 1) * TRACK_PITCH + TRACK_WIDTH if bottom_count else 0, 0) + BOTTOM_EDGE - ay0
        above = pad_top + (TOP_EDGE + (top_count - 1) * TRACK_PITCH + TRACK_WIDTH if top_count else 0)
        self.row_pitch = max(below, -by0) + max(above, by1) + ROW_GAP
        self.row_origin_y, self.track_y = [], {}
        for r in range(len(grid)):
            origin_y = r * self.row_pitch + max(below, -by0)
            self.row_origin_y.append(origin_y)
            for k, net in enumerate(bottom_nets[r]):
                self.track_y[(r, "bottom", net)] = origin_y + ay0 - BOTTOM_EDGE - TRACK_WIDTH // 2 - k * TRACK_PITCH
            for k, net in enumerate(top_nets[r]):
                self.track_y[(r, "top", net)] = origin_y + pad_top + TOP_EDGE + TRACK_WIDTH // 2 + k * TRACK_PITCH
        self.height = len(grid) * self.row_pitch - ROW_GAP
        self.columns = len(grid[0])
        self.origin_x = -bx0

        # Place fingers on a laygo2 grid of one finger pitch and one row pitch
        self.placement = PlacementGrid(
            name="mos_row",
            vgrid=OneDimGrid(name="mos_row_x", scope=[0, self.pitch_x], elements=[0]),
            hgrid=OneDimGrid(name="mos_row_y", scope=[0, self.row_pitch], elements=[self.row_origin_y[0]]),
        )

    def origin(self, row, column):
        x, y = np.asarray(self.placement[column, row])
        return np.array([x + self.origin_x, y])

    def box(self, row, column, part):
        (x0, y0), (x1, y1) = self.footprint[part]
        ox, oy = self.origin(row, column)
        return (ox + x0, oy + y0), (ox + x1, oy + y1)


# Drawing


def draw_mos_row(device, w, l, transistors, rows=1, pattern="centroid", dummies=1, ring_net=None,
                 ring_width=None, ring_contact_pitch=360):
    """Draw the row and return a dict of elements, pins, bbox, pattern and centroid offsets."""
    check_size(device, w, l)
    records = make_transistors(transistors, ring_net)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise MosRowError(f"a MOS row needs a whole number of rows, not {rows!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise MosRowError(f"every row end needs at least one dummy finger, not {dummies!r}")
    well = DEVICES[device]["well"]
    if ring_width is None:
        ring_width = rule("NBL.a") if well else 780

    # Deal or check the pattern, then put the dummies at the row ends
    counts = {record.letter: record.fingers for record in records}
    try:
        if pattern == "centroid":
            grid = centroid_grid(counts, rows)
        elif pattern == "interdigitated":
            grid = interdigitated_grid(counts, rows)
        else:
            grid = given_grid(pattern, counts, rows)
    except PatternError as error:
        raise MosRowError(str(error)) from None
    empty = [index + 1 for index, row in enumerate(grid) if not row.strip(DUMMY)]
    if empty:
        raise MosRowError(f"row {empty[0]} of the pattern (from the top) holds no transistor finger; use fewer rows")
    grid = [DUMMY * dummies + row + DUMMY * dummies for row in grid]
    owner = {record.letter: record for record in records}

    # Give each row its source and drain tracks below and its gate tracks above, ring net nearest the row
    bottom_nets, top_nets = [], []
    for row in grid:
        nets, gates = [], []
        for letter in row:
            record = owner.get(letter)
            for net in ([ring_net] if record is None else [record.s, record.d]):
                if net not in nets:
                    nets.append(net)
            if record is not None and record.g not in gates:
                gates.append(record.g)
        bottom_nets.append(sorted(nets, key=lambda net: (net != ring_net, nets.index(net))))
        top_nets.append(gates)
    footprint = finger_footprint(device, w, l)
    layout = Layout(footprint, list(reversed(grid)), list(reversed(bottom_nets)), list(reversed(top_nets)))
    drawn_grid = list(reversed(grid))      # row 0 at the bottom

    elements, pins = {}, {}
    template = finger_template(device)
    stubs = {}      # (row, side, net) -> x of each via on its track
    (ax0, ay0), (ax1, ay1) = footprint["activ"]
    for r, row in enumerate(drawn_grid):
        for c, letter in enumerate(row):
            record = owner.get(letter)
            instance = template.generate(name=f"M{letter}_{r}_{c}", params={"pcell": pcell_params(w, l), "size": (w, l)})
            instance.xy = layout.origin(r, c)
            elements[f"finger_{r}_{c}"] = instance

            # Contact the gate on a poly head above the Activ
            (_, _), (_, activ_top) = layout.box(r, c, "activ")
            poly = layout.box(r, c, "poly")
            contacts = gate_contacts(poly, activ_top)
            (px0, _), (px1, _) = poly
            head_top = contacts[0][1][1] + rule("Cnt.d")
            elements[f"gate_head_{r}_{c}"] = rect("GatPoly", px0, activ_top, px1, head_top)
            for k, ((x0, y0), (x1, y1)) in enumerate(contacts):
                elements[f"gate_cont_{r}_{c}_{k}"] = rect("Cont", x0, y0, x1, y1)
            pad_x0 = contacts[0][0][0] - rule("M1.c1")
            pad_x1 = contacts[-1][1][0] + rule("M1.c1")
            pad_y0 = contacts[0][0][1] - rule("M1.c1")
            pad_y1 = contacts[0][1][1] + rule("M1.c1")
            elements[f"gate_pad_{r}_{c}"] = rect("Metal1", pad_x0, pad_y0, pad_x1, pad_y1)

            # Tie a dummy's gate to its source and drain over its top
            (sx0, _), (sx1, _) = layout.box(r, c, "source")
            (dx0, _), (dx1, _) = layout.box(r, c, "drain")
            if record is None:
                elements[f"dummy_cap_{r}_{c}"] = rect("Metal1", sx0, activ_top - rule("M1.a"), dx1, pad_y1)
                terminals = ((ring_net, "source"), (ring_net, "drain"))
            else:
                terminals = ((record.s, "source"), (record.d, "drain"))
                gate_x = snap((px0 + px1) / 2)
                y = layout.track_y[(r, "top", record.g)]
                half = rule("M1.a") // 2
                elements[f"gate_stub_{r}_{c}"] = rect("Metal1", gate_x - half, pad_y1 - rule("M1.a"), gate_x + half, y)
                elements[f"gate_via_{r}_{c}"] = _via("Via1", "v", "h", gate_x, y, f"gate_via_{r}_{c}")
                stubs.setdefault((r, "top", record.g), []).append(gate_x)

            # Run each source and drain strip down to its net's track
            for net, part in terminals:
                (x0, y0), (x1, _) = layout.box(r, c, part)
                x = snap((x0 + x1) / 2)
                y = layout.track_y[(r, "bottom", net)]
                elements[f"{part}_stub_{r}_{c}"] = rect("Metal1", x0, y, x1, y0 + rule("M1.a"))
                elements[f"{part}_via_{r}_{c}"] = _via("Via1", "v", "h", x, y, f"{part}_via_{r}_{c}")
                stubs.setdefault((r, "bottom", net), []).append(x)

    # Place one Metal3 spine per net, left of the rows; the ring net reaches the ring on its tracks instead
    spine_nets = []
    for r in range(len(drawn_grid)):
        for net in layout.bottom_nets[r] + layout.top_nets[r]:
            if net != ring_net and net not in spine_nets:
                spine_nets.append(net)
    (bx0, by0), (bx1, by1) = footprint["bbox"]
    rows_left = layout.origin(0, 0)[0] + bx0
    rows_right = layout.origin(0, layout.columns - 1)[0] + bx1
    spine_x = {net: rows_left - RING_GAP - SPINE_WIDTH // 2 - (len(spine_nets) - 1 - k) * SPINE_PITCH
               for k, net in enumerate(spine_nets)}
    inner_left = (min(spine_x.values()) - SPINE_WIDTH // 2 if spine_nets else rows_left) - RING_GAP
    inner_bottom = min([0, layout.origin(0, 0)[1] + by0]) - RING_GAP
    inner_top = max(layout.height, layout.origin(len(drawn_grid) - 1, 0)[1] + by1) + RING_GAP
    box = np.array([[inner_left, inner_bottom], [rows_right + RING_GAP, inner_top]])
    ring_x = inner_left - ring_width // 2

    # Draw the tracks, each from its spine or the ring to its last via
    half = TRACK_WIDTH // 2
    spine_ys = {}
    for (r, side, net), xs in stubs.items():
        y = layout.track_y[(r, side, net)]
        if net == ring_net:
            start = ring_x
            elements[f"ring_via:{r}:{side}"] = _via("Via1", "h", "h", ring_x, y, f"ring_via_{r}_{side}")
        else:
            start = spine_x[net]
            elements[f"spine_via:{r}:{side}:{net}"] = _via("Via2", "h", "v", start, y, f"spine_via_{r}_{side}")
            spine_ys.setdefault(net, []).append(y)
        elements[f"track:{r}:{side}:{net}"] = rect("Metal2", start - half - rule("Mn.c1"), y - half,
                                                     max(xs) + half, y + half)
    for net in spine_nets:
        x, ys = spine_x[net], spine_ys[net]
        low, high = min(ys) - half, max(ys) + half
        if high - low < SPINE_LEAST_LENGTH:
            middle = (low + high) // 2
            low, high = middle - SPINE_LEAST_LENGTH // 2, middle + SPINE_LEAST_LENGTH // 2
        spine = np.array([[x - SPINE_WIDTH // 2, low], [x + SPINE_WIDTH // 2, high]])
        elements[f"spine:{net}"] = Rect(xy=spine, layer=["Metal3", "drawing"])
        pins[net] = Pin(xy=spine, layer=["Metal3", "pin"], netname=net)

    # Cover the rows with one thick-oxide box, and the PMOS rows with one pSD box that holds the gate heads
    first_activ = layout.box(0, 0, "activ")
    last_activ = layout.box(len(drawn_grid) - 1, layout.columns - 1, "activ")
    lowest, highest = first_activ[0][1], last_activ[1][1]
    tgo = rule("NW.c1")
    elements["thick_oxide"] = rect("ThickGateOx", first_activ[0][0] - tgo, lowest - tgo, last_activ[1][0] + tgo, highest + tgo)
    if well:
        psd = rule("pSD.i1")
        head = highest + GATE_CONTACT_GAP + rule("Cnt.a") + rule("Cnt.d") + PSD_HEAD_MARGIN
        elements["psd"] = rect("pSD", first_activ[0][0] - psd, lowest - psd, last_activ[1][0] + psd, max(head, highest + psd))

    # Keep every finger's Activ within the latch-up distance of the ring
    limit = rule(DEVICES[device]["latch_up"])
    centre = box.mean(axis=0)
    for r, row in enumerate(drawn_grid):
        for c in range(len(row)):
            (x0, y0), (x1, y1) = layout.box(r, c, "activ")
            x, y = min(max(centre[0], x0), x1), min(max(centre[1], y0), y1)
            reach = min(x - box[0][0], box[1][0] - x, y - box[0][1], box[1][1] - y)
            if reach > limit:
                raise MosRowError(
                    f"finger {r},{c} lies {reach / 1000:.2f} um from the ring, more than the {limit / 1000:g} um of "
                    f"rule {DEVICES[device]['latch_up']}; use fewer rows"
                )

    # Close the ring around the rows
    try:
        if well:
            ring, ring_pins, outer = nwell_ring_elements(box, ring_width, ring_contact_pitch, ring_net)
        else:
            ring, ring_pins, outer = ring_elements(box, ring_width, ring_contact_pitch, ring_net)
    except RingError as error:
        raise MosRowError(str(error)) from None
    elements.update({f"ring_{key}": value for key, value in ring.items()})
    pins.update(ring_pins)

    offsets = centroid_offsets(layout, drawn_grid, counts)
    return {
        "elements": elements,
        "pins": pins,
        "bbox": np.array(outer),
        "pattern": grid,
        "centroid_nm": {record.name: offsets[record.letter] for record in records},
        "transistors": records,
        "layout": layout,
        "ring_box": box,
    }


# Template


ROW_PARAMETERS = ("device", "w", "l", "transistors", "rows", "pattern", "dummies", "ring_net", "ring_width",
                  "ring_contact_pitch")


def mos_row_template():
    """Return the laygo2 template of rows of sg13_hv_pmos or sg13_hv_nmos fingers in their ring.

    Parameters: device, finger w and l (nm), transistors (name, nets d, g and s, fingers), rows, pattern
    ("centroid", "interdigitated" or rows of letters, top first, with A, B, C, E and on for the transistors in
    their order and D for a dummy), dummies at each row end, ring_net (the body and the dummies' net),
    ring_width and ring_contact_pitch (nm).
    """
    return drawn_template("mos_row", draw_mos_row, ROW_PARAMETERS, ("device", "w", "l", "transistors", "ring_net"),
                          MosRowError, "a MOS row", {"full_pattern": "pattern", "centroid_nm": "centroid_nm"})
