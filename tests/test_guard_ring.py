# Guard ring and dummy check

import sys
from pathlib import Path

import klayout.db as db
import pytest

from cistern.checks import guard_ring
from cistern.checks.layout import CellLayout, CheckError, Nets, read_schematic
from cistern.tech.devices import kit_cell

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import emitter_cases  # noqa: E402
import guard_ring_cases as cases  # noqa: E402

SAMPLES = {
    "npn_1to8": {"ring npn", "dummies"},
    "npn_16to128": {"ring npn", "dummies"},
    "rppd_strip": {"ring resistor", "dummies"},
    "rhigh_strip": {"ring resistor", "dummies"},
    "rppd_narrow": {"ring resistor", "dummies"},
    "hvn_group": {"ring nmos", "dummies"},
    "hvp_mirror": {"ring pmos", "dummies"},
}


@pytest.fixture(scope="module")
def unchanged(sample):
    checked = {}

    def get(name):
        if name not in checked:
            checked[name] = run_sample(sample(name), name)
        return checked[name]

    return get


def run(gds, spice, name):
    cell = CellLayout(gds)
    results = guard_ring.check(cell, Nets(cell), read_schematic(spice, name))
    for result in results:
        state = "pass" if result.passed else "FAIL"
        print(f"check: {result.cell} {result.rule}: {state}, {result.worst} at {result.where or '-'}")
    return {result.rule: result for result in results}


def run_sample(path, name):
    return run(path, cases.schematic(name), name)


def point(where):
    """Read back the (x, y) in nm of a where text."""
    x, y = where.removesuffix(" um").strip("()").split(", ")
    return round(float(x) * 1000), round(float(y) * 1000)


def devices(path):
    cell = CellLayout(path)
    return guard_ring.layout_devices(cell, Nets(cell))


# Kit facts the check relies on

@pytest.mark.parametrize("length", ["0.9u", "0.99u"])
def test_npn_tie_lies_0p7_um_outside_trans(length):
    print(f"check: npn13G2 PCell with le = {length}, tie outer edge against TRANS")
    layout, cell = kit_cell("npn13G2", {"Nx": 1, "le": length, "we": "0.07u"})
    trans = db.Region(cell.begin_shapes_rec(layout.layer(26, 0))).merged()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    ties = [polygon for polygon in activ.each() if polygon.holes()]
    assert trans.count() == 1 and len(ties) == 1
    assert ties[0].bbox() == trans.bbox().enlarged(guard_ring.NPN_TIE_MARGIN, guard_ring.NPN_TIE_MARGIN)


def test_npn_footprint_is_trans_with_its_tie(tmp_path):
    print("check: footprint of one npn13G2 PCell against the outer edge of its tie")
    gds = emitter_cases.write_npn_cell(tmp_path, [{"Nx": 1, "le": "0.9u", "we": "0.07u"}])
    cell = CellLayout(gds)
    (device,) = guard_ring.layout_devices(cell, Nets(cell))
    ties = [polygon for polygon in cell.p_activ().each() if polygon.holes()]
    assert len(ties) == 1
    assert (db.Region(device.footprint) ^ db.Region(db.Polygon(list(ties[0].each_point_hull())))).is_empty()


# Sample cells as built

@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_unchanged_rings_pass(unchanged, name):
    print(f"check: rings of {name} as built")
    results = unchanged(name)
    assert set(results) == SAMPLES[name]
    for rule in SAMPLES[name] - {"dummies"}:
        assert results[rule].passed
        assert results[rule].worst.startswith("ring Activ ")


@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_unchanged_dummies_pass(unchanged, name):
    print(f"check: dummies of {name} as built")
    assert unchanged(name)["dummies"].passed


def test_unchanged_npn_1to8_dummies_are_counted(sample):
    print("check: npn_1to8 dummies against the schematic's 16")
    found = devices(sample("npn_1to8"))
    tied = [device for device in found if {terminal.names for terminal in device.terminals} == {frozenset({"sub"})}]
    assert (len(found), len(tied)) == (25, 16)


# Ring faults

def test_npn_without_ring_fails(sample, tmp_path):
    print("check: npn_1to8 with its ring removed")
    path = cases.delete_ring(sample("npn_1to8"), tmp_path / "npn_1to8.gds")
    results = run_sample(path, "npn_1to8")
    assert not results["ring npn"].passed
    assert results["ring npn"].worst == "in no closed p+ ring (25 of 25 npn13G2)"
    assert not results["dummies"].passed


@pytest.mark.parametrize("side", ["top", "right"])
def test_npn_ring_side_deleted_fails(sample, tmp_path, side):
    print(f"check: npn_1to8 with the {side} side of its ring deleted")
    cases.delete_ring_side(sample("npn_1to8"), tmp_path / "npn_1to8.gds", side)
    results = run_sample(tmp_path / "npn_1to8.gds", "npn_1to8")
    assert not results["ring npn"].passed
    assert "in no closed p+ ring" in results["ring npn"].worst


def test_hvn_ring_top_side_deleted_fails(sample, tmp_path):
    print("check: hvn_group with the top side of its ring deleted")
    cases.delete_ring_side(sample("hvn_group"), tmp_path / "hvn_group.gds", "top")
    results = run_sample(tmp_path / "hvn_group.gds", "hvn_group")
    assert not results["ring nmos"].passed
    assert results["ring nmos"].worst.startswith("in no closed p+ ring (")


def test_hvp_ring_top_side_deleted_fails(sample, tmp_path):
    print("check: hvp_mirror with the top side of its n-well ring deleted")
    cases.delete_ring_side(sample("hvp_mirror"), tmp_path / "hvp_mirror.gds", "top", ("Activ", "Cont", "Metal1"))
    results = run_sample(tmp_path / "hvp_mirror.gds", "hvp_mirror")
    assert not results["ring pmos"].passed
    assert results["ring pmos"].worst.startswith("in no closed n+ ring (")


def test_contact_row_removed_fails(sample, tmp_path):
    print("check: npn_1to8 with the contacts of the left side of its ring removed")
    band = cases.delete_contact_row(sample("npn_1to8"), tmp_path / "npn_1to8.gds", "left")
    results = run_sample(tmp_path / "npn_1to8.gds", "npn_1to8")
    ring = results["ring npn"]
    assert not ring.passed
    assert ring.worst.startswith("ring Activ ")
    reach = float(ring.worst.split()[2])
    print(f"check: farthest ring Activ {reach} um from a Cont")
    assert reach > 6.0
    x, y = point(ring.where)
    assert band.left <= x <= band.right and band.bottom <= y <= band.top
    assert results["dummies"].passed


# Contact reach at the limit, on rings written here

@pytest.mark.parametrize("size, passed", [(6255, True), (6265, False)])
def test_reach_just_within_and_just_past_6um(tmp_path, size, passed):
    exact = cases.far_corner_reach(size)
    print(f"check: ring of {size} nm, farthest Activ {exact:.2f} nm from a Cont")
    gds, spice = cases.write_ring_cell(tmp_path, [size])
    results = run(gds, spice, "rings")
    ring = results["ring resistor"]
    assert ring.passed is passed
    assert results["dummies"].passed
    measured = float(ring.worst.split()[2]) * 1000
    assert abs(measured - exact) <= 2
    x, y = point(ring.where)
    assert (abs(x) < 50 and abs(y - size) < 50) or (abs(x - size) < 50 and abs(y) < 50)


def test_reach_matches_hand_figures(tmp_path):
    print("check: reach of small and large synthetic rings against Pythagoras")
    for size in (4500, 9000, 14000):
        gds, spice = cases.write_ring_cell(tmp_path, [size], name=f"rings{size}")
        ring = run(gds, spice, f"rings{size}")["ring resistor"]
        measured = float(ring.worst.split()[2]) * 1000
        exact = cases.far_corner_reach(size)
        print(f"check: {size} nm ring, {measured:.0f} nm measured, {exact:.1f} nm by Pythagoras")
        assert abs(measured - exact) <= 2


@pytest.mark.parametrize("sizes", [(5000, 5500), (5500, 5000), (6500, 7000), (7000, 6500)])
def test_worst_reach_in_either_order(tmp_path, sizes):
    print(f"check: two rings of {sizes[0]} and {sizes[1]} nm side by side")
    gds, spice = cases.write_ring_cell(tmp_path, list(sizes))
    ring = run(gds, spice, "rings")["ring resistor"]
    larger = max(sizes)
    assert ring.passed is (cases.far_corner_reach(larger) <= 6000)
    measured = float(ring.worst.split()[2]) * 1000
    assert abs(measured - cases.far_corner_reach(larger)) <= 2
    left = 0 if sizes[0] == larger else sizes[0] + 3000
    x, _ = point(ring.where)
    assert left - 50 <= x <= left + larger + 50
    if not ring.passed:
        assert ring.worst.endswith("(1 of 2 resistors)")


@pytest.mark.parametrize("open_side", [0, 1])
def test_open_ring_outranks_far_ring_in_either_order(tmp_path, open_side):
    print(f"check: ring {open_side} open, the other one too far from its contacts")
    sizes = [7000, 7000]
    gds, spice = cases.write_ring_cell(tmp_path, sizes, open_sides=(open_side,))
    ring = run(gds, spice, "rings")["ring resistor"]
    assert not ring.passed
    assert ring.worst == "in no closed p+ ring (1 of 2 resistors)"
    x, _ = point(ring.where)
    left = open_side * (sizes[0] + 3000)
    assert left <= x <= left + sizes[1]


def test_ring_on_another_net_fails(tmp_path):
    print("check: synthetic ring labelled with a net that is not the substrate's")
    gds, spice = cases.write_ring_cell(tmp_path, [5000])
    spice.write_text(spice.read_text().replace(" sub", " vss"))
    ring = run(gds, spice, "rings")["ring resistor"]
    assert not ring.passed
    assert ring.worst == "ring on sub, not on vss (1 of 1 resistors)"


# Dummy faults

def test_npn_dummy_deleted_fails(sample, tmp_path):
    print("check: npn_1to8 with its corner dummy deleted")
    cases.delete_corner_npn(sample("npn_1to8"), tmp_path / "npn_1to8.gds")
    results = run_sample(tmp_path / "npn_1to8.gds", "npn_1to8")
    assert results["ring npn"].passed
    dummies = results["dummies"]
    assert not dummies.passed
    assert dummies.worst.startswith("24 npn13G2 with 15 tied dummies drawn, the schematic has 25 with 16")


def test_npn_dummy_floating_fails(sample, tmp_path):
    print("check: npn_1to8 with its corner dummy cut off the ring")
    origin = cases.float_corner_npn(sample("npn_1to8"), tmp_path / "npn_1to8.gds")
    results = run_sample(tmp_path / "npn_1to8.gds", "npn_1to8")
    dummies = results["dummies"]
    assert not dummies.passed
    assert dummies.worst.endswith("; floating dummy")
    x, y = point(dummies.where)
    assert abs(x - origin.x) < 3000 and abs(y - origin.y) < 3000


def test_rppd_dummy_deleted_fails(sample, unchanged, tmp_path):
    print("check: rppd_strip with one tied dummy deleted")
    path = sample("rppd_strip")
    assert unchanged("rppd_strip")["dummies"].passed
    found = devices(path)
    tied = [device for device in found
            if device.kind == "resistor" and {terminal.names for terminal in device.terminals} == {frozenset({"sub"})}]
    assert tied
    cases.delete_footprint(path, tmp_path / "rppd_strip.gds", tied[0].footprint)
    dummies = run_sample(tmp_path / "rppd_strip.gds", "rppd_strip")["dummies"]
    assert not dummies.passed
    drawn = len([device for device in found if device.kind == "resistor"])
    assert dummies.worst.startswith(f"{drawn - 1} resistors with {len(tied) - 1} tied dummies drawn")


def test_rppd_narrow_lists_fewer_dummies_than_it_draws(unchanged):
    print("check: rppd_narrow draws 16 tied dummies and its schematic lists the 12 that its cell file fixes")
    dummies = unchanged("rppd_narrow")["dummies"]
    assert dummies.passed
    assert dummies.worst == "36 resistors with 16 tied dummies (4 more than the schematic lists)"


@pytest.mark.xfail(strict=True, reason="listed miss: rppd_narrow's schematic lists 12 of its 16 dummies, because the "
                   "interleaved dealing adds 4 that only the template knows, so one deleted dummy leaves 15 of at "
                   "least 12 and passes")
def test_rppd_narrow_dummy_deleted_fails(sample, tmp_path):
    print("check: rppd_narrow with one tied dummy deleted")
    path = sample("rppd_narrow")
    tied = [device for device in devices(path)
            if device.kind == "resistor" and {terminal.names for terminal in device.terminals} == {frozenset({"sub"})}]
    cases.delete_footprint(path, tmp_path / "rppd_narrow.gds", tied[0].footprint)
    assert not run_sample(tmp_path / "rppd_narrow.gds", "rppd_narrow")["dummies"].passed


def test_dummy_on_another_net_fails(tmp_path):
    print("check: a resistor that the schematic ties to sub drawn with both heads on x")
    gds, _ = cases.write_ring_cell(tmp_path, [5000], labels={0: ("x", "x")})
    dummies = run(gds, CASES / "guard_ring_tied_dummy.spice", "rings")["dummies"]
    assert not dummies.passed
    assert dummies.worst.endswith("; dummy on x, not on the ring net")
    x, y = point(dummies.where)
    assert (x, y) == (2500, 2500)


# Inputs that cannot be checked

def test_missing_empty_and_garbled_gds_fail(tmp_path):
    print("check: missing, empty and garbled GDS files")
    spice = CASES / "guard_ring_tied_dummy.spice"
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    for path in (tmp_path / "missing.gds", empty, garbled):
        with pytest.raises(CheckError):
            run(path, spice, "rings")


def test_schematic_without_the_cell_fails(tmp_path):
    print("check: a schematic that lacks the cell's subcircuit")
    gds, _ = cases.write_ring_cell(tmp_path, [5000])
    with pytest.raises(CheckError, match="no subcircuit rings"):
        run(gds, CASES / "guard_ring_other_cell.spice", "rings")


def test_garbled_finger_count_fails(tmp_path):
    print("check: a schematic finger count that is not a number")
    gds, _ = cases.write_ring_cell(tmp_path, [5000])
    with pytest.raises(CheckError, match="ng=two"):
        run(gds, CASES / "guard_ring_bad_ng.spice", "rings")


def test_nets_of_another_layout_fail(tmp_path):
    print("check: nets extracted from another layout")
    gds, spice = cases.write_ring_cell(tmp_path, [5000])
    cell, other = CellLayout(gds), CellLayout(gds)
    with pytest.raises(CheckError, match="another layout"):
        guard_ring.check(cell, Nets(other), read_schematic(spice, "rings"))
