# npn array and substrate ring tests

import tomllib
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import klayout.db as db
from laygo2.object.physical import Instance

from cistern import build
from cistern.primitives.centroid import centroid, centroid_pattern, grid_size
from cistern.primitives.npn_array import NpnArrayError, array_pattern, draw_npn_array, npn_array_template
from cistern.primitives.substrate_ring import RingError, check_ring, ring_elements
from conftest import load_generator

ROOT = Path(__file__).resolve().parent.parent
CELL = tomllib.loads((ROOT / "cells" / "npn_1to8.toml").read_text())


def unit_positions(elements):
    """Return the PCell origins of each letter's units, keyed A, B and D."""
    found = {}
    for name, element in elements.items():
        if isinstance(element, Instance) and element.cellname == "npn13G2":
            found.setdefault(name[1], []).append(tuple(int(v) for v in element.xy))
    return found


def mean(points):
    return tuple(Fraction(sum(axis), len(points)) for axis in zip(*points))


def test_npn_1to8_counts_and_centroid():
    print("npn array: drawing npn_1to8 from its parameter file")
    elements, pins, _, full = draw_npn_array(**build.npn_array_params(CELL))
    units = unit_positions(elements)
    assert {letter: len(points) for letter, points in units.items()} == {"A": 1, "B": 8, "D": 16}
    assert full == ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"]

    print("npn array: Q1 and Q2 share one centroid, and Q1 sits at the array centre")
    assert mean(units["A"]) == mean(units["B"])
    assert mean(units["A"]) == mean(units["A"] + units["B"] + units["D"])

    print("npn array: one port per terminal and the substrate")
    assert sorted(pins) == sorted(["c1", "b1", "e1", "c2", "b2", "e2", "sub"])


@pytest.mark.parametrize("units", [(2, 8), (4, 8), (8, 8), (16, 128), (1, 2), (3, 6)])
def test_centroid_pattern_holds_for_other_ratios(units):
    print(f"centroid: {units[0]}:{units[1]}")
    pattern = array_pattern(units, "centroid", 1)
    assert sum(row.count("A") for row in pattern) == units[0]
    assert sum(row.count("B") for row in pattern) == units[1]
    assert centroid(pattern, "A") == centroid(pattern, "B")


def test_grid_size_is_smallest_and_keeps_a_centre():
    print("centroid: grid sizes")
    assert grid_size(9, True) == (3, 3)
    assert grid_size(16, False) == (4, 4)
    assert grid_size(144, False) == (12, 12)
    assert grid_size(3, True) == (1, 3)
    assert grid_size(8, False) == (3, 3)
    rows, columns = grid_size(10, True)
    assert rows % 2 and columns % 2 and rows * columns >= 10


BAD_PARAMETERS = {
    "zero units": ({"units": (0, 8)}, "positive whole number"),
    "negative units": ({"units": (1, -8)}, "positive whole number"),
    "units not whole": ({"units": (1, 8.0)}, "positive whole number"),
    "both odd, cannot be centred": ({"units": (1, 1)}, "cannot be centred"),
    "ratio not 1:N": ({"units": (2, 3)}, "does not fit 1:N"),
    "given pattern off centre": ({"units": (1, 2), "pattern": ["ABB"]}, "cannot be centred"),
    "given pattern with another ratio": ({"units": (1, 8), "pattern": ["BBB", "BAB", "BBD"]}, "does not fit the pattern"),
    "ragged pattern": ({"units": (1, 2), "pattern": ["BAB", "B"]}, "same, non-zero length"),
    "negative dummy rings": ({"units": (1, 8), "dummy_rings": -1}, "dummy rings"),
    "unknown pattern": ({"units": (1, 8), "pattern": "spiral"}, "pattern must be"),
}


@pytest.mark.parametrize("case", BAD_PARAMETERS)
def test_bad_parameters_raise(case):
    params, message = BAD_PARAMETERS[case]
    print(f"npn array: refusing {case}")
    with pytest.raises(NpnArrayError, match=message):
        npn_array_template().generate(name="bad", params=params)


def test_given_pattern_is_drawn_as_given():
    print("npn array: a given centred pattern")
    pattern = ["BAB"]
    elements, _, _, full = draw_npn_array(units=(1, 2), pattern=pattern, dummy_rings=1)
    assert full == ["DDDDD", "DBABD", "DDDDD"]
    units = unit_positions(elements)
    assert mean(units["A"]) == mean(units["B"])


def test_bad_cell_file_writes_nothing(tmp_path):
    print("build: a bad parameter file fails and leaves no GDS")
    text = (ROOT / "cells" / "npn_1to8.toml").read_text().replace("units = [1, 8]", "units = [1, 1]")
    source = tmp_path / "bad.toml"
    source.write_text(text)
    target = tmp_path / "bad.gds"
    assert build.main([str(source), str(target)]) == 1
    assert not target.exists()
    assert not list(tmp_path.glob("*.gds"))

    print("build: a garbled parameter file fails too")
    source.write_text("units = [1, 8")
    assert build.main([str(source), str(target)]) == 1
    assert not target.exists()


def test_sample_cell_gds_has_units_labels_and_ring(tmp_path):
    print("build: npn_1to8 written to GDS")
    target = tmp_path / "npn_1to8.gds"
    assert build.main([str(ROOT / "cells" / "npn_1to8.toml"), str(target)]) == 0
    layout = db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    assert top.name == "npn_1to8"
    assert sum(1 for _ in top.each_inst()) == 25

    print("build: every port is labelled on its metal's text layer")
    labels = set()
    for number in (8, 10):
        index = layout.find_layer(number, 25)
        labels.update(shape.text.string for shape in top.shapes(index).each())
    assert labels == {"c1", "b1", "e1", "c2", "b2", "e2", "sub"}

    print("build: the substrate ring is closed around everything else")
    ring = db.Region(top.shapes(layout.find_layer(1, 0)))
    assert ring.count() >= 1
    polygons = list(ring.merged().each())
    assert [polygon.holes() for polygon in polygons] == [1]
    inner = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    units = db.Region(top.begin_shapes_rec(layout.find_layer(26, 0)))
    buses = db.Region(top.shapes(layout.find_layer(10, 0)))
    assert not units.is_empty() and not buses.is_empty()
    assert (units - inner).is_empty()
    assert (buses - inner).is_empty()


def test_ring_limits():
    print("ring: width and contact pitch at and just past their limits")
    box = np.array([[0, 0], [10000, 10000]])
    check_ring(box, 300, 340)
    with pytest.raises(RingError, match="ring width"):
        check_ring(box, 295, 340)
    with pytest.raises(RingError, match="contact pitch"):
        check_ring(box, 300, 335)
    with pytest.raises(RingError, match="enclosed box"):
        check_ring(np.array([[0, 0], [0, 10000]]), 780, 360)
    with pytest.raises(RingError, match="enclosed box"):
        check_ring(np.array([[10000, 0], [0, 10000]]), 780, 360)


def test_ring_contacts_follow_the_pitch():
    print("ring: contacts lie on the centre line of each side at the given pitch")
    box = np.array([[0, 0], [10000, 6000]])
    elements, pins, outer = ring_elements(box, 780, 500, "sub")
    contacts = [element.bbox for name, element in elements.items() if name.startswith("cont_")]
    bottom = sorted(int(c[0][0]) for c in contacts if c[0][1] < 0)
    assert len(bottom) > 10
    assert set(np.diff(bottom)) == {500}
    assert all(c[1][0] - c[0][0] == 160 and c[1][1] - c[0][1] == 160 for c in contacts)
    assert outer.tolist() == [[-780, -780], [10780, 6780]]
    assert pins["sub"].netname == "sub"


@pytest.mark.parametrize("units", [(1, 8), (1, 2), (4, 4), (2, 8), (3, 6), (1, 12), (16, 128)])
def test_schematic_generator_counts_the_same_dummies(units):
    print(f"npn array: layout and schematic generator agree on the dummies of {units[0]}:{units[1]}")
    generator = load_generator()
    full = array_pattern(units, "centroid", 1)
    drawn = sum(row.count("D") for row in full)
    assert drawn == generator.dummy_count(list(units), 1) + generator.inner_dummy_count(list(units))
    assert (len(full) - 2, len(full[0]) - 2) == generator.grid_shape(list(units))


# Changes to npn_1to8.toml, and whether the builder draws the cell they give
AGREEMENT_CASES = {
    "units [1, 1]": ("units = [1, 1]", False),
    "units [1, 3]": ("units = [1, 3]", False),
    "units [3, 9]": ("units = [3, 9]", False),
    "units [1, 2]": ("units = [1, 2]", True),
    "units [3, 6]": ("units = [3, 6]", True),
    "units [2, 3]": ("units = [2, 3]", False),
    "units [8]": ("units = [8]", False),
    "units [1, 2, 4]": ("units = [1, 2, 4]", False),
    "units [0, 8]": ("units = [0, 8]", False),
    "units [true, 8]": ("units = [true, 8]", False),
    "no dummy ring": ("dummy_rings = 0", True),
    "negative dummy rings": ("dummy_rings = -1", False),
    "dummy rings true": ("dummy_rings = true", False),
    "unknown key": ("dummy_ring_count = 2", False),
    "other emitter length": ('le = "1.8u"', False),
    "other model": ('model = "nokit"', False),
    "given pattern": ('pattern = ["BBB", "BAB", "BBB"]', True),
}
GIVEN_PATTERN_MISS = pytest.mark.xfail(
    strict=True, reason="the schematic generator lists no dummies of a given pattern, so it refuses one that the builder draws"
)


@pytest.mark.parametrize("case", [pytest.param(case, marks=GIVEN_PATTERN_MISS) if case == "given pattern" else case
                                  for case in AGREEMENT_CASES])
def test_builder_and_schematic_refuse_alike(case, tmp_path):
    change, drawn = AGREEMENT_CASES[case]
    key = change.split(" = ")[0]
    lines = (ROOT / "cells" / "npn_1to8.toml").read_text().splitlines()
    replaced = [change if line.split(" = ")[0] == key else line for line in lines]
    text = "\n".join(replaced if replaced != lines else [*lines, change]) + "\n"
    source = tmp_path / "cell.toml"
    source.write_text(text)
    config = tomllib.loads(text)

    try:
        params = build.npn_array_params(config)
        array_pattern(params["units"], params["pattern"], params["dummy_rings"])
        built = True
    except NpnArrayError as error:
        built = False
        print(f"check: {case}: builder refuses: {error}")
    generator = load_generator()
    try:
        generator.schematic(generator.read_cell(source), source)
        written = True
    except generator.CellFileError as error:
        written = False
        print(f"check: {case}: schematic generator refuses: {error}")
    assert (built, written) == (drawn, drawn)
