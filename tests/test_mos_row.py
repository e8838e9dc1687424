# MOS row and n-well ring templates

import re
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from cistern.build import build_mos_row_cell, main, mos_row_params
from cistern.primitives.mos_row import MosRowError, centroid_grid, draw_mos_row, interdigitated_grid
from cistern.primitives.nwell_ring import nwell_ring_elements, nwell_ring_template
from cistern.primitives.substrate_ring import RingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SAMPLES = ("hvp_mirror", "hvn_group")
LATCH_UP_NM = 20000

MIRROR = [
    {"name": "mi", "d": "mi", "g": "mi", "s": "vdd", "fingers": 1},
    {"name": "mo", "d": "mo", "g": "mi", "s": "vdd", "fingers": 4},
]


def raises(pattern):
    return pytest.raises(MosRowError, match=pattern)


def pmos(**changes):
    arguments = {"device": "sg13_hv_pmos", "w": 1000, "l": 1000, "transistors": MIRROR, "rows": 1, "ring_net": "vdd"}
    arguments.update(changes)
    return draw_mos_row(**arguments)


def layer(layout, cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module", params=SAMPLES)
def sample(request, tmp_path_factory):
    name = request.param
    print(f"building {name}")
    config = tomllib.loads((ROOT / "cells" / f"{name}.toml").read_text())
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    row = build_mos_row_cell(config, path)
    layout = db.Layout()
    layout.read(str(path))
    return name, config, row, layout, layout.top_cell()


# Patterns


def test_centroid_grid_mirror_has_input_in_the_centre():
    mirror = tomllib.loads((ROOT / "cells" / "bandgap_design.toml").read_text())["mirror"]
    rows = tomllib.loads((ROOT / "cells" / "hvp_mirror.toml").read_text())["rows"]
    inputs, outputs = mirror["input_units"] * mirror["ng"], mirror["output_units"] * mirror["ng"]
    grid = centroid_grid({"A": inputs, "B": outputs}, rows)
    print(f"mirror pattern of {inputs} and {outputs} fingers in {rows} rows", grid)

    # The input finger takes the centre cell and the outputs fill the rest, with no dummy
    columns = (inputs + outputs) // rows
    assert (inputs, rows * columns) == (1, inputs + outputs)
    expected = [["B"] * columns for _ in range(rows)]
    expected[rows // 2][columns // 2] = "A"
    assert grid == ["".join(row) for row in expected]


def test_centroid_grid_pair_is_symmetric():
    assert centroid_grid({"A": 2, "B": 2}, 1) == ["BAAB"]
    grid = centroid_grid({"A": 4, "B": 2}, 2)
    print("two rows", grid)
    assert "".join(grid).count("A") == 4 and "".join(grid).count("B") == 2
    assert all(grid[r][c] == grid[1 - r][len(grid[0]) - 1 - c] for r in range(2) for c in range(len(grid[0])))


def test_centroid_grid_odd_count_needs_odd_rows():
    with raises("odd finger count.*odd number of rows, not 2"):
        centroid_grid({"A": 1, "B": 4}, 2)


def test_interdigitated_grid_spreads_each_device():
    grid = interdigitated_grid({"A": 2, "B": 4}, 1)
    print("interdigitated", grid)
    assert grid == ["BABBAB"]


# Drawn rows


def test_sample_counts_and_centroid(sample):
    name, config, row, *_ = sample
    params = mos_row_params(config)
    pattern = row.params["full_pattern"]
    print(name, pattern)
    for letter, transistor in zip("ABCDEFG", params["transistors"]):
        assert "".join(pattern).count(letter) == transistor["fingers"]
        assert row.params["centroid_nm"][transistor["name"]] == pytest.approx(0, abs=1e-6)
    for line in pattern:
        assert line[0] == "D" and line[-1] == "D"


def test_sample_finger_count_in_gds(sample):
    name, config, row, layout, top = sample
    pattern = row.params["full_pattern"]
    instances = [instance for instance in top.each_inst()]
    print(name, len(instances), "finger instances")
    assert len(instances) == sum(len(line) for line in pattern)
    expected = {"hvp_mirror": "pmosHV", "hvn_group": "nmosHV"}[name]
    assert all(layout.cell(instance.cell_index).name.startswith(expected) for instance in instances)


def connected(layout, top, seed_layer, seed):
    """Return the Metal1 to Metal3 regions joined to a seed region through Via1 and Via2."""
    metals = {name: layer(layout, top, *numbers) for name, numbers in (("m1", (8, 0)), ("m2", (10, 0)), ("m3", (30, 0)))}
    cuts = {name: layer(layout, top, *numbers) for name, numbers in (("v1", (19, 0)), ("v2", (29, 0)))}
    reached = {name: db.Region() for name in metals}
    reached[seed_layer] = metals[seed_layer].interacting(seed)
    for _ in range(50):
        before = sum(region.area() for region in reached.values())
        reached["m2"] |= metals["m2"].interacting(cuts["v1"].interacting(reached["m1"]))
        reached["m1"] |= metals["m1"].interacting(cuts["v1"].interacting(reached["m2"]))
        reached["m3"] |= metals["m3"].interacting(cuts["v2"].interacting(reached["m2"]))
        reached["m2"] |= metals["m2"].interacting(cuts["v2"].interacting(reached["m3"]))
        for name in reached:
            reached[name] = reached[name].merged()
        if sum(region.area() for region in reached.values()) == before:
            return reached
    raise AssertionError("the net trace did not settle")


def test_dummy_gates_on_the_ring_net(sample):
    name, config, row, layout, top = sample
    ring_metal = layer(layout, top, 8, 0).interacting(ring_activ(layout, top))
    reached = connected(layout, top, "m1", ring_metal)
    contacts = layer(layout, top, 6, 0)
    poly = layer(layout, top, 5, 0)
    activ = layer(layout, top, 1, 0) - ring_activ(layout, top)
    gate_contacts = contacts & poly
    pattern = row.params["full_pattern"]
    dummies = ends = 0
    for polygon in poly.each():
        box = polygon.bbox()
        fingers = activ.interacting(db.Region(box))
        if fingers.is_empty():
            continue
        on_ring = not (gate_contacts & db.Region(box) & reached["m1"]).is_empty()
        dummies += on_ring
        # Find the row ends by the Activ left and right of each gate
        left = activ.interacting(db.Region(box.moved(-box.width() - 2000, 0)))
        right = activ.interacting(db.Region(box.moved(box.width() + 2000, 0)))
        if left.is_empty() or right.is_empty():
            ends += 1
            assert on_ring, f"{name}: the gate at {box} ends a row and is not on the ring net"
    print(name, dummies, "gates on the ring net,", ends, "row-end fingers")
    assert dummies == "".join(pattern).count("D")
    assert ends == 2 * len(pattern)


def ring_activ(layout, top):
    """Return the ring's Activ: the one Activ polygon with a hole."""
    rings = [polygon for polygon in layer(layout, top, 1, 0).each() if polygon.holes() > 0]
    assert len(rings) == 1, f"{len(rings)} closed Activ rings"
    return db.Region(rings[0])


def test_ring_closed_and_contacted(sample):
    name, config, row, layout, top = sample
    ring = ring_activ(layout, top)
    box = ring.bbox()
    hole = db.Region(box) - ring
    contacts = layer(layout, top, 6, 0) & ring
    print(name, "ring", box, contacts.count(), "contacts")
    metal = layer(layout, top, 8, 0) & ring
    assert (ring - metal).area() / ring.area() < 0.2
    for side in (db.Box(box.left, box.bottom, box.left + 1000, box.top), db.Box(box.right - 1000, box.bottom, box.right, box.top),
                 db.Box(box.left, box.bottom, box.right, box.bottom + 780), db.Box(box.left, box.top - 780, box.right, box.top)):
        inside = contacts & db.Region(side)
        assert inside.count() >= 10, f"{name}: side {side} has {inside.count()} contacts"

    # Every finger lies inside the ring
    fingers = layer(layout, top, 1, 0) - ring
    assert (fingers - hole).is_empty()


def test_ring_well_and_latch_up_distance(sample):
    name, config, row, layout, top = sample
    ring = ring_activ(layout, top)
    activ = layer(layout, top, 1, 0) - ring
    well = layer(layout, top, 31, 0)
    psd = layer(layout, top, 14, 0)
    if name == "hvp_mirror":
        # One n-well holds the ring and every P+ finger, and the ring is N+
        assert well.count() == 1
        assert (ring - well).is_empty() and (activ - well).is_empty()
        assert (ring & psd).is_empty()
        plus = activ & psd
    else:
        assert (ring - psd).is_empty()
        plus = activ - psd
    reach = ring.sized(LATCH_UP_NM)
    print(name, plus.count(), "active areas checked against the ring at", LATCH_UP_NM, "nm")
    assert not plus.is_empty()
    assert (plus - reach).is_empty()


def test_pins_on_metal(sample):
    name, config, row, layout, top = sample
    labels = {}
    for number in (8, 10, 30):
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            labels[shape.text.string] = number
    nets = {net for entry in config["transistor"] for net in (entry["d"], entry["g"], entry["s"])} | {config["ring_net"]}
    print(name, "labels", labels)
    assert set(labels) == nets
    assert labels[config["ring_net"]] == 8


# N-well ring


def test_nwell_ring_least_width():
    box = [[0, 0], [10000, 10000]]
    elements, pins, outer = nwell_ring_elements(box, 1000, 360, "vdd")
    assert "nwell" in elements and not any(key.startswith("psd") for key in elements)
    assert np.array_equal(outer, [[-1240, -1240], [11240, 11240]])
    with pytest.raises(RingError, match="at least 1000 nm.*NBL.a.*not 995"):
        nwell_ring_elements(box, 995, 360, "vdd")


def test_nwell_ring_template_needs_box():
    with pytest.raises(RingError, match="needs the box"):
        nwell_ring_template().generate(name="ring", params={})
    ring = nwell_ring_template().generate(name="ring", params={"box": [[0, 0], [5000, 5000]]})
    assert "vdd" in ring.pins


# Bad inputs


@pytest.mark.parametrize("changes, message", [
    ({"w": 290}, "290 nm is under 300 nm or off the 10 nm grid"),
    ({"w": 305}, "305 nm is under 300 nm or off the 10 nm grid"),
    ({"w": 1000.0}, "finger width must be whole nm"),
    ({"l": 395}, "length of 395 nm is under the kit's 400 nm"),
    ({"l": 1002}, "off the 5 nm grid"),
    ({"device": "sg13_hv_nmos", "l": 445, "ring_net": "sub"}, "under the kit's 450 nm"),
    ({"device": "nokit"}, "device must be one of"),
    ({"rows": 0}, "whole number of rows"),
    ({"rows": True}, "whole number of rows"),
    ({"dummies": 0}, "at least one dummy finger"),
    ({"rows": 2}, "odd finger count"),
    ({"pattern": ["ABBBBX"]}, "holds letters \\['X'\\]"),
    ({"pattern": ["ABBB"]}, "holds 3 fingers of transistor B, not its 4"),
    ({"pattern": ["ABBBBB"]}, "holds 5 fingers of transistor B, not its 4"),
    ({"pattern": ["ABB", "BB"], "rows": 2}, "same, non-zero length"),
    ({"pattern": "spiral"}, "pattern must be"),
    ({"ring_net": "v dd"}, "ring net must be a plain name"),
    ({"ring_width": 990}, "at least 1000 nm"),
    ({"transistors": []}, "needs a list of transistors"),
])
def test_bad_inputs(changes, message):
    with raises(message):
        pmos(**changes)


def test_least_finger_and_length_pass():
    drawn = pmos(w=300, l=400)
    assert drawn["pattern"] == ["DBBABBD"]
    drawn = pmos(device="sg13_hv_nmos", w=300, l=450, ring_net="sub", ring_width=780)
    assert "".join(drawn["pattern"]).count("B") == 4


@pytest.mark.parametrize("transistors, message", [
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}, {"name": "A", "d": "p", "g": "g", "s": "q", "fingers": 2}],
     "two transistors are named"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}, {"name": "b", "d": "x", "g": "g", "s": "y", "fingers": 2}],
     "on one set of nets"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}, {"name": "b", "d": "y", "g": "g", "s": "x", "fingers": 2}],
     "on one set of nets"),
    ([{"name": "a", "d": "x", "g": "g", "s": "x", "fingers": 2}], "drain and source on one net"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}, {"name": "b", "d": "X", "g": "g", "s": "z", "fingers": 2}],
     "differ only in case"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 0}], "positive whole number of fingers"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": True}], "positive whole number of fingers"),
    ([{"name": "a", "d": "x", "g": "g", "fingers": 2}], "has no 's'"),
    ([{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2, "m": 2}], "unknown keys m"),
    (["a"], "must be a table"),
])
def test_bad_transistors(transistors, message):
    with raises(message):
        pmos(transistors=transistors, rows=1)


def test_latch_up_distance_just_inside_and_past():
    many = [{"name": "a", "d": "x", "g": "g", "s": "vdd", "fingers": 40}]

    # Find by bisection the widest finger whose middle stays within 20 um of the ring
    low, high = 30000, 50000
    assert _fits(many, low) and not _fits(many, high)
    while high - low > 10:
        middle = (low + high) // 20 * 10
        low, high = (middle, high) if _fits(many, middle) else (low, middle)
    drawn = pmos(transistors=many, w=low, rows=1)
    (x0, y0), (x1, y1) = drawn["ring_box"]
    print("widest finger within the latch-up distance", low, "nm, ring box", drawn["ring_box"].tolist())
    layout = drawn["layout"]
    (_, activ_y0), (_, activ_y1) = layout.box(0, 20, "activ")
    middle_y = (activ_y0 + activ_y1) / 2
    assert min(middle_y - y0, y1 - middle_y) <= LATCH_UP_NM
    with raises("more than the 20 um of rule LU.a"):
        pmos(transistors=many, w=high, rows=1)


def _fits(transistors, width):
    try:
        pmos(transistors=transistors, w=width, rows=1)
    except MosRowError:
        return False
    return True


# Cell files


@pytest.mark.parametrize("case, message", [
    ("layout_mos_bad_narrow.toml", "under 300 nm"),
    ("layout_mos_bad_units_key.toml", "not in the design"),
    ("layout_mos_bad_design_and_width.toml", "comes from the design file"),
    ("layout_mos_bad_section.toml", "has no \\[nokit\\] table"),
    ("layout_mos_bad_split.toml", "does not split into 3 equal"),
    ("layout_mos_bad_unknown_key.toml", "unknown keys dumies"),
    ("layout_mos_bad_fine_length.toml", "w_um = 0.3004 um is not a whole number of nm"),
    ("layout_mos_bad_infinite_length.toml", "l_um must be a finite length in um, not inf"),
    ("layout_mos_bad_transistor_key.toml", "transistor m1 has unknown keys m"),
])
def test_bad_cell_files_write_nothing(case, message, tmp_path, capsys):
    gds = tmp_path / "cell.gds"
    assert main([str(CASES / case), str(gds)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert re.search(message, error)
    assert not gds.exists() and not gds.with_suffix(".partial.gds").exists()


def test_garbled_cell_file_writes_nothing(tmp_path):
    gds = tmp_path / "cell.gds"
    assert main([str(CASES / "layout_mos_bad_garbled.toml"), str(gds)]) == 1
    assert not gds.exists()


# Rings, names and rows found by the probe of the template


@pytest.mark.parametrize("width, pitch, good", [
    (780, 360, True), (785, 360, False), (790, 360, True),
    (780, 6000, True), (780, 6005, False),
    (4000, 360, True), (4010, 360, False),
])
def test_ring_width_and_pitch_limits(width, pitch, good):
    arguments = {"device": "sg13_hv_nmos", "w": 1000, "l": 1000, "ring_net": "sub", "ring_width": width,
                 "ring_contact_pitch": pitch, "transistors": [{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}]}
    print("ring", width, "nm wide, contacts every", pitch, "nm")
    if good:
        draw_mos_row(**arguments)
    else:
        with raises("multiple of 10 nm|more than 6 um from a contact"):
            draw_mos_row(**arguments)


def test_net_names_like_element_keys_keep_their_shapes():
    transistors = [{"name": "a", "d": "via_0_bottom_x", "g": "g", "s": "x", "fingers": 1},
                   {"name": "b", "d": "spine_x", "g": "g", "s": "x", "fingers": 1}]
    drawn = draw_mos_row(device="sg13_hv_nmos", w=1000, l=1000, transistors=transistors, ring_net="sub",
                         pattern="interdigitated")
    keys = drawn["elements"]
    spines = sorted(key for key in keys if key.startswith("spine:"))
    vias = [key for key in keys if key.startswith("spine_via:")]
    print("spines", spines, len(vias), "spine vias")
    assert spines == ["spine:g", "spine:spine_x", "spine:via_0_bottom_x", "spine:x"]
    assert len(vias) == 4


def test_ring_net_is_needed():
    with raises("needs the net of its ring"):
        draw_mos_row(device="sg13_hv_pmos", w=1000, l=1000, transistors=MIRROR)


def test_rows_of_only_dummies_refused():
    pair = [{"name": "a", "d": "x", "g": "g", "s": "y", "fingers": 2}, {"name": "b", "d": "z", "g": "g", "s": "y", "fingers": 2}]
    with raises("holds no transistor finger; use fewer rows"):
        pmos(transistors=pair, rows=5, pattern="interdigitated")
    with raises("holds no transistor finger"):
        pmos(transistors=pair, rows=2, pattern=["ABBA", "DDDD"])


def test_rows_share_one_pitch_so_the_centroid_holds_in_nm():
    drawn = pmos(transistors=[{"name": "mi", "d": "mi", "g": "mi", "s": "vdd", "fingers": 1},
                              {"name": "mo", "d": "mo", "g": "mi", "s": "vdd", "fingers": 8}], rows=3)
    origins = drawn["layout"].row_origin_y
    print("row origins", origins, "centroids", drawn["centroid_nm"])
    assert origins[1] - origins[0] == origins[2] - origins[1]
    assert drawn["centroid_nm"] == {"mi": 0, "mo": 0}


# Finger counts, rows and pattern of rows that the template draws
LISTED_CASES = [
    ({"a": 4, "b": 4}, 1, "centroid"),
    ({"a": 7, "b": 4}, 3, "centroid"),
    ({"a": 6, "b": 6}, 3, "centroid"),
    ({"a": 5, "b": 3}, 3, "interdigitated"),
    ({"a": 2, "b": 2}, 2, ["ADA", "BDB"]),
]


@pytest.mark.parametrize("fingers, rows, pattern", LISTED_CASES)
def test_schematic_lists_every_drawn_dummy(fingers, rows, pattern):
    import importlib.util

    spec = importlib.util.spec_from_file_location("mos_row_schematic", Path(__file__).resolve().parent.parent / "cells" / "mos_row_schematic.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    print(f"mos row: {fingers} in {rows} row(s), {pattern}: drawn dummies against the schematic generator's count")
    transistors = [
        {"name": f"m{letter}", "d": f"d{letter}", "g": "g", "s": "sub", "fingers": count} for letter, count in fingers.items()
    ]
    drawn = draw_mos_row("sg13_hv_nmos", 1000, 1000, transistors, rows=rows, pattern=pattern, dummies=1, ring_net="sub")
    count = sum(row.count("D") for row in drawn["pattern"])
    cell = {"rows": rows, "pattern": pattern, "dummies": 1}
    row = {"size": {"ng": 1}, "transistors": [{"units": value} for value in fingers.values()]}
    assert generator.listed_dummies(cell, row, "case") == count


def schematic_generator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("mos_row_schematic", ROOT / "cells" / "mos_row_schematic.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


# Cell files at and just past the builder's pattern, row and name limits, and whether the builder draws them
AGREEMENT_CASES = {
    "mos_row_centroid_even_rows": False,
    "mos_row_centroid_odd_rows": True,
    "mos_row_centroid_two_odd": False,
    "mos_row_centroid_empty_row": False,
    "mos_row_centroid_full_rows": True,
    "mos_row_interdigitated_empty_row": False,
    "mos_row_interdigitated_full_rows": True,
    "mos_row_pattern_row_count": False,
    "mos_row_pattern_ragged": False,
    "mos_row_pattern_letter": False,
    "mos_row_pattern_count": False,
    "mos_row_pattern_dummy_row": False,
    "mos_row_pattern_two_rows": True,
    "mos_row_many_transistors": False,
    "mos_row_most_transistors": True,
    "mos_row_digit_net": False,
    "mos_row_fine_ring_width": False,
    "mos_row_standalone": False,
    "mos_row_standalone_interdigitated": True,
    "mos_row_from_design": False,
    "mos_row_from_design_interdigitated": True,
    "mos_row_units_key_without_design": False,
}


@pytest.mark.parametrize("case", AGREEMENT_CASES)
def test_builder_and_schematic_refuse_alike(case, tmp_path, capsys):
    generator = schematic_generator()
    source = CASES / f"{case}.toml"
    built = main([str(source), str(tmp_path / "cell.gds")]) == 0
    try:
        generator.read_cell(source)
        written = True
    except generator.CellFileError as error:
        written = False
        print(f"check: {case}: schematic generator says {error}")
    print(f"check: {case}: builder {'draws' if built else 'refuses'}: {capsys.readouterr().err.strip()}")
    assert (built, written) == (AGREEMENT_CASES[case], AGREEMENT_CASES[case])


def test_builder_and_schematic_agree_on_rows_and_patterns():
    generator = schematic_generator()
    checked = {True: 0, False: 0}
    for first in (1, 2, 3):
        for second in (1, 2, 4, 5):
            for rows in (1, 2, 3, 4):
                for pattern in ("centroid", "interdigitated"):
                    transistors = [{"name": "ma", "d": "da", "g": "g", "s": "sub", "fingers": first},
                                   {"name": "mb", "d": "db", "g": "g", "s": "sub", "fingers": second}]
                    try:
                        drawn = draw_mos_row("sg13_hv_nmos", 1000, 1000, transistors, rows=rows, pattern=pattern,
                                             ring_net="sub")
                    except MosRowError:
                        drawn = None
                    cell = {"rows": rows, "pattern": pattern, "dummies": 1}
                    row = {"size": {"ng": 1}, "transistors": [{"name": "ma", "units": first}, {"name": "mb", "units": second}]}
                    try:
                        listed = generator.listed_dummies(cell, row, "case")
                        generator.check_layout(cell, row, "case")
                    except generator.CellFileError:
                        listed = None
                    assert (drawn is None) == (listed is None), (first, second, rows, pattern)
                    if drawn is not None:
                        assert listed == sum(line.count("D") for line in drawn["pattern"])
                    checked[drawn is not None] += 1
    print(f"check: {checked[True]} rows drawn and written, {checked[False]} refused by both")
    assert checked[True] and checked[False]
