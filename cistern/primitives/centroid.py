# Common-centroid unit patterns

from fractions import Fraction

DUMMY = "D"


class PatternError(ValueError):
    """A unit pattern that cannot be drawn as asked."""


def grid_size(total, needs_centre):
    """Return the (rows, columns) grid that holds total units.

    The grid is as near square as it can be (the least longer side), then the
    smallest, then wider than tall. needs_centre asks for odd rows and
    columns, so that the grid has a centre cell for a device with an odd unit
    count. Cells that no unit takes become inner dummies.
    """
    if not isinstance(total, int) or total <= 0:
        raise PatternError(f"a grid needs a positive number of units, not {total!r}")
    best = None
    for rows in range(1, total + 1):
        if needs_centre and rows % 2 == 0:
            continue
        columns = -(-total // rows)
        if needs_centre and columns % 2 == 0:
            columns += 1
        key = (max(rows, columns), rows * columns, -columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def check_counts(counts):
    """Fail unless every device has one letter and a positive unit count; return the devices with odd counts."""
    for letter, count in counts.items():
        if len(letter) != 1 or not letter.isalpha() or letter == DUMMY:
            raise PatternError(f"device letter '{letter}' must be one letter other than {DUMMY}")
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise PatternError(f"device {letter} needs a positive whole number of units, not {count!r}")
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        names = ", ".join(odd[:-1]) + f" and {odd[-1]}"
        raise PatternError(
            f"devices {names} have odd unit counts ({', '.join(str(counts[x]) for x in odd)}), "
            "and only one device can take the centre cell, so the pattern cannot be centred"
        )
    return odd


def centroid_pattern(counts):
    """Place the units of each device so that every device has its centroid at the centre.

    counts maps a device letter to its unit count. Every device takes cells in
    point-symmetric pairs; a device with an odd count also takes the centre
    cell, so at most one device may have an odd count. The pairs are dealt out
    from the centre in proportion to each device's share, so every device is
    spread over the whole array. Rows are returned top row first; cells that no
    device takes are dummies.
    """
    odd = check_counts(counts)
    rows, columns = grid_size(sum(counts.values()), needs_centre=bool(odd))
    return deal_centred(counts, rows, columns)


def deal_centred(counts, rows, columns):
    """Deal point-symmetric pairs of a rows x columns grid to the devices, from the centre out.

    A device with an odd count takes the centre cell, which needs odd rows and
    columns. Rows are returned top row first; cells left over are dummies.
    """
    odd = check_counts(counts)
    if odd and (rows % 2 == 0 or columns % 2 == 0):
        raise PatternError(
            f"device {odd[0]} has an odd unit count, so it needs the centre cell, and a grid of {rows} x {columns} "
            "has none"
        )
    if sum(counts.values()) > rows * columns:
        raise PatternError(f"{sum(counts.values())} units do not fit a grid of {rows} x {columns}")
    cells = [[DUMMY] * columns for _ in range(rows)]

    # Order cells by distance from the centre, then by angle, in mirrored pairs.
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(
        ((r, c) for r in range(rows) for c in range(columns)),
        key=lambda rc: ((rc[0] - centre[0]) ** 2 + (rc[1] - centre[1]) ** 2, rc[0], rc[1]),
    )
    pairs, seen = [], set()
    for r, c in order:
        mate = (rows - 1 - r, columns - 1 - c)
        if (r, c) in seen:
            continue
        seen.update({(r, c), mate})
        if mate == (r, c):
            cells[r][c] = odd[0] if odd else DUMMY
        else:
            pairs.append(((r, c), mate))

    # Deal pairs to the device furthest behind its share.
    wanted = {letter: count // 2 for letter, count in counts.items()}
    dealt = {letter: 0 for letter in counts}
    for pair in pairs:
        open_devices = [letter for letter in counts if dealt[letter] < wanted[letter]]
        if not open_devices:
            break
        letter = min(open_devices, key=lambda x: (Fraction(dealt[x], wanted[x]), x))
        dealt[letter] += 1
        for r, c in pair:
            cells[r][c] = letter
    return ["".join(row) for row in cells]


def unit_counts(pattern):
    """Return the unit count of each letter in a pattern (dummies left out)."""
    counts = {}
    for row in pattern:
        for letter in row:
            if letter != DUMMY:
                counts[letter] = counts.get(letter, 0) + 1
    return counts


def centroid(pattern, letter):
    """Return the exact centroid (column, row from the top) of one letter's cells."""
    cells = [(c, r) for r, row in enumerate(pattern) for c, x in enumerate(row) if x == letter]
    if not cells:
        raise PatternError(f"pattern has no unit of device {letter}")
    return (Fraction(sum(c for c, _ in cells), len(cells)), Fraction(sum(r for _, r in cells), len(cells)))


def check_pattern(pattern, counts):
    """Fail unless a given pattern is rectangular, holds counts, and is centred."""
    if not pattern or not all(isinstance(row, str) for row in pattern):
        raise PatternError("a pattern is a list of rows, each a string of device letters")
    if len({len(row) for row in pattern}) != 1 or not pattern[0]:
        raise PatternError("every row of the pattern must have the same, non-zero length")
    letters = set("".join(pattern)) - {DUMMY}
    unknown = letters - set(counts)
    if unknown:
        raise PatternError(f"pattern holds letters {sorted(unknown)} that name no device")
    found = unit_counts(pattern)
    for letter, count in counts.items():
        if found.get(letter, 0) != count:
            raise PatternError(
                f"the ratio does not fit the pattern: device {letter} has {found.get(letter, 0)} units in it, "
                f"not {count}"
            )
    reference = None
    for letter in counts:
        point = centroid(pattern, letter)
        if reference is not None and point != reference[1]:
            raise PatternError(
                f"pattern cannot be centred: device {letter} has its centroid at {tuple(map(float, point))}, "
                f"device {reference[0]} at {tuple(map(float, reference[1]))}"
            )
        reference = reference or (letter, point)


def add_dummy_rings(pattern, rings):
    """Return the pattern inside the given number of rings of dummies."""
    if not isinstance(rings, int) or rings < 0:
        raise PatternError(f"dummy rings must be a whole number of 0 or more, not {rings!r}")
    width = len(pattern[0]) + 2 * rings
    edge = [DUMMY * width] * rings
    return edge + [DUMMY * rings + row + DUMMY * rings for row in pattern] + edge
