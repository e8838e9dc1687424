# cmim tile template tests

import importlib.util
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from laygo2.object.physical import Instance

from cistern.klayout_writer import write_gds
from cistern.primitives.cmim_tile import (
    CmimTileError,
    cmim_tile_template,
    draw_cmim_tile,
    tile_params,
    unit_footprint,
)
from cistern.tech.layers import gds_layer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "cells" / "cmim_tile_schematic.py"

# Rule values as the kit's DRC rule tables give them, in nm, kept here apart from cistern.tech.rules
MIM_SPACE = 600
MIM_ENCLOSURE = 600
TOP_METAL_WIDTH = 1640


def load_generator():
    spec = importlib.util.spec_from_file_location("cmim_tile_schematic", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()


def sample_config():
    return tomllib.loads((ROOT / "cells" / "cmim_tile.toml").read_text())


def write_tile(params, path, name="tile"):
    """Draw a tile as the build does, the instance and its pins into one top cell."""
    instance = cmim_tile_template().generate(name="cell", params=params)
    write_gds(name, [instance, list(instance.pins.values())], path)
    return instance


def build_cell_file(source, path):
    """Draw a tile from its cell file, or fail before anything is written."""
    config = tomllib.loads(Path(source).read_text())
    return write_tile(tile_params(config), path, config["name"])


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name, purpose="drawing"):
        index = layout.find_layer(*gds_layer(name, purpose))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def labels(name):
        index = layout.find_layer(*gds_layer(name, "label"))
        if index is None:
            return []
        return [(item.shape().text.string, item.shape().text.x, item.shape().text.y)
                for item in top.begin_shapes_rec(index) if item.shape().is_text()]

    return top, region, labels


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.merged().each()))


def spice_units(text):
    """Return (plus, minus, w, l) of every cap_cmim line of a netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0].startswith("XC") and words[3] == "cap_cmim":
            found.append((words[1], words[2], words[4], words[5]))
    return found


# Sample cell


def test_sample_cell_parameters():
    print("cmim tile: cells/cmim_tile.toml gives 2 x 2 units of 18.2 x 18.2 um on plus and minus")
    assert tile_params(sample_config()) == {
        "w": 18200, "l": 18200, "rows": 2, "columns": 2, "plus_net": "plus", "minus_net": "minus",
    }


def test_sample_cell_matches_its_schematic(tmp_path):
    print("cmim tile: the sample GDS holds one MIM of 18.2 x 18.2 um for every unit of cells/cmim_tile.spice")
    path = tmp_path / "cmim_tile.gds"
    build_cell_file(ROOT / "cells" / "cmim_tile.toml", path)
    top, region, labels = read_gds(path)
    assert top.name == "cmim_tile"
    units = spice_units((ROOT / "cells" / "cmim_tile.spice").read_text())
    assert units == [("plus", "minus", "w=18.2u", "l=18.2u")] * 4
    mims = boxes(region("MIM"))
    assert len(mims) == len(units)
    assert {(x1 - x0, y1 - y0) for x0, y0, x1, y1 in mims} == {(18200, 18200)}

    print("cmim tile: the sample tile is 38.2 x 38.2 um, four units of about 0.5 pF at 1.5 fF/um2")
    assert boxes(region("Metal5")) == [(-600, -600, 37600, 37600)]
    area_um2 = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in mims) / 1e6
    assert area_um2 == pytest.approx(1324.96)
    assert 1.5 * area_um2 == pytest.approx(1987.44)


# Kit footprint


@pytest.mark.parametrize("w, l", [(18200, 18200), (1140, 1145), (1145, 1140), (5005, 20000)])
def test_kit_footprint_keeps_the_mim_rules(w, l):
    print(f"cmim tile: the kit's cmim PCell of {w} x {l} nm encloses its MIM by 600 nm of Metal5")
    footprint = unit_footprint(w, l)
    assert footprint["MIM"] == ((0, 0), (w, l))
    assert footprint["Metal5"] == ((-MIM_ENCLOSURE, -MIM_ENCLOSURE), (w + MIM_ENCLOSURE, l + MIM_ENCLOSURE))
    (tx0, ty0), (tx1, ty1) = footprint["TopMetal1"]
    assert -MIM_ENCLOSURE < tx0 < tx1 < w + MIM_ENCLOSURE and -MIM_ENCLOSURE < ty0 < ty1 < l + MIM_ENCLOSURE


# Counts and placement

PLACEMENTS = [
    (18200, 18200, 2, 2, "18.2u", "18.2u"),
    (5005, 20000, 3, 2, "5.005u", "20u"),
    (20000, 5005, 2, 3, "20u", "5.005u"),
    (1140, 1145, 1, 1, "1.14u", "1.145u"),
    (1145, 1140, 1, 4, "1.145u", "1.14u"),
]


@pytest.mark.parametrize("w, l, rows, columns, pcell_w, pcell_l", PLACEMENTS)
def test_units_sit_at_the_least_mim_space(w, l, rows, columns, pcell_w, pcell_l):
    print(f"cmim tile: {rows} x {columns} units of {w} x {l} nm at a pitch of the unit plus 600 nm")
    drawn = draw_cmim_tile(w, l, rows, columns)
    units = [element for element in drawn["elements"].values() if isinstance(element, Instance)]
    assert len(units) == rows * columns
    assert {(unit.libname, unit.cellname) for unit in units} == {("SG13_dev", "cmim")}
    assert all(unit.params["pcell"] == {"w": pcell_w, "l": pcell_l} for unit in units)
    origins = sorted(tuple(int(value) for value in unit.xy) for unit in units)
    expected = sorted((column * (w + MIM_SPACE), row * (l + MIM_SPACE)) for row in range(rows) for column in range(columns))
    assert origins == expected
    assert sorted(drawn["origins"]) == expected


@pytest.mark.parametrize(
    "w, l, rows, columns, plus, minus",
    [(18200, 18200, 2, 2, "plus", "minus"), (5005, 20000, 3, 2, "vdd", "vss"), (20000, 5005, 2, 3, "top", "bot"),
     (1140, 1145, 1, 1, "plus", "minus")],
)
def test_plates_are_strapped_and_pinned(tmp_path, w, l, rows, columns, plus, minus):
    print(f"cmim tile: {rows} x {columns} units of {w} x {l} nm written to GDS")
    path = tmp_path / "tile.gds"
    write_tile({"w": w, "l": l, "rows": rows, "columns": columns, "plus_net": plus, "minus_net": minus}, path)
    top, region, labels = read_gds(path)
    mim = region("MIM")
    bottom = region("Metal5").merged()
    upper = region("TopMetal1").merged()

    print("cmim tile: one MIM per unit, at exactly the 600 nm MIM space")
    mims = boxes(mim)
    assert len(mims) == rows * columns
    assert {(x1 - x0, y1 - y0) for x0, y0, x1, y1 in mims} == {(w, l)}
    if rows * columns > 1:
        assert mim.space_check(MIM_SPACE).is_empty()
        assert not mim.space_check(MIM_SPACE + 5).is_empty()

    print("cmim tile: one Metal5 plate enclosing every MIM by 600 nm, one TopMetal1 plate over every MIM")
    assert bottom.count() == 1 and bottom.is_box()
    assert (mim.sized(MIM_ENCLOSURE) - bottom).is_empty()
    assert upper.count() == 1 and upper.is_box()
    assert (mim - upper).is_empty()
    assert (upper - bottom).is_empty()
    assert upper.width_check(TOP_METAL_WIDTH).is_empty()
    assert top.bbox() == bottom.bbox()

    print(f"cmim tile: label {plus} on TopMetal1 and {minus} on Metal5, each inside its pin box")
    for metal, net, plate in (("TopMetal1", plus, upper), ("Metal5", minus, bottom)):
        found = labels(metal)
        assert [text for text, _, _ in found] == [net]
        _, x, y = found[0]
        pin = region(metal, "pin")
        assert pin.count() == 1
        assert pin.bbox().contains(db.Point(x, y)) and plate.bbox().contains(db.Point(x, y))
        assert (pin - plate).is_empty()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert labels(metal) == []


def test_template_box_and_pins_follow_the_drawing():
    print("cmim tile: the laygo2 template's bbox and pins are the drawing's")
    params = tile_params(sample_config())
    template = cmim_tile_template()
    instance = template.generate(name="tile", params=params)
    assert sorted(instance.pins) == ["minus", "plus"]
    assert instance.pins["plus"].layer[0] == "TopMetal1" and instance.pins["minus"].layer[0] == "Metal5"
    assert (template.bbox(params=params) == draw_cmim_tile(**params)["bbox"]).all()
    assert sorted(template.pins(params=params)) == ["minus", "plus"]


# Limits

AT_LIMITS = [
    ("least width, area just over MIM.f", 1140, 1145),
    ("least length, area just over MIM.f", 1145, 1140),
    ("least square unit on the grid", 1145, 1145),
    ("largest area of MIM.g", 75000, 75000),
]


@pytest.mark.parametrize("label, w, l", AT_LIMITS, ids=[case[0] for case in AT_LIMITS])
def test_units_at_the_limits_draw(label, w, l):
    print(f"cmim tile: draws a unit at the {label} ({w} x {l} nm)")
    drawn = draw_cmim_tile(w, l, 1, 1)
    assert len(drawn["origins"]) == 1


BAD = [
    ("width one grid step under MIM.a", dict(w=1135, l=1200), "unit width of 1135 nm is under the kit's least 1140 nm"),
    ("length one grid step under MIM.a", dict(w=1200, l=1135), "unit length of 1135 nm is under the kit's least 1140"),
    ("width off the grid", dict(w=18202), "unit width of 18202 nm is off the 5 nm grid"),
    ("length off the grid", dict(l=18203), "unit length of 18203 nm is off the 5 nm grid"),
    ("area just under MIM.f", dict(w=1140, l=1140), "1.2996 um2, under the kit's least 1.3 um2"),
    ("area just over MIM.g", dict(w=75005, l=75000), "over the kit's largest 5625 um2"),
    ("area just over MIM.g, sides swapped", dict(w=75000, l=75005), "over the kit's largest 5625 um2"),
    ("width as a float", dict(w=18200.0), "unit width must be a whole number of nm"),
    ("width as text", dict(w="18200"), "unit width must be a whole number of nm"),
    ("boolean length", dict(l=True), "unit length must be a whole number of nm"),
    ("no rows", dict(rows=0), "rows must be at least 1, not 0"),
    ("no columns", dict(columns=0), "columns must be at least 1, not 0"),
    ("negative columns", dict(columns=-2), "columns must be at least 1, not -2"),
    ("fractional rows", dict(rows=1.5), "rows must be a whole number of units, not 1.5"),
    ("float columns", dict(columns=2.0), "columns must be a whole number of units, not 2.0"),
    ("boolean rows", dict(rows=True), "rows must be a whole number of units, not True"),
    ("one net on both plates", dict(plus_net="vdd", minus_net="vdd"), "the plates need two nets"),
    ("nets that differ in case only", dict(plus_net="VDD", minus_net="vdd"), "the plates need two nets"),
    ("ground as a plate net", dict(minus_net="0"), "minus_net '0' is not a plain name"),
    ("net with a space", dict(plus_net="v dd"), "plus_net 'v dd' is not a plain name"),
    ("net that is no text", dict(minus_net=5), "minus_net 5 is not a plain name"),
]


@pytest.mark.parametrize("label, change, message", BAD, ids=[case[0] for case in BAD])
def test_bad_input_is_refused_and_writes_no_gds(tmp_path, label, change, message):
    print(f"cmim tile: refuses {label}")
    params = dict(w=18200, l=18200, rows=2, columns=2, plus_net="plus", minus_net="minus")
    params.update(change)
    with pytest.raises(CmimTileError, match=re.escape(message)):
        draw_cmim_tile(**params)
    path = tmp_path / "tile.gds"
    with pytest.raises(CmimTileError, match=re.escape(message)):
        write_tile(params, path)
    assert not path.exists()


@pytest.mark.parametrize(
    "params, message",
    [
        (dict(w=18200, l=18200, rows=2, columns=2, m=2), "unknown a cmim tile parameters: m"),
        (dict(w=18200, l=18200, rows=2), "a cmim tile needs 'columns'"),
        (None, "a cmim tile needs its parameters"),
    ],
    ids=["unknown parameter", "missing parameter", "no parameters"],
)
def test_template_refuses_unknown_and_missing_parameters(tmp_path, params, message):
    print(f"cmim tile: the template refuses {params}")
    path = tmp_path / "tile.gds"
    with pytest.raises(CmimTileError, match=re.escape(message)):
        write_tile(params, path)
    assert not path.exists()


# Cell files

KNOWN = "a cmim tile knows name, unit_w_um, unit_l_um, rows, columns, plus_net, minus_net"
CELL_FILE_MESSAGES = {
    "cmim_tile_bad_unknown_key.toml": f"unknown keys m; {KNOWN}",
    "cmim_tile_bad_template_key.toml": f"unknown keys template; {KNOWN}",
    "cmim_tile_bad_missing_width.toml": "the cell parameters have no 'unit_w_um'",
    "cmim_tile_bad_missing_rows.toml": "the cell parameters have no 'rows'",
    "cmim_tile_bad_missing_name.toml": "the cell parameters have no 'name'",
    "cmim_tile_bad_digit_name.toml": "the cell name '1tile' is not a plain name",
    "cmim_tile_bad_fine_length.toml": "unit_l_um = 18.2005 um is not a whole number of nm",
    "cmim_tile_bad_text_width.toml": "unit_w_um must be a finite length in um, not '18.2'",
    "cmim_tile_bad_infinite_length.toml": "unit_l_um must be a finite length in um, not inf",
    "cmim_tile_bad_narrow.toml": "unit width of 1135 nm is under the kit's least 1140 nm",
    "cmim_tile_bad_short.toml": "unit length of 1135 nm is under the kit's least 1140 nm",
    "cmim_tile_bad_off_grid.toml": "unit width of 18202 nm is off the 5 nm grid",
    "cmim_tile_bad_small_area.toml": "under the kit's least 1.3 um2",
    "cmim_tile_bad_large_area.toml": "over the kit's largest 5625 um2",
    "cmim_tile_bad_zero_rows.toml": "rows must be at least 1, not 0",
    "cmim_tile_bad_zero_columns.toml": "columns must be at least 1, not 0",
    "cmim_tile_bad_negative_columns.toml": "columns must be at least 1, not -2",
    "cmim_tile_bad_fractional_rows.toml": "rows must be a whole number of units, not 1.5",
    "cmim_tile_bad_float_columns.toml": "columns must be a whole number of units, not 2.0",
    "cmim_tile_bad_boolean_rows.toml": "rows must be a whole number of units, not True",
    "cmim_tile_bad_same_nets.toml": "the plates need two nets",
    "cmim_tile_bad_nets_case.toml": "the plates need two nets",
    "cmim_tile_bad_ground_net.toml": "minus_net '0' is not a plain name",
    "cmim_tile_bad_spaced_net.toml": "plus_net 'v dd' is not a plain name",
    "cmim_tile_bad_number_net.toml": "minus_net 5 is not a plain name",
}
BAD_CELL_FILES = sorted(path.name for path in CASES.glob("cmim_tile_bad_*.toml"))


def test_every_bad_cell_file_has_its_message():
    print("cmim tile: every bad cell file but the garbled one has an expected message")
    assert sorted(CELL_FILE_MESSAGES) == [name for name in BAD_CELL_FILES if name != "cmim_tile_bad_garbled.toml"]


@pytest.mark.parametrize("case", BAD_CELL_FILES)
def test_bad_cell_file_is_refused_by_template_and_generator(tmp_path, case):
    print(f"cmim tile: {case} is refused by the template and by the schematic generator, and writes nothing")
    gds = tmp_path / "cell.gds"
    if case == "cmim_tile_bad_garbled.toml":
        with pytest.raises(tomllib.TOMLDecodeError):
            build_cell_file(CASES / case, gds)
    else:
        with pytest.raises(CmimTileError, match=re.escape(CELL_FILE_MESSAGES[case])):
            build_cell_file(CASES / case, gds)
    assert not gds.exists()
    spice = tmp_path / "cell.spice"
    assert generator.main([str(CASES / case), str(spice)]) == 1
    assert not spice.exists()


@pytest.mark.parametrize("case", ["cmim_tile_least.toml", "cmim_tile_largest.toml", "cmim_tile_oblong.toml"])
def test_good_cell_file_draws_what_the_generator_lists(tmp_path, case):
    print(f"cmim tile: {case} gives one MIM of the listed size for every unit of its schematic")
    gds = tmp_path / "cell.gds"
    build_cell_file(CASES / case, gds)
    spice = tmp_path / "cell.spice"
    assert generator.main([str(CASES / case), str(spice)]) == 0
    units = spice_units(spice.read_text())
    _, region, labels = read_gds(gds)
    mims = boxes(region("MIM"))
    assert len(mims) == len(units)
    sizes = {(f"w={(x1 - x0) / 1000:g}u", f"l={(y1 - y0) / 1000:g}u") for x0, y0, x1, y1 in mims}
    assert sizes == {(w, l) for _, _, w, l in units}
    assert {(plus, minus) for plus, minus, _, _ in units} == {(labels("TopMetal1")[0][0], labels("Metal5")[0][0])}


def test_parameters_that_are_no_table_are_refused():
    print("cmim tile: cell parameters that are no table are refused")
    with pytest.raises(CmimTileError, match="must be a table of keys"):
        tile_params([("name", "cmim_tile")])
