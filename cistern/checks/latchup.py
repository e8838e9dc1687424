# LU.b substrate tie distance

import heapq

import numpy as np

import klayout.db as db

from .layout import UM, CheckError, Result, microns, point_text

RULE = "LU.b"
LIMIT_NM = 20 * UM
LIMIT_TEXT = f"<= {microns(LIMIT_NM)} um"

# Refine each N+ rectangle until its bound lies within this of the figure, in nm
TOLERANCE_NM = 0.5

# Refuse to refine one rectangle further than this many boxes
MAX_BOXES = 200_000


def check(cell, nets, schematic):
    """Return the LU.b line of one cell: the farthest N+ Activ point from a substrate tie."""
    n_plus = cell.n_activ()
    if n_plus.is_empty():
        return [Result(cell.name, RULE, "no N+ Activ outside an NWell", LIMIT_TEXT, True)]

    # find the substrate nets in the layout
    if not schematic.substrate_nets:
        return [failure(cell, "no tie", "the schematic has no substrate net, so no p+ Activ counts as a tie")]
    found = {name: nets.named(name) for name in sorted(schematic.substrate_nets)}
    missing = [name for name, pieces in found.items() if not pieces]
    if missing:
        return [failure(cell, "no tie", f"no layout label carries substrate net {', '.join(missing)}")]

    # keep the p+ Activ outside every NWell that lies on a substrate net
    on_substrate = db.Region()
    for pieces in found.values():
        for net in pieces:
            on_substrate += nets.shapes(net, "pdiff")
    ties = on_substrate & cell.p_activ()
    ties.merge()
    if ties.is_empty():
        names = ", ".join(found)
        return [failure(cell, "no tie", f"no p+ Activ outside an NWell lies on substrate net {names}")]

    distance, x, y = farthest_point(rectangles(cell, n_plus), tie_edges(ties))
    passed = distance <= LIMIT_NM
    return [Result(cell.name, RULE, f"{microns(distance)} um", LIMIT_TEXT, passed, point_text(x, y))]


def failure(cell, worst, reason):
    return Result(cell.name, RULE, f"{worst}: {reason}", LIMIT_TEXT, False)


def rectangles(cell, region):
    """Cut a Manhattan region into rectangles, as rows (left, bottom, right, top) in nm."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            box = polygon.bbox()
            raise CheckError(f"{cell.path}: N+ Activ near {point_text(box.center().x, box.center().y)} "
                             "is not Manhattan, and LU.b measures Manhattan N+ only")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float)


def tie_edges(ties):
    """Return every edge of the tie polygons as rows (x1, y1, x2, y2) in nm."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(rows, dtype=float)


def distances(points, edges):
    """Return the distance from each point to each edge, points along the first axis."""
    px, py = points[:, 0, None], points[:, 1, None]
    ax, ay, bx, by = edges.T
    dx, dy = bx - ax, by - ay
    along = np.clip(((px - ax) * dx + (py - ay) * dy) / (dx * dx + dy * dy), 0.0, 1.0)
    return np.hypot(px - (ax + along * dx), py - (ay + along * dy))


def box_gaps(box, edges):
    """Return the gap between a box and the bounding box of each edge, a lower bound of their distance."""
    left, bottom, right, top = box
    low_x, high_x = np.minimum(edges[:, 0], edges[:, 2]), np.maximum(edges[:, 0], edges[:, 2])
    low_y, high_y = np.minimum(edges[:, 1], edges[:, 3]), np.maximum(edges[:, 1], edges[:, 3])
    gap_x = np.maximum(0.0, np.maximum(low_x - right, left - high_x))
    gap_y = np.maximum(0.0, np.maximum(low_y - top, bottom - high_y))
    return np.hypot(gap_x, gap_y)


def corners(box):
    left, bottom, right, top = box
    return np.array([(left, bottom), (right, bottom), (left, top), (right, top)])


def farthest_point(boxes, edges):
    """Return (distance, x, y) of the point of the boxes farthest from the nearest edge.

    Each box is refined branch and bound. The distance to one edge is convex, so its
    largest value on a box is at a corner, and the least of those corner maxima over
    the edges bounds the distance to the ties anywhere in the box.
    """
    # bound every rectangle from its centre, which any edge limits to a finite window
    centres = np.column_stack(((boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2))
    half_diagonals = np.hypot(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1]) / 2
    centre_distances = np.concatenate([distances(centres[start:start + 64], edges).min(axis=1)
                                       for start in range(0, len(centres), 64)])
    outer_bounds = centre_distances + half_diagonals

    # take the rectangles with the largest bound first, so that the rest are mostly skipped
    best = (-1.0, 0.0, 0.0)
    for index in np.argsort(-outer_bounds):
        if outer_bounds[index] <= best[0] + TOLERANCE_NM:
            break
        box = tuple(boxes[index])
        window = edges[box_gaps(box, edges) <= outer_bounds[index] + 1.0]
        best = refine(box, window, best)
    return best


def refine(box, edges, best):
    """Raise best to the farthest point of one rectangle by branch and bound."""
    corner_distances = distances(corners(box), edges)
    best = improve(best, corners(box), corner_distances)
    bound = corner_distances.max(axis=0).min()
    queue = [(-bound, 0, box, edges)]
    count = 0
    pushed = 0
    while queue:
        negative_bound, _, box, edges = heapq.heappop(queue)
        if -negative_bound <= best[0] + TOLERANCE_NM:
            break
        count += 1
        if count > MAX_BOXES:
            raise CheckError(f"LU.b refinement near {point_text(box[0], box[1])} did not settle "
                             f"within {MAX_BOXES} boxes")

        # measure the corners of both ways to halve the box
        left, bottom, right, top = box
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        points = np.array([(left, bottom), (right, bottom), (left, top), (right, top),
                           (middle_x, bottom), (middle_x, top), (left, middle_y), (right, middle_y),
                           (middle_x, middle_y)])
        point_distances = distances(points, edges)
        best = improve(best, points[4:], point_distances[4:])
        halves = {
            "x": [((left, bottom, middle_x, top), (0, 4, 2, 5)), ((middle_x, bottom, right, top), (4, 1, 5, 3))],
            "y": [((left, bottom, right, middle_y), (0, 1, 6, 7)), ((left, middle_y, right, top), (6, 7, 2, 3))],
        }
        bounds = {axis: [point_distances[list(picks)].max(axis=0).min() for _, picks in pair]
                  for axis, pair in halves.items()}

        # split where the larger half bound falls most, or across the longer side on a tie
        wider = right - left >= top - bottom
        axis = min(("x", "y"), key=lambda name: (max(bounds[name]), (name == "x") != wider))
        for (half, _), half_bound in zip(halves[axis], bounds[axis]):
            if half_bound > best[0] + TOLERANCE_NM:
                near = edges[box_gaps(half, edges) <= half_bound + 1.0]
                pushed += 1
                heapq.heappush(queue, (-half_bound, pushed, half, near))
    return best


def improve(best, points, point_distances):
    nearest = point_distances.min(axis=1)
    index = int(np.argmax(nearest))
    if nearest[index] > best[0]:
        return (float(nearest[index]), float(points[index][0]), float(points[index][1]))
    return best
