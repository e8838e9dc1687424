# npn13G2 emitter size check

import math
import re
from collections import Counter

import klayout.db as db

from .guard_ring import whole_parameter
from .layout import CheckError, Result, microns, point_text

MODEL = "npn13g2"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LENGTH = re.compile(r"([+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", re.IGNORECASE)
LIMIT = "Nx, le and we of every npn13G2 as in the schematic, within 1 nm"

# The PCell draws the emitter symmetric about its origin on the 1 nm grid, so it rounds half of le and we
# (le = 0.905u is drawn 906 nm long) and a drawn size may differ from the schematic's by 1 nm.
ROUNDING = 1


def length_nm(element, key):
    """Return a length parameter of a schematic element in whole nm, or fail."""
    text = element.parameters.get(key)
    if text is None:
        # The model's defaults (le = 0.96u, we = 0.12u) differ from the PCell's, so a missing size is refused.
        raise CheckError(f"line {element.line}: {element.name} gives no {key}, so its drawn size cannot be compared")
    match = LENGTH.fullmatch(text)
    if match is None:
        raise CheckError(f"line {element.line}: {element.name} has {key}={text}, not a length")
    nm = float(match[1]) * SCALES[match[2].lower()] * 1e9
    if not math.isfinite(nm) or nm <= 0 or abs(nm - round(nm)) > 1e-3:
        raise CheckError(f"line {element.line}: {element.name} has {key}={text}, not a positive whole number of nm")
    return round(nm)


def size_text(size):
    if size[0] == "odd":
        return size[1]
    emitters, length, width = size
    return f"Nx={emitters} le={microns(length)}u we={microns(width)}u"


def drawn_sizes(cell):
    """Return (size, centre) of every TRANS polygon and the centres of EmWind that lies in no TRANS."""
    windows = cell.region("EmWind")
    drawn = []
    for polygon in cell.region("TRANS").each():
        inside = db.Region(polygon)
        centre = (polygon.bbox().center().x, polygon.bbox().center().y)
        sizes = []
        for window in windows.interacting(inside).each():
            if not (db.Region(window) - inside).is_empty():
                sizes.append("EmWind across the TRANS edge")
            elif not window.is_box():
                sizes.append("EmWind that is not a rectangle")
            else:
                box = window.bbox()
                sizes.append((min(box.width(), box.height()), max(box.width(), box.height())))
        odd = [size for size in sizes if isinstance(size, str)]
        if odd:
            drawn.append((("odd", odd[0]), centre))
        elif not sizes:
            drawn.append((("odd", "TRANS without EmWind"), centre))
        elif len(set(sizes)) > 1:
            drawn.append((("odd", "emitters of unequal size in one TRANS"), centre))
        else:
            width, length = sizes[0]
            drawn.append(((len(sizes), length, width), centre))
    stray = [(window.bbox().center().x, window.bbox().center().y)
             for window in (windows - windows.interacting(cell.region("TRANS"))).each()]
    return drawn, stray


def schematic_sizes(schematic):
    """Return the (Nx, le, we) of every npn13G2 of the schematic, counted with m."""
    wanted = Counter()
    for element in schematic.devices:
        if element.model != MODEL:
            continue
        size = (whole_parameter(element, "nx", 1), length_nm(element, "le"), length_nm(element, "we"))
        wanted[size] += whole_parameter(element, "m", 1)
    return wanted


def _matching(size, wanted):
    """Return the schematic size that a drawn size stands for, or the drawn size when none is within the rounding."""
    if size[0] == "odd":
        return size
    close = [other for other in wanted if other[0] == size[0]
             and abs(other[1] - size[1]) <= ROUNDING and abs(other[2] - size[2]) <= ROUNDING]
    if not close:
        return size
    return min(close, key=lambda other: (abs(other[1] - size[1]) + abs(other[2] - size[2]), other))


def _deviation(size, wanted):
    """Return how far a drawn size lies from the nearest size the schematic asks for."""
    if size[0] == "odd" or not wanted:
        return math.inf
    return min(abs(size[0] - other[0]) * 10**6 + abs(size[1] - other[1]) + abs(size[2] - other[2]) for other in wanted)


def check(cell, schematic):
    """Check that the emitters of every drawn npn13G2 have the sizes of the schematic's instances."""
    drawn, stray = drawn_sizes(cell)
    wanted = schematic_sizes(schematic)
    drawn = [(_matching(size, wanted), centre) for size, centre in drawn]
    found = Counter(size for size, _ in drawn)
    if stray:
        first = min(stray, key=lambda point: (point[1], point[0]))
        return [Result(cell.name, "emitter", f"{len(stray)} EmWind outside every TRANS", LIMIT, False, point_text(*first))]
    if not found and not wanted:
        return [Result(cell.name, "emitter", "no npn13G2 in the layout or the schematic", LIMIT, True, "")]
    if found == wanted:
        sizes = "; ".join(f"{count} with {size_text(size)}" for size, count in sorted(found.items()))
        return [Result(cell.name, "emitter", f"{sum(found.values())} npn13G2 as in the schematic: {sizes}", LIMIT, True, "")]

    # report the drawn size farthest from the schematic's, at its first device
    extra = found - wanted
    if extra:
        size = max(extra, key=lambda item: (_deviation(item, wanted), str(item)))
        first = min((centre for drawn_size, centre in drawn if drawn_size == size), key=lambda point: (point[1], point[0]))
        text = f"{found[size]} drawn with {size_text(size)}, the schematic has {wanted[size]}"
        return [Result(cell.name, "emitter", text, LIMIT, False, point_text(*first))]
    size = min(wanted - found, key=str)
    text = f"{found[size]} drawn with {size_text(size)}, the schematic has {wanted[size]}"
    return [Result(cell.name, "emitter", text, LIMIT, False, "")]
