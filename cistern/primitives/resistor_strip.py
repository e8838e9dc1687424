# Resistor ratio strip template

import itertools
import math
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

import numpy as np

from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from ..tech.devices import KIT_LIBRARY, kit_cell, pcell_length
from ..tech.grids import FINE_PITCH
from ..tech.rules import rule
from .drawn import drawn_template, rect
from .substrate_ring import RingError, ring_elements

DUMMY = "D"

# Kit resistors a strip can draw, with the least w and l of their PCells (the kit's sg13g2_tech.json)
MATERIALS = {
    "rppd": {"min_w": 500, "min_l": 500, "implants": ("pSD",)},
    "rhigh": {"min_w": 500, "min_l": 960, "implants": ("pSD", "nSD")},
}

# The PCell draws its implant and EXTBlock heads 20 nm inside its box, so abutting segments leave 40 nm notches
IMPLANT_INSET = 20

# Sheet and via resistance from the kit's typical ITF file (ohm per square, ohm per cut)
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}
VIA_OHM = {"Via1": 9.0, "Via2": 9.0}

# Strap geometry, nm
MOST_CUTS = 3                # cuts per side of the largest square via array
VIA_ENCLOSURE = 50           # metal past the outer cuts of a via array on every side
STRAP_SPACE = 240            # between straps, stubs and risers of neighbouring columns (wide-line rules)
TRACK_SPACE = 300            # between Metal2 tracks of one channel
CHANNEL_EDGE = 900           # from a row's box to the edge of its channel's first track
BRIDGE_REACH = 800           # Metal1 bridge grows this far past the pads into the channel
PIN_REACH = 800              # end pins reach this far past the pad's outer edge
RING_CLEARANCE = 1000        # from the strip and its channels to the ring's Activ
MAX_TRACKS = 40
MOST_ORDERS = 720            # dealing orders tried, smallest first, so many resistors stay quick

LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


class StripError(ValueError):
    """A resistor strip that cannot be drawn as asked."""


@dataclass(frozen=True)
class Resistor:
    name: str
    letter: str
    segments: int
    trim: int
    mode: str
    a: str
    b: str
    tap: tuple = None        # (net, full segments from a)

    @property
    def slots(self):
        return self.segments + (1 if self.trim else 0)


# Kit footprint


def pcell_params(w, l):
    return {"w": pcell_length(w), "l": pcell_length(l), "b": 0}


@lru_cache(maxsize=None)
def segment_footprint(material, w, l):
    """Return the bbox and the bottom and top Metal1 pads of one straight segment, in nm about its origin.

    The kit's PCell is evaluated once for each size, so the strip follows the kit's own drawing.
    """
    import klayout.db as db

    layout, cell = kit_cell(material, pcell_params(w, l))
    box = cell.bbox()
    pin_layer = layout.find_layer(8, 2)
    if pin_layer is None:
        raise StripError(f"the kit's {material} PCell drew no Metal1 pads")
    pads = sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(pin_layer)).merged().each()), key=lambda pad: pad.bottom)
    if len(pads) != 2:
        raise StripError(f"the kit's {material} PCell drew {len(pads)} Metal1 pads, not 2")
    corners = [((item.left, item.bottom), (item.right, item.top)) for item in (box, *pads)]
    return {"bbox": corners[0], "bottom": corners[1], "top": corners[2]}


def resistor_template(material):
    def bbox(params):
        return np.array(segment_footprint(material, *params["size"])["bbox"])

    def pins(params):
        return {}

    return ParameterizedInstanceTemplate(libname=KIT_LIBRARY, cellname=material, bbox_func=bbox, pins_func=pins)


# Input checks


def check_length(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise StripError(f"{what} must be a whole number of nm, not {value!r}")
    if value < least:
        raise StripError(f"{what} of {value} nm is under the kit's least {least} nm")
    if value % FINE_PITCH:
        raise StripError(f"{what} of {value} nm is off the {FINE_PITCH} nm grid")


def make_resistors(material, w, l, resistors, dummy_net):
    """Check the resistor list and return Resistor records with their pattern letters."""
    if material not in MATERIALS:
        raise StripError(f"unknown resistor material {material!r}; the strip draws {', '.join(MATERIALS)}")
    limits = MATERIALS[material]
    check_length(w, "unit width", limits["min_w"])
    check_length(l, "unit length", limits["min_l"])
    if not resistors:
        raise StripError("a strip needs at least one resistor")
    if len(resistors) > len(LETTERS):
        raise StripError(f"a strip holds at most {len(LETTERS)} resistors")
    records, names, nets = [], set(), {dummy_net: "the dummies"}
    for letter, entry in zip(LETTERS, resistors):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise StripError(f"every resistor needs a name, not {name!r}")
        if name in names:
            raise StripError(f"resistor {name} is given twice")
        names.add(name)
        segments = entry.get("segments")
        if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
            raise StripError(f"resistor {name} needs at least one segment, not {segments!r}")
        trim = entry.get("trim", 0)
        if trim:
            check_length(trim, f"trim segment of {name}", limits["min_l"])
            if trim >= l:
                raise StripError(f"trim segment of {name} ({trim} nm) must be shorter than the unit ({l} nm)")
        mode = entry.get("mode", "series")
        if mode not in ("series", "parallel"):
            raise StripError(f"resistor {name}: mode must be 'series' or 'parallel', not {mode!r}")
        tap = entry.get("tap")
        if tap is not None:
            if mode == "parallel":
                raise StripError(f"resistor {name} is parallel and cannot have a tap")
            if not isinstance(tap, (list, tuple)) or len(tap) != 2:
                raise StripError(f"the tap of {name} must be (net, segments from a), not {tap!r}")
            tap_net, after = tap
            if isinstance(after, bool) or not isinstance(after, int) or not 1 <= after < segments + (1 if trim else 0):
                raise StripError(f"the tap of {name} after {after!r} segments lies outside the resistor ({segments} segments)")
            tap = (tap_net, after)
        if mode == "parallel" and trim:
            raise StripError(f"resistor {name} is parallel and cannot have a trim segment")
        ends = [entry.get("a"), entry.get("b")] + ([tap[0]] if tap else [])
        for net in ends:
            if not isinstance(net, str) or not net.isidentifier():
                raise StripError(f"resistor {name}: net name {net!r} is not a plain identifier")
            if net in nets:
                raise StripError(f"net {net} is used by {nets[net]} and by resistor {name}")
            nets[net] = f"resistor {name}"
        records.append(Resistor(name, letter, segments, trim, mode, entry["a"], entry["b"], tap))

    # Keep port names apart from the inner nodes that the schematic names NAME_1, NAME_2 and so on
    inner = {f"{record.name}_{index}".lower(): record.name for record in records for index in range(1, record.slots)}
    for net, owner in nets.items():
        if net.lower() in inner:
            raise StripError(f"net {net} of {owner} is the name of an inner node of resistor {inner[net.lower()]}")
    return records


# Patterns


def _pairs(rows, columns):
    """Return the cells in point-symmetric pairs, nearest the centre first; a lone centre cell is its own pair."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(
        ((r, c) for r in range(rows) for c in range(columns)),
        key=lambda rc: (abs(rc[1] - centre[1]), abs(rc[0] - centre[0]), rc[0], rc[1]),
    )
    pairs, seen = [], set()
    for cell in order:
        if cell in seen:
            continue
        mate = (rows - 1 - cell[0], columns - 1 - cell[1])
        seen.update({cell, mate})
        pairs.append((cell,) if mate == cell else (cell, mate))
    return pairs


def _deal(order, rows, columns):
    """Deal the pairs to resistors in the given order; return the grid or None when it cannot be dealt.

    In a strip of one or two rows every cell can reach the ring, so an odd resistor takes the first cell of its
    first pair and leaves the mate as a dummy. In a taller strip the mate goes to the next resistor with an odd
    count, and a mate nobody takes stays a dummy.
    """
    grid = [[DUMMY] * columns for _ in range(rows)]
    pairs = iter(_pairs(rows, columns))
    loose = []
    for letter, count in order:
        need = count
        if need % 2 and rows <= 2:
            pair = next(pairs, None)
            if pair is None:
                return None
            grid[pair[0][0]][pair[0][1]] = letter
            need -= 1
        while need:
            if loose and need % 2:
                r, c = loose.pop()
                grid[r][c] = letter
                need -= 1
                continue
            pair = next(pairs, None)
            if pair is None:
                return None
            if len(pair) == 1:
                if need % 2:
                    grid[pair[0][0]][pair[0][1]] = letter
                    need -= 1
                else:
                    loose.append(pair[0])
            elif need >= 2:
                for r, c in pair:
                    grid[r][c] = letter
                need -= 2
            else:
                grid[pair[0][0]][pair[0][1]] = letter
                loose.append(pair[1])
                need -= 1
    return grid


def dummies_reach_ring(grid):
    """True when every dummy is at a row end or in the bottom or top row."""
    for index, row in enumerate(grid):
        inner = "".join(row).strip(DUMMY)
        if DUMMY in inner and 0 < index < len(grid) - 1:
            return False
    return True


def centroid_errors(grid, resistors, pitch_x, row_bottom, length):
    """Return the distance in nm of each resistor's centroid from the strip's centre.

    Each segment counts with its body length at the centre of its body, and a trim stands at the bottom of its
    slot. The bodies' common offset inside a slot drops out of the distance, so rows are given by their bottoms.
    """
    trims = {resistor.letter: resistor.trim for resistor in resistors}
    rows = len(grid)
    centre_x = Fraction(len(grid[0]) * pitch_x, 2)
    centre_y = Fraction(row_bottom[0] + row_bottom[rows - 1], 2) + Fraction(length, 2)
    sums = {}
    for r, row in enumerate(grid):
        for c, letter in enumerate(row):
            key = letter.upper()
            if key == DUMMY:
                continue
            weight = trims[key] if letter.islower() else length
            x = Fraction(2 * c + 1, 2) * pitch_x
            y = row_bottom[r] + Fraction(weight, 2)
            total = sums.setdefault(key, [Fraction(0), Fraction(0), 0])
            total[0] += weight * x
            total[1] += weight * y
            total[2] += weight
    return {
        key: math.hypot(float(sx / n - centre_x), float(sy / n - centre_y)) for key, (sx, sy, n) in sums.items()
    }


def place_trims(grid, resistors, pitch_x, row_pitch, length):
    """Mark each trimmed segment at the cell of its resistor that leaves the weighted centroid nearest the centre."""
    row_bottom = {r: r * row_pitch for r in range(len(grid))}
    for resistor in resistors:
        if not resistor.trim:
            continue
        cells = [(r, c) for r, row in enumerate(grid) for c, letter in enumerate(row) if letter == resistor.letter]

        def error(cell):
            grid[cell[0]][cell[1]] = resistor.letter.lower()
            value = centroid_errors(grid, resistors, pitch_x, row_bottom, length)[resistor.letter]
            grid[cell[0]][cell[1]] = resistor.letter
            return (round(value, 3), cell)

        r, c = min(cells, key=error)
        grid[r][c] = resistor.letter.lower()


def interleaved_grid(resistors, rows, pitch_x, row_pitch):
    """Return the automatic pattern (rows bottom first).

    Point-symmetric pairs of cells are dealt out from the centre, one resistor after another, so that each
    resistor takes mirrored blocks whose segments join on Metal1. The smallest resistors go nearest the centre,
    where their few segments join with no via. Other dealing orders are tried only when that one misses the
    centroid.
    """
    counts = sorted(((resistor.letter, resistor.slots) for resistor in resistors), key=lambda item: item[1])
    total = sum(count for _, count in counts)
    row_bottom = {r: r * row_pitch for r in range(rows)}
    best = None
    odd = sum(count % 2 for _, count in counts) if rows <= 2 else 0
    first_columns = -(-(total + odd) // rows)
    for columns in (first_columns, first_columns + 1):
        for order in itertools.islice(itertools.permutations(counts), MOST_ORDERS):
            grid = _deal(order, rows, columns)
            if grid is None or not dummies_reach_ring(grid):
                continue
            error = max(centroid_errors(grid, resistors, pitch_x, row_bottom, 1).values())
            rank = [count for _, count in order]
            key = (error > pitch_x / 2, rank != sorted(rank), columns, round(error, 3), [letter for letter, _ in order])
            if best is None or key < best[0]:
                best = (key, grid, error)
    if best is None or best[0][0]:
        error = "no dealing" if best is None else f"{best[2]:.0f} nm"
        raise StripError(
            f"no interleaved pattern of {rows} rows keeps every centroid within half a pitch ({pitch_x // 2} nm); "
            f"the best gives {error}. Try another row count or give the pattern"
        )
    return best[1]


def given_grid(pattern, resistors):
    """Check a given pattern (rows of letters, top row first) and return it bottom row first."""
    if not isinstance(pattern, (list, tuple)) or not pattern or not all(isinstance(row, str) and row for row in pattern):
        raise StripError("a given pattern is a list of rows, each a string of resistor letters and D")
    if len({len(row) for row in pattern}) != 1:
        raise StripError("every row of the pattern must have the same length")
    letters = {resistor.letter: resistor for resistor in resistors}
    found = {}
    trims = {}
    for row in pattern:
        for letter in row:
            key = letter.upper()
            if key == DUMMY:
                if letter != DUMMY:
                    raise StripError("a dummy is written D, never d")
                continue
            if key not in letters:
                raise StripError(f"pattern letter {letter} names no resistor (letters {', '.join(letters)})")
            found[key] = found.get(key, 0) + 1
            if letter.islower():
                trims[key] = trims.get(key, 0) + 1
    for letter, resistor in letters.items():
        if found.get(letter, 0) != resistor.slots:
            raise StripError(
                f"the pattern holds {found.get(letter, 0)} segments of {resistor.name} ({letter}), not {resistor.slots}"
            )
        wanted = 1 if resistor.trim else 0
        if trims.get(letter, 0) != wanted:
            raise StripError(f"the pattern must mark {wanted} trim segment of {resistor.name} with {letter.lower()}")
    grid = [list(row) for row in reversed(pattern)]
    if not dummies_reach_ring(grid):
        raise StripError("a dummy inside a middle row cannot reach the ring; put it at a row end or in the bottom or top row")
    return grid


def add_end_dummies(grid, dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise StripError(f"every row needs at least one dummy segment at each end, not {dummies!r}")
    return [[DUMMY] * dummies + row + [DUMMY] * dummies for row in grid]


# Chains


BOTTOM, TOP = "bottom", "top"


def other(side):
    return TOP if side == BOTTOM else BOTTOM


def channel_of(row, side):
    """Channel j lies under row j; the top row's upper channel is rows."""
    return row if side == BOTTOM else row + 1


def _metal1_moves(cell, exit_side, cells, visited):
    r, c = cell
    moves = []
    for step in (-1, 1):
        target = (r, c + step)
        if target in cells and target not in visited:
            moves.append((target, exit_side, "bridge"))
    target = (r + 1, c) if exit_side == TOP else (r - 1, c)
    if target in cells and target not in visited:
        moves.append((target, other(exit_side), "stack"))
    return moves


# Rough cost of each kind of link in ohm, to choose between chains
LINK_COST = {"bridge": 0.15, "stack": 0.5, "jump": 4.0}


def _walk(start, entry, cells):
    """Walk a series chain from start on Metal1 where it can; return (cost, path)."""
    path = [(start, entry)]
    visited = {start}
    exit_side = other(entry)
    cost = 0.0
    while len(visited) < len(cells):
        moves = _metal1_moves(path[-1][0], exit_side, cells, visited)
        if moves:
            # Go where the fewest onward moves are left, so the walk leaves no cell stranded
            def onward(move):
                target, target_entry, kind = move
                seen = visited | {target}
                return (len(_metal1_moves(target, other(target_entry), cells, seen)) or 9, LINK_COST[kind], target)
            target, target_entry, kind = min(moves, key=onward)
            cost += LINK_COST[kind]
        else:
            here = path[-1][0]
            channel = channel_of(here[0], exit_side)
            free = [cell for cell in cells if cell not in visited]

            # Jump to the nearest free cell, entering it from the same channel when it can
            def jump(candidate):
                side = BOTTOM if channel_of(candidate[0], BOTTOM) == channel else TOP
                change = channel_of(candidate[0], side) != channel
                return (change, abs(candidate[0] - here[0]) * 20 + abs(candidate[1] - here[1]), candidate), side
            (change, distance, target), target_entry = min((jump(cell) for cell in free), key=lambda item: item[0])
            cost += LINK_COST["jump"] * (2 if change else 1) + 0.01 * distance
        path.append((target, target_entry))
        visited.add(target)
        exit_side = other(target_entry)
    return cost, path


def series_chain(cells, trim_cell=None):
    """Return the chain [(cell, entry side)] of least estimated strap resistance.

    The trimmed segment, when there is one, comes last.
    """
    starts = [trim_cell] if trim_cell is not None else sorted(cells)
    best = None
    for start in starts:
        for entry in (BOTTOM, TOP):
            cost, path = _walk(start, entry, cells)
            key = (round(cost, 6), path[0][0], path[0][1])
            if best is None or key < best[0]:
                best = (key, path)
    path = best[1]
    if trim_cell is not None:
        # Reverse so that the trim sits at the b end; each segment is then entered from its other side
        path = [(cell, other(entry)) for cell, entry in reversed(path)]
    return path


def parallel_chain(cells):
    return [(cell, BOTTOM) for cell in sorted(cells)]


# Drawing


@dataclass
class Link:
    """One connection between the pads of two segments of a resistor."""
    kind: str                # bridge, stack or jump
    net: str
    ends: tuple              # ((row, column, side), (row, column, side))
    resistor: str


def _links(resistor, grid):
    """Return the links and the end pads of one resistor, with the net of every link."""
    cells = {(r, c) for r, row in enumerate(grid) for c, letter in enumerate(row) if letter.upper() == resistor.letter}
    trims = [(r, c) for r, c in cells if grid[r][c].islower()]
    links = []
    if resistor.mode == "parallel":
        chain = parallel_chain(cells)
        for (u, _), (v, _) in zip(chain, chain[1:]):
            adjacent = u[0] == v[0] and abs(u[1] - v[1]) == 1
            for side, net in ((BOTTOM, resistor.a), (TOP, resistor.b)):
                links.append(Link("bridge" if adjacent else "jump", net, ((*u, side), (*v, side)), resistor.name))
        first = chain[0][0]
        return links, (*first, BOTTOM), (*first, TOP), chain

    chain = series_chain(cells, trims[0] if trims else None)
    for index, ((u, u_entry), (v, v_entry)) in enumerate(zip(chain, chain[1:]), 1):
        exit_side = other(u_entry)
        if resistor.tap and index == resistor.tap[1]:
            net = resistor.tap[0]
        else:
            net = f"{resistor.name}_{index}"
        if u[0] == v[0] and abs(u[1] - v[1]) == 1 and exit_side == v_entry:
            kind = "bridge"
        elif u[1] == v[1] and v[0] == u[0] + (1 if exit_side == TOP else -1) and v_entry == other(exit_side):
            kind = "stack"
        else:
            kind = "jump"
        links.append(Link(kind, net, ((*u, exit_side), (*v, v_entry)), resistor.name))
    (first, first_entry), (last, last_entry) = chain[0], chain[-1]
    return links, (*first, first_entry), (*last, other(last_entry)), chain


class Geometry:
    """Coordinates of rows, columns, channels and tracks of one strip."""

    def __init__(self, footprint, columns, rows, tracks):
        (bx0, by0), (bx1, by1) = footprint["bbox"]
        self.footprint = footprint
        self.pitch_x = bx1 - bx0
        self.row_height = by1 - by0
        self.origin_in_slot = np.array([-bx0, -by0])
        self.columns, self.rows = columns, rows
        self.cuts, self.strap = strap_size(self.pitch_x)
        self.track_pitch = self.strap + TRACK_SPACE

        # Keep every inner channel one height and both outer ones another, so the rows sit symmetrically
        inner = max([tracks.get(j, 0) for j in range(1, rows)] or [0])
        outer = max(tracks.get(0, 0), tracks.get(rows, 0))
        self.tracks = {j: (outer if j in (0, rows) else inner) for j in range(rows + 1)}
        self.channel_bottom, y = {}, 0
        self.row_bottom = {}
        for j in range(rows + 1):
            self.channel_bottom[j] = y
            y += self.channel_height(j)
            if j < rows:
                self.row_bottom[j] = y
                y += self.row_height
        self.height = y
        self.width = columns * self.pitch_x

        # Place segments on a laygo2 grid of one column pitch and the rows' own heights
        self.placement = PlacementGrid(
            name="resistor_strip",
            vgrid=OneDimGrid(name="resistor_strip_x", scope=[0, self.pitch_x], elements=[0]),
            hgrid=OneDimGrid(name="resistor_strip_y", scope=[0, self.height], elements=[self.row_bottom[r] for r in range(rows)]),
        )

    def channel_height(self, j):
        count = self.tracks[j]
        return 2 * CHANNEL_EDGE + (count - 1) * self.track_pitch + self.strap if count else 2 * CHANNEL_EDGE

    def track_y(self, j, k):
        return self.channel_bottom[j] + CHANNEL_EDGE + self.strap // 2 + k * self.track_pitch

    def origin(self, row, column):
        return np.asarray(self.placement[column, row]) + self.origin_in_slot

    def pad(self, row, column, side):
        """Return the pad box of a full segment's end, ((x0, y0), (x1, y1))."""
        (x0, y0), (x1, y1) = self.footprint[side]
        ox, oy = self.origin(row, column)
        return (ox + x0, oy + y0), (ox + x1, oy + y1)

    def pad_centre_x(self, row, column):
        (x0, _), (x1, _) = self.pad(row, column, BOTTOM)
        return (x0 + x1) // (2 * FINE_PITCH) * FINE_PITCH



def cut_size(cut_layer):
    """Return the width and the space of one via cut."""
    if cut_layer == "Via1":
        return rule("V1.a"), rule("V1.b")
    return rule("Vn.a"), rule("Vn.b")


def array_span(cuts, cut_layer="Via1"):
    size, space = cut_size(cut_layer)
    return cuts * size + (cuts - 1) * space


def strap_size(pitch_x):
    """Return the cuts per side of the via arrays and the strap width that neighbouring columns leave room for."""
    for cuts in range(MOST_CUTS, 0, -1):
        width = array_span(cuts) + 2 * VIA_ENCLOSURE
        if pitch_x - width >= STRAP_SPACE:
            return cuts, width
    raise StripError(f"a column pitch of {pitch_x} nm leaves no room for a strap between neighbouring columns")


def via_array(cut_layer, x, y, cuts):
    """Return the cuts of a square via array centred at (x, y); the straps and stubs are its landings."""
    size, space = cut_size(cut_layer)
    span = array_span(cuts, cut_layer)
    first_x, first_y = x - span // 2, y - span // 2
    return [
        rect(cut_layer, first_x + i * (size + space), first_y + j * (size + space),
              first_x + i * (size + space) + size, first_y + j * (size + space) + size)
        for i in range(cuts) for j in range(cuts)
    ]


def via_array_ohm(cut_layer, cuts):
    return VIA_OHM[cut_layer] / cuts**2


class Router:
    """Assign tracks and Metal3 risers to the jumps of a strip."""

    def __init__(self, links):
        self.links = links

    def plan(self, columns, rows):
        """Return the track count of each channel; self.assigned then holds every leg with its channel and track."""
        self.vertical = {}       # column -> [(channel low, channel high)]
        self.legs = []           # (link, [(channel, (column, faces up), (column, faces up))], riser column or None)
        for link in self.links:
            if link.kind != "jump":
                continue
            (r0, c0, s0), (r1, c1, s1) = link.ends
            j0, j1 = channel_of(r0, s0), channel_of(r1, s1)
            if j0 == j1:
                self.legs.append((link, [(j0, (c0, s0 == TOP), (c1, s1 == TOP))], None))
                continue

            # Change channel on a Metal3 riser at the first column free over the channels it crosses
            low, high = sorted((j0, j1))
            candidates = sorted(range(columns), key=lambda c: (abs(c - c1) + abs(c - c0), c))
            for column in candidates:
                if all(high < a or low > b for a, b in self.vertical.get(column, [])):
                    self.vertical.setdefault(column, []).append((low, high))
                    break
            else:
                raise StripError(f"no free column for the Metal3 riser of net {link.net}")
            self.legs.append((link, [(j0, (c0, s0 == TOP), (column, None)), (j1, (column, None), (c1, s1 == TOP))], column))

        # Give each leg the lowest track with room, keeping stubs from opposite rows apart in one column
        self.occupied = {}      # (channel, track) -> [(x low column, x high column)]
        self.stubs = {}         # (channel, column) -> [(track, from row below?)]
        self.assigned = []
        counts = {}
        # Place a leg with a stub from the row below before any leg with a stub from the row above in that column
        items = [(link, index, leg) for link, legs, _ in self.legs for index, leg in enumerate(legs)]

        def stubs(leg, from_below):
            return {(leg[0], end[0]) for end in leg[1:] if end[1] is from_below}

        waits = {
            position: {
                earlier for earlier, (_, _, other_leg) in enumerate(items)
                if earlier != position and stubs(other_leg, True) & stubs(leg, False)
            }
            for position, (_, _, leg) in enumerate(items)
        }
        ordered, placed = [], set()
        while len(placed) < len(items):
            ready = [p for p in range(len(items)) if p not in placed and waits[p] <= placed]
            if not ready:
                raise StripError("the jumps of one channel cross in a way one layer of tracks cannot hold")
            position = min(ready, key=lambda p: (items[p][2][0], min(items[p][2][1][0], items[p][2][2][0])))
            placed.add(position)
            ordered.append(items[position])
        for link, index, (channel, first, second) in ordered:
            span = tuple(sorted((first[0], second[0])))
            track = 0
            while not self._fits(channel, track, span, (first, second)):
                track += 1
                if track > MAX_TRACKS:
                    raise StripError(f"no track in channel {channel} for net {link.net}")
            self.occupied.setdefault((channel, track), []).append(span)
            for column, from_below in (first, second):
                if from_below is not None:
                    self.stubs.setdefault((channel, column), []).append((track, from_below))
            self.assigned.append((link, index, channel, track, first, second))
            counts[channel] = max(counts.get(channel, 0), track + 1)
        return counts

    def _fits(self, channel, track, span, ends):
        for low, high in self.occupied.get((channel, track), []):
            if not (span[1] < low or span[0] > high):
                return False

        # A pad of the row below reaches up to its track and one of the row above down to its own, so in one
        # column the row below must take the lower track
        for column, from_below in ends:
            if from_below is None:
                continue
            for other_track, other_below in self.stubs.get((channel, column), []):
                if other_below == from_below:
                    continue
                below_track, above_track = (track, other_track) if from_below else (other_track, track)
                if below_track >= above_track:
                    return False
        return True


def draw_resistor_strip(material, w, l, resistors, rows=2, pattern="interleaved", dummies=1, dummy_net="sub",
                        ring_width=780, ring_contact_pitch=360):
    """Draw the strip and return a dict of elements, pins, bbox, pattern, chains and wiring estimate."""
    records = make_resistors(material, w, l, resistors, dummy_net)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise StripError(f"a strip needs a whole number of rows, not {rows!r}")
    footprint = segment_footprint(material, w, l)
    (bx0, by0), (bx1, by1) = footprint["bbox"]
    pitch_x, row_height = bx1 - bx0, by1 - by0

    if pattern != "interleaved":
        if isinstance(pattern, str):
            raise StripError(f"pattern must be 'interleaved' or a list of rows, not {pattern!r}")
        if isinstance(pattern, (list, tuple)) and len(pattern) != rows:
            raise StripError(f"the pattern has {len(pattern)} rows, not the {rows} asked for")
        given = add_end_dummies(given_grid(pattern, records), dummies)
    else:
        add_end_dummies([[]], dummies)

    # Deal the segments and route them; deal again with the routed row pitch when the first guess misses
    row_pitch = row_height + 2 * CHANNEL_EDGE
    for attempt in range(3):
        if pattern == "interleaved":
            grid = add_end_dummies(interleaved_grid(records, rows, pitch_x, row_pitch), dummies)
            place_trims(grid, records, pitch_x, row_pitch, l)
        else:
            grid = [list(row) for row in given]
        links, ends, chains = [], {}, {}
        for resistor in records:
            resistor_links, first, last, chain = _links(resistor, grid)
            links += resistor_links
            ends[resistor.name] = (first, last)
            chains[resistor.name] = chain
        router = Router(links)
        counts = router.plan(len(grid[0]), rows)
        geometry = Geometry(footprint, len(grid[0]), rows, counts)
        errors = centroid_errors(grid, records, geometry.pitch_x, geometry.row_bottom, l)
        routed_pitch = geometry.row_bottom[1] - geometry.row_bottom[0] if rows > 1 else row_pitch
        if max(errors.values()) <= geometry.pitch_x / 2 or pattern != "interleaved" or routed_pitch == row_pitch:
            break
        row_pitch = routed_pitch

    # Check the centroid of the drawn pattern, each segment weighted by its length
    letter, error = max(errors.items(), key=lambda item: item[1])
    if error > geometry.pitch_x / 2:
        name = next(resistor.name for resistor in records if resistor.letter == letter)
        raise StripError(
            f"the pattern puts the centroid of {name} {error:.0f} nm from the strip's centre, more than half a pitch "
            f"({geometry.pitch_x // 2} nm)"
        )

    elements, pins = {}, {}
    wiring = {resistor.name: 0.0 for resistor in records}
    template = resistor_template(material)

    # Place one PCell per segment; a trim sits at the bottom of its slot with a Metal1 riser to the row's top pad
    for r, row in enumerate(grid):
        for c, letter in enumerate(row):
            length = l
            owner = next((x for x in records if x.letter == letter.upper()), None)
            if letter.islower():
                length = owner.trim
            instance = template.generate(name=f"R{letter}_{r}_{c}", params={"pcell": pcell_params(w, length), "size": (w, length)})
            instance.xy = geometry.origin(r, c)
            elements[f"seg_{r}_{c}"] = instance
            if letter.islower():
                trim_pad = segment_footprint(material, w, length)["top"]
                (tx0, ty0), (tx1, _) = trim_pad
                ox, oy = geometry.origin(r, c)
                (_, _), (_, top_y1) = geometry.pad(r, c, TOP)
                elements[f"trim_riser_{r}_{c}"] = rect("Metal1", ox + tx0, oy + ty0, ox + tx1, top_y1)
                wiring[owner.name] += SHEET_OHM["Metal1"] * (top_y1 - oy - ty0) / (tx1 - tx0)

    # Cover each row with one implant and EXTBlock box to fill the notches between segments
    for r in range(rows):
        low, high = geometry.row_bottom[r], geometry.row_bottom[r] + geometry.row_height
        for implant in MATERIALS[material]["implants"]:
            elements[f"{implant}_row_{r}"] = rect(implant, IMPLANT_INSET, low, geometry.width - IMPLANT_INSET, high)
        elements[f"extblock_row_{r}"] = rect("EXTBlock", 0, low, geometry.width, high)

    # Draw bridges and stacks on Metal1
    pad_height = footprint[BOTTOM][1][1] - footprint[BOTTOM][0][1]
    pad_width = footprint[BOTTOM][1][0] - footprint[BOTTOM][0][0]
    link_shapes = {}
    for number, link in enumerate(links):
        (r0, c0, s0), (r1, c1, s1) = link.ends
        if link.kind == "bridge":
            (ax0, ay0), (ax1, ay1) = geometry.pad(r0, c0, s0)
            (bx0_, _), (bx1_, _) = geometry.pad(r1, c1, s1)
            low, high = (ay0 - BRIDGE_REACH, ay1) if s0 == BOTTOM else (ay0, ay1 + BRIDGE_REACH)
            shape = rect("Metal1", min(ax0, bx0_), low, max(ax1, bx1_), high)
            elements[f"bridge_{number}"] = shape
            link_shapes[id(link)] = ("Metal1", shape)
            wiring[link.resistor] += SHEET_OHM["Metal1"] * geometry.pitch_x / (pad_height + BRIDGE_REACH)
        elif link.kind == "stack":
            (ax0, ay0), (ax1, ay1) = geometry.pad(r0, c0, s0)
            (_, by0_), (_, by1_) = geometry.pad(r1, c1, s1)
            shape = rect("Metal1", ax0, min(ay0, by0_), ax1, max(ay1, by1_))
            elements[f"stack_{number}"] = shape
            link_shapes[id(link)] = ("Metal1", shape)
            wiring[link.resistor] += SHEET_OHM["Metal1"] * (abs(by0_ - ay0)) / pad_width

    # Draw jumps: Metal1 stubs, Via1 arrays, Metal2 straps and Metal3 risers
    half = geometry.strap // 2
    cuts = geometry.cuts
    risers = {}
    for number, (link, index, channel, track, first, second) in enumerate(router.assigned):
        y = geometry.track_y(channel, track)
        xs = []
        for column, faces_up in (first, second):
            x = geometry.pad_centre_x(0, column)
            xs.append(x)
            if faces_up is None:
                elements[f"via2_{number}"] = via_array("Via2", x, y, cuts)
                risers.setdefault(id(link), (link, []))[1].append((x, y))
                wiring[link.resistor] += via_array_ohm("Via2", cuts)
                continue
            row = channel - 1 if faces_up else channel
            side = TOP if faces_up else BOTTOM
            (_, py0), (_, py1) = geometry.pad(row, column, side)
            low, high = (py0, y + half) if faces_up else (y - half, py1)
            elements[f"stub_{number}_{row}_{column}"] = rect("Metal1", x - half, low, x + half, high)
            elements[f"via1_{number}_{row}_{column}"] = via_array("Via1", x, y, cuts)
            wiring[link.resistor] += SHEET_OHM["Metal1"] * (high - low) / geometry.strap + via_array_ohm("Via1", cuts)
        # Stretch a short strap to the least Metal2 area
        least = -(-rule("Mn.d") // (2 * half * 2 * FINE_PITCH)) * FINE_PITCH
        reach = max(half, least - (max(xs) - min(xs)) // 2)
        strap = rect("Metal2", min(xs) - reach, y - half, max(xs) + reach, y + half)
        elements[f"strap_{number}"] = strap
        link_shapes.setdefault(id(link), ("Metal2", strap))
        wiring[link.resistor] += SHEET_OHM["Metal2"] * (max(xs) - min(xs)) / geometry.strap
    for number, (link, points) in enumerate(risers.values()):
        (x, y0), (_, y1) = points
        elements[f"metal3_{number}"] = rect("Metal3", x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)
        wiring[link.resistor] += SHEET_OHM["Metal3"] * abs(y1 - y0) / geometry.strap
    elements = _flatten(elements)

    # Bring every end out as a Metal1 pin just past its pad
    for resistor in records:
        for (r, c, side), net in zip(ends[resistor.name], (resistor.a, resistor.b)):
            (px0, py0), (px1, py1) = geometry.pad(r, c, side)
            low, high = (py0 - PIN_REACH, py1) if side == BOTTOM else (py0, py1 + PIN_REACH)
            pins[net] = Pin(xy=np.array([[px0, low], [px1, high]]), layer=["Metal1", "pin"], netname=net)
        if resistor.tap:
            tap_link = next(link for link in links if link.resistor == resistor.name and link.net == resistor.tap[0])
            layer, shape = link_shapes[id(tap_link)]
            pins[resistor.tap[0]] = Pin(xy=np.array(shape.bbox), layer=[layer, "pin"], netname=resistor.tap[0])

    # Tie the row-end dummies to the ring on Metal1 at both pads, and a dummy inside the bottom or top row through
    # its outer channel with its two pads joined over its body
    ring_box = np.array([[-RING_CLEARANCE, -RING_CLEARANCE], [geometry.width + RING_CLEARANCE, geometry.height + RING_CLEARANCE]])
    for r, row in enumerate(grid):
        line = "".join(row)
        left = len(line) - len(line.lstrip(DUMMY))
        right = len(line) - len(line.rstrip(DUMMY))
        for side in (BOTTOM, TOP):
            if left:
                (_, py0), (px1, py1) = geometry.pad(r, left - 1, side)
                elements[f"dummy_tie_{r}_left_{side}"] = rect("Metal1", ring_box[0][0], py0, px1, py1)
            if right:
                (px0, py0), (_, py1) = geometry.pad(r, len(line) - right, side)
                elements[f"dummy_tie_{r}_right_{side}"] = rect("Metal1", px0, py0, ring_box[1][0], py1)
        for c in range(left, len(line) - right):
            if line[c] != DUMMY:
                continue
            (px0, _), (px1, top_y1) = geometry.pad(r, c, TOP)
            (_, bottom_y0), _ = geometry.pad(r, c, BOTTOM)
            low = ring_box[0][1] if r == 0 else bottom_y0
            high = ring_box[1][1] if r == rows - 1 else top_y1
            elements[f"dummy_tie_{r}_{c}"] = rect("Metal1", px0, low, px1, high)

    # Close the substrate ring around the strip
    try:
        ring, ring_pins, outer = ring_elements(ring_box, ring_width, ring_contact_pitch, dummy_net)
    except RingError as error:
        raise StripError(str(error)) from None
    elements.update({f"ring_{key}": value for key, value in ring.items()})
    pins.update(ring_pins)

    pattern_rows = ["".join(row) for row in reversed(grid)]
    return {
        "elements": elements,
        "pins": pins,
        "bbox": outer,
        "pattern": pattern_rows,
        "chains": chains,
        "links": links,
        "ends": ends,
        "wiring_ohm": wiring,
        "centroid_nm": {resistor.name: errors[resistor.letter] for resistor in records},
        "geometry": geometry,
        "resistors": records,
    }


def _flatten(elements):
    flat = {}
    for name, value in elements.items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                flat[f"{name}_{index}"] = item
        else:
            flat[name] = value
    return flat


# Template


STRIP_PARAMETERS = ("material", "w", "l", "resistors", "rows", "pattern", "dummies", "dummy_net", "ring_width",
                    "ring_contact_pitch")


def resistor_strip_template():
    """Return the laygo2 template of an rppd or rhigh ratio strip.

    Parameters: material, unit w and l (nm), resistors (name, segments, trim in nm, mode, nets a and b, tap as
    (net, segments from a)), rows, pattern ("interleaved" or rows of letters, top first, a trim in lower case),
    dummies at each row end, dummy_net, ring_width and ring_contact_pitch (nm).
    """
    return drawn_template("resistor_strip", draw_resistor_strip, STRIP_PARAMETERS, ("material", "w", "l", "resistors"),
                          StripError, "a resistor strip", {"full_pattern": "pattern", "wiring_ohm": "wiring_ohm"})
