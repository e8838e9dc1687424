# Wide-line spacing case layouts

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "wide_metal_drc"
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def above(line, space, length, width, start=None):
    """Return a neighbour above a line (x0, y0, x1, y1) at a space, starting at start or the line's left end."""
    start = line[0] if start is None else start
    return (start, line[3] + space, start + length, line[3] + space + width)


def below(line, space, length, width):
    return (line[0], line[1] - space - width, line[0] + length, line[1] - space)


def right(line, space, length, width):
    return (line[2] + space, line[1], line[2] + space + width, line[1] + length)


def left(line, space, length, width):
    return (line[0] - space - width, line[1], line[0] - space, line[1] + length)


def space_pair(metal, line, place, space, length, width):
    return [(metal, line), (metal, place(line, space, length, width))]


def cases():
    """Return every case as (metal, (x0, y0, x1, y1) in nm) boxes in drawing order."""
    found = {}

    # Metal1 beside a 0.31 um line, the neighbour offset so that only part of it runs along the line
    wide = (0, 0, 3000, 310)
    found["m1e_219"] = [("Metal1", wide), ("Metal1", above(wide, 219, 2000, 200, start=1990))]
    found["m1e_221"] = [("Metal1", wide), ("Metal1", above(wide, 221, 2000, 200, start=1990))]
    found["m1e_220"] = [("Metal1", wide), ("Metal1", above(wide, 220, 2000, 200, start=1990))]
    found["m1e_run_099"] = [("Metal1", wide), ("Metal1", above(wide, 200, 2000, 200, start=2010))]
    found["m1e_run_100"] = [("Metal1", wide), ("Metal1", above(wide, 200, 2000, 200, start=2000))]
    found["m1e_width_300"] = space_pair("Metal1", (0, 0, 3000, 300), above, 200, 3000, 200)

    # Metal2 to Metal5 beside a 0.4 um line, each facing another way
    places = {"Metal2": below, "Metal3": right, "Metal4": left, "Metal5": above}
    for number, (metal, place) in enumerate(places.items(), start=2):
        line = (0, 0, 3000, 400) if place in (above, below) else (0, 0, 400, 3000)
        for space in (239, 241):
            found[f"m{number}e_{space}"] = space_pair(metal, line, place, space, 1500, 200)

    # the 0.6 um rule on Metal1 and Metal3, and a width and a run of exactly 10 um on Metal1
    block = (0, 0, 10010, 10010)
    for space in (590, 610):
        found[f"m1f_{space}"] = space_pair("Metal1", block, above, space, 10010, 500)
        found[f"m3f_{space}"] = space_pair("Metal3", block, right, space, 10010, 500)
    found["m1f_width_1000"] = space_pair("Metal1", (0, 0, 10010, 10000), above, 590, 10010, 500)
    found["m1f_run_1000"] = space_pair("Metal1", block, above, 590, 10000, 500)

    # TopMetal2 beside a 5.01 um line over a 50.01 um run
    strap = (0, 0, 50010, 5010)
    for space in (4990, 5010):
        found[f"tm2_{space}"] = space_pair("TopMetal2", strap, below, space, 50010, 2000)

    # two violations of unequal size on Metal2, the nearer on either side, drawn in either order
    line = (0, 0, 400, 3000)
    for side, (near, far) in {"left": (left, right), "right": (right, left)}.items():
        near_box, far_box = near(line, 230, 3000, 200), far(line, 235, 3000, 200)
        found[f"order_{side}_near_first"] = [("Metal2", near_box), ("Metal2", line), ("Metal2", far_box)]
        found[f"order_{side}_far_first"] = [("Metal2", far_box), ("Metal2", line), ("Metal2", near_box)]

    # a notch between a wide and a narrow arm of one U-shaped piece of Metal1
    found["notch"] = [("Metal1", (0, 0, 310, 2500)), ("Metal1", (0, 0, 710, 200)), ("Metal1", (510, 0, 710, 2500))]

    # a Metal1 line that is wide over part of its length, with a neighbour along all of it
    for stretch in (800, 1200):
        found[f"narrowing_{stretch}"] = [("Metal1", (0, 0, stretch, 310)), ("Metal1", (stretch, 0, 2800, 200)),
                                         ("Metal1", (0, -400, 2800, -200))]

    # a near neighbour over too short a run and a farther one over a long run, along one edge
    line = (0, 0, 4000, 310)
    found["two_neighbours"] = [("Metal1", line), ("Metal1", above(line, 200, 900, 200)),
                               ("Metal1", above(line, 210, 2000, 200, start=1100))]

    # a near neighbour in front of a far one, over the whole line and over a run of exactly 1 um
    found["shadow_long"] = [("Metal1", line), ("Metal1", above(line, 50, 4000, 160)),
                            ("Metal1", above(line, 390, 4000, 200))]
    found["shadow_short"] = [("Metal1", line), ("Metal1", above(line, 50, 1000, 160, start=1500)),
                             ("Metal1", above(line, 390, 4000, 200))]

    # a neighbour that steps 10 nm away half way along, over runs that together pass 1 um or stay under it
    jogs = {"jog": ("Metal1", (0, 0, 3000, 310), 990), "jog_m2": ("Metal2", (0, 0, 3000, 400), 990),
            "jog_short": ("Metal1", (0, 0, 3000, 310), 490)}
    for name, (metal, line, length) in jogs.items():
        found[name] = [(metal, line), (metal, above(line, 200, length, 200)),
                       (metal, above(line, 210, length, 200, start=length))]

    # two wide lines, narrow lines only, one wide line alone, and Metal2 lines close beside a wide Metal1 line
    found["both_wide"] = space_pair("Metal1", wide, above, 219, 3000, 310)
    found["both_wide_m3"] = space_pair("Metal3", (0, 0, 400, 3000), right, 239, 3000, 400)
    found["no_wide"] = space_pair("Metal1", (0, 0, 3000, 200), above, 200, 3000, 200)
    found["alone"] = [("Metal1", wide)]
    found["two_metals"] = [("Metal1", wide), ("Metal2", (0, 410, 3000, 610)), ("Metal2", (0, -200, 3000, 0))]
    return found


def write(name, folder):
    """Write one case as a GDS file with one top cell named after the case, and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for metal, box in cases()[name]:
        top.shapes(layout.layer(*METALS[metal])).insert(db.Box(*box))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main(arguments):
    folder = Path(arguments[0]) if arguments else FOLDER
    for name in cases():
        print(f"wide metal cases: {write(name, folder)}")


if __name__ == "__main__":
    main(sys.argv[1:])
