# npn13G2 emitter size check

import sys
from pathlib import Path

import klayout.db as db
import pytest

from cistern.checks import emitter
from cistern.checks.layout import CellLayout, CheckError, read_schematic
from cistern.tech.devices import kit_cell

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import emitter_cases  # noqa: E402
import guard_ring_cases  # noqa: E402

UNIT = {"Nx": 1, "le": "0.9u", "we": "0.07u"}


def size(**changes):
    return dict(UNIT, **changes)


def run(gds, spice, name="pair"):
    (result,) = emitter.check(CellLayout(gds), read_schematic(spice, name))
    state = "pass" if result.passed else "FAIL"
    print(f"check: {result.cell} {result.rule}: {state}, {result.worst} at {result.where or '-'}")
    assert result.rule == "emitter"
    return result


def point(where):
    x, y = where.removesuffix(" um").strip("()").split(", ")
    return round(float(x) * 1000), round(float(y) * 1000)


# Kit facts the check relies on

@pytest.mark.parametrize("params", [UNIT, size(le="0.99u"), size(le="2.5u"), size(Nx=2), size(le="0.902u"),
                                    size(le="0.905u")])
def test_emwind_is_we_by_le_once_per_emitter(params):
    print(f"check: EmWind of the npn13G2 PCell with {params}")
    layout, cell = kit_cell("npn13G2", params)
    windows = db.Region(cell.begin_shapes_rec(layout.layer(33, 0))).merged()
    length = round(float(params["le"].removesuffix("u")) * 1000)
    assert windows.count() == params["Nx"]
    for window in windows.each():
        assert window.is_box() and window.bbox().width() == 70 and abs(window.bbox().height() - length) <= 1


# Sample cells as built

@pytest.mark.parametrize("name, worst", [
    ("npn_1to8", "25 npn13G2 as in the schematic: 25 with Nx=1 le=0.900u we=0.070u"),
    ("npn_16to128", "196 npn13G2 as in the schematic: 196 with Nx=1 le=0.900u we=0.070u"),
    ("rppd_narrow", "no npn13G2 in the layout or the schematic"),
])
def test_unchanged_cells_pass(sample, name, worst):
    print(f"check: {name} as built")
    result = run(sample(name), guard_ring_cases.schematic(name), name)
    assert result.passed and result.worst == worst


# Units drawn with another size

def test_npn_1to8_unit_with_longer_emitter_fails(sample, tmp_path):
    print("check: npn_1to8 with one unit drawn with le = 0.99u")
    (place,) = guard_ring_cases.replace_npn(sample("npn_1to8"), tmp_path / "npn_1to8.gds", [size(le="0.99u")])
    result = run(tmp_path / "npn_1to8.gds", guard_ring_cases.schematic("npn_1to8"), "npn_1to8")
    assert not result.passed
    assert result.worst == "1 drawn with Nx=1 le=0.990u we=0.070u, the schematic has 0"
    x, y = point(result.where)
    assert x == place.x and abs(y - place.y) < 1000


@pytest.mark.parametrize("lengths", [("0.99u", "0.95u"), ("0.95u", "0.99u")])
def test_farthest_size_is_reported_in_either_order(sample, tmp_path, lengths):
    print(f"check: npn_1to8 with two units drawn with le = {lengths[0]} and {lengths[1]}")
    places = guard_ring_cases.replace_npn(sample("npn_1to8"), tmp_path / "npn_1to8.gds",
                                          [size(le=length) for length in lengths])
    result = run(tmp_path / "npn_1to8.gds", guard_ring_cases.schematic("npn_1to8"), "npn_1to8")
    assert not result.passed
    assert result.worst == "1 drawn with Nx=1 le=0.990u we=0.070u, the schematic has 0"
    place = places[lengths.index("0.99u")]
    x, y = point(result.where)
    assert x == place.x and abs(y - place.y) < 1000


@pytest.mark.parametrize("second, passed", [(UNIT, True), (size(le="0.902u"), False), (size(le="0.905u"), False),
                                            (size(Nx=2), False)])
def test_one_grid_step_or_one_emitter_more_fails(tmp_path, second, passed):
    print(f"check: a pair drawn as the PCell default and {second}")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, second])
    result = run(gds, CASES / "emitter_pair.spice")
    assert result.passed is passed
    if not passed:
        assert abs(point(result.where)[0] - emitter_cases.PITCH) < 2000


def test_length_rounded_by_the_pcell_passes(tmp_path):
    print("check: le = 0.905u and we = 0.075u, which the PCell draws 906 and 76 nm")
    gds = emitter_cases.write_npn_cell(tmp_path, [size(le="0.905u", we="0.075u")] * 2)
    assert run(gds, CASES / "emitter_odd_size.spice").passed
    assert not run(gds, CASES / "emitter_pair.spice").passed


def test_sizes_in_other_units_and_multiplier_pass(tmp_path):
    print("check: the pair against schematics in nm and in metres, and with m=2")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT])
    for case in ("emitter_pair_units.spice", "emitter_multiplier.spice"):
        assert run(gds, CASES / case).passed


def test_count_that_differs_fails(tmp_path):
    print("check: two npn13G2 drawn, three in the schematic")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT])
    result = run(gds, CASES / "emitter_three.spice")
    assert not result.passed
    assert result.worst == "2 drawn with Nx=1 le=0.900u we=0.070u, the schematic has 3"


def test_npn_in_one_view_only_fails(tmp_path):
    print("check: npn13G2 drawn but not in the schematic, and the reverse")
    drawn = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT])
    result = run(drawn, CASES / "emitter_no_npn.spice")
    assert not result.passed and result.worst.startswith("2 drawn with ")
    bare = emitter_cases.write_npn_cell(tmp_path, [], name="bare")
    (tmp_path / "bare.spice").write_text((CASES / "emitter_pair.spice").read_text().replace("pair", "bare"))
    result = run(bare, tmp_path / "bare.spice", "bare")
    assert not result.passed
    assert result.worst == "0 drawn with Nx=1 le=0.900u we=0.070u, the schematic has 2"


def test_stray_emitter_window_fails(tmp_path):
    print("check: an EmWind outside every TRANS")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT], stray=True)
    result = run(gds, CASES / "emitter_pair.spice")
    assert not result.passed
    assert result.worst == "1 EmWind outside every TRANS"
    assert point(result.where)[0] < 0


# Inputs that cannot be checked

@pytest.mark.parametrize("case, message", [
    ("emitter_missing_le.spice", "gives no le"),
    ("emitter_garbled_le.spice", "le=0.9x, not a length"),
    ("emitter_fractional_nx.spice", "nx=1.5, not a positive whole number"),
])
def test_unreadable_schematic_sizes_fail(tmp_path, case, message):
    print(f"check: {case}")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT])
    with pytest.raises(CheckError, match=message):
        run(gds, CASES / case)


def test_missing_empty_and_garbled_gds_fail(tmp_path):
    print("check: missing, empty and garbled GDS files")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    for path in (tmp_path / "missing.gds", empty, garbled):
        with pytest.raises(CheckError):
            run(path, CASES / "emitter_pair.spice")


def test_schematic_without_the_cell_fails(tmp_path):
    print("check: a schematic that lacks the cell's subcircuit")
    gds = emitter_cases.write_npn_cell(tmp_path, [UNIT, UNIT], name="other")
    with pytest.raises(CheckError, match="no subcircuit other"):
        run(gds, CASES / "emitter_pair.spice", "other")
