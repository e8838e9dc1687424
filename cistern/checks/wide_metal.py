# Wide-line spacing check

from bisect import bisect_left, bisect_right
from collections import defaultdict
from dataclasses import dataclass

from .layout import CellLayout, CheckError, Result, microns, point_text


@dataclass(frozen=True)
class WideRule:
    """A space that applies beside a line wider than width over a parallel run longer than run (all in nm)."""

    name: str
    metal: str
    width: int
    run: int
    space: int

    @property
    def reach(self):
        """Neighbours at twice the rule's space or farther are not measured."""
        return 2 * self.space


RULES = [WideRule("M1.e", "Metal1", 300, 1000, 220), WideRule("M1.f", "Metal1", 10000, 10000, 600)]
for number in range(2, 6):
    RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 390, 1000, 240))
    RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10000, 10000, 600))
RULES.append(WideRule("TM2.bR", "TopMetal2", 5000, 50000, 5000))


@dataclass(frozen=True)
class Edge:
    """An axis-parallel edge at a constant x (axis 0) or y (axis 1), with the sign of its outward normal."""

    axis: int
    sign: int
    level: int
    low: int
    high: int


@dataclass(frozen=True)
class Facing:
    """A run of a wide edge over which one neighbour edge is the nearest metal in front of it."""

    space: int
    run: int
    where: tuple


def manhattan_edges(region, label):
    """Return the edges of a merged region, refusing any edge that is not axis-parallel."""
    edges = []
    for edge in region.edges().each():
        dx, dy = edge.dx(), edge.dy()
        if dx and dy:
            raise CheckError(f"{label} has a non-Manhattan edge from {point_text(edge.p1.x, edge.p1.y)} "
                             f"to {point_text(edge.p2.x, edge.p2.y)}, and the wide-line check reads "
                             f"Manhattan shapes only")

        # the interior lies to the right of a merged polygon's edge, so the outward normal is to its left
        low, high = min(edge.p1, edge.p2), max(edge.p1, edge.p2)
        if dx == 0:
            edges.append(Edge(0, -1 if dy > 0 else 1, edge.p1.x, low.y, high.y))
        else:
            edges.append(Edge(1, 1 if dx > 0 else -1, edge.p1.y, low.x, high.x))
    return edges


def wide_part(region, width):
    """Return the parts of a region where a square wider than width fits."""
    # A line that narrows is wide only along the stretch where such a square fits, so only that stretch's
    # edges are measured and its run ends where the line narrows.
    half = width // 2
    return region.sized(-half).sized(half)


def wide_edges(metal_edges, wide_region, label):
    """Return the pieces of the wide part's boundary that are also the metal's own boundary."""
    by_line = defaultdict(list)
    for edge in metal_edges:
        by_line[(edge.axis, edge.sign, edge.level)].append(edge)
    pieces = []
    for edge in manhattan_edges(wide_region, label):
        for other in by_line.get((edge.axis, edge.sign, edge.level), ()):
            low, high = max(edge.low, other.low), min(edge.high, other.high)
            if high > low:
                pieces.append(Edge(edge.axis, edge.sign, edge.level, low, high))
    return pieces


class FacingIndex:
    """Metal edges grouped by axis and normal, sorted by level for range lookups."""

    def __init__(self, metal_edges):
        self.groups = {}
        grouped = defaultdict(list)
        for edge in metal_edges:
            grouped[(edge.axis, edge.sign)].append(edge)
        for key, edges in grouped.items():
            edges.sort(key=lambda edge: edge.level)
            self.groups[key] = ([edge.level for edge in edges], edges)

    def in_front(self, wide, reach):
        """Return (distance, edge) of every metal edge facing a wide edge closer than reach."""
        levels, edges = self.groups.get((wide.axis, -wide.sign), ([], []))
        if wide.sign > 0:
            first, last = bisect_right(levels, wide.level), bisect_left(levels, wide.level + reach)
        else:
            first, last = bisect_right(levels, wide.level - reach), bisect_left(levels, wide.level)
        found = []
        for edge in edges[first:last]:
            if edge.high > wide.low and edge.low < wide.high:
                found.append((abs(edge.level - wide.level), edge))
        return found


def facing_runs(wide, candidates):
    """Split a wide edge into stretches with a neighbour, each a list of (low, high, space to the nearest)."""
    cuts = {wide.low, wide.high}
    for _, edge in candidates:
        cuts.update(value for value in (edge.low, edge.high) if wide.low < value < wide.high)
    cuts = sorted(cuts)

    # pick the nearest edge over each elementary piece
    pieces = []
    for low, high in zip(cuts, cuts[1:]):
        covering = [(distance, edge) for distance, edge in candidates
                    if edge.low <= low and edge.high >= high]
        pieces.append((low, high, min(covering, key=lambda item: item[0]) if covering else None))

    # split the pieces into stretches with a neighbour all along
    stretches, current = [], []
    for low, high, nearest in pieces:
        if nearest is None:
            if current:
                stretches.append(current)
            current = []
        else:
            current.append((low, high, nearest[0]))
    if current:
        stretches.append(current)
    return stretches


def bottleneck(wide, stretch, run):
    """Return the Facing of a stretch: the least space that the neighbours keep over a run longer than run.

    The neighbours of a wide edge may change along it (a jog, a via pad), so the space that applies is the
    largest one over the window of the stretch, longer than run, in which that largest space is least.
    """
    best = None
    for first in range(len(stretch)):
        start, widest = stretch[first][0], 0
        for last in range(first, len(stretch)):
            widest = max(widest, stretch[last][2])
            if stretch[last][1] - start > run:
                if best is None or widest < best[0]:
                    best = (widest, first, last)
                break
    if best is None:
        return None

    # widen the window over the neighbours at that same space, for the run and place it prints
    space, first, last = best
    while first > 0 and stretch[first - 1][2] == space:
        first -= 1
    while last + 1 < len(stretch) and stretch[last + 1][2] == space:
        last += 1
    low, high = stretch[first][0], stretch[last][1]
    middle_along = (low + high) / 2
    middle_across = wide.level + wide.sign * space / 2
    where = (middle_across, middle_along) if wide.axis == 0 else (middle_along, middle_across)
    return Facing(space, high - low, where)


def rule_result(cell_name, rule, metal, metal_edges, index, label):
    """Return the least margin of one rule over every wide edge of one metal."""
    limit = (f"space >= {microns(rule.space)} um beside width > {microns(rule.width)} um "
             f"over run > {microns(rule.run)} um")
    wide_region = wide_part(metal, rule.width)
    if wide_region.is_empty():
        worst = f"no {rule.metal} line wider than {microns(rule.width)} um"
        return Result(cell_name, rule.name, worst, limit, True)

    # measure every run of a wide edge that is long enough, and keep the least margin
    least = None
    for wide in wide_edges(metal_edges, wide_region, label):
        for stretch in facing_runs(wide, index.in_front(wide, rule.reach)):
            facing = bottleneck(wide, stretch, rule.run)
            if facing is None:
                continue
            key = (facing.space, facing.where[0], facing.where[1])
            if least is None or key < (least.space, least.where[0], least.where[1]):
                least = facing
    if least is None:
        return Result(cell_name, rule.name, f"no neighbour within {microns(rule.reach)} um over a run above "
                      f"{microns(rule.run)} um", limit, True)
    margin = least.space - rule.space
    worst = f"{microns(margin)} um (space {microns(least.space)} um over {microns(least.run)} um)"
    return Result(cell_name, rule.name, worst, limit, margin >= 0, point_text(*least.where))


def check(cell):
    """Return one result for each wide-line spacing rule of one cell, a CellLayout or a GDS path."""
    if not isinstance(cell, CellLayout):
        cell = CellLayout(cell)

    # Notches count like spaces between shapes. A wide edge is measured against every facing edge of the
    # merged metal, its own shape's included, as the kit's deck does.
    results = []
    prepared = {}
    for rule in RULES:
        if rule.metal not in prepared:
            label = f"{cell.path}: {rule.metal}"
            metal = cell.region(rule.metal)
            edges = manhattan_edges(metal, label)
            prepared[rule.metal] = (metal, edges, FacingIndex(edges), label)
        metal, edges, index, label = prepared[rule.metal]
        results.append(rule_result(cell.name, rule, metal, edges, index, label))
    return results
