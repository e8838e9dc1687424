# LU.b substrate tie distance tests

import importlib.util
import math
from pathlib import Path

import pytest

from cistern.checks.latchup import check
from cistern.checks.layout import CellLayout, CheckError, Nets, read_schematic

CASES = Path(__file__).resolve().parent / "cases"
SUBSTRATE = CASES / "latchup_substrate.spice"
WELL_ONLY = CASES / "latchup_well_only.spice"

spec = importlib.util.spec_from_file_location("latchup_layout", CASES / "latchup_layout.py")
latchup_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup_layout)
CaseLayout = latchup_layout.CaseLayout


def measure(case, tmp_path, schematic=SUBSTRATE):
    """Write a case, run the check on it and return its one result line."""
    path = case.write(tmp_path / "lu_case.gds")
    cell = CellLayout(path)
    results = check(cell, Nets(cell), read_schematic(schematic, "lu_case"))
    assert len(results) == 1
    assert results[0].rule == "LU.b" and results[0].cell == "lu_case"
    return results[0]


def figure(result):
    value, unit = result.worst.split()
    assert unit == "um"
    return float(value)


def where(result):
    x, y = result.where.removesuffix(" um").strip("()").split(", ")
    return float(x), float(y)


# limit

@pytest.mark.parametrize("distance, passed", [(19.99, True), (20.01, False)])
def test_limit(tmp_path, distance, passed):
    print(f"latchup: N+ whose far edge is {distance} um from a contacted tie on sub")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(5, 2, 1 + distance, 8)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")
    assert result.worst == f"{distance:.3f} um"
    assert result.passed is passed
    assert where(result)[0] == pytest.approx(1 + distance, abs=0.001)


# worst of several

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("near_first", [True, False])
def test_worst_of_two_areas(tmp_path, near_first, mirrored):
    print(f"latchup: two N+ areas, nearer drawn first {near_first}, mirrored {mirrored}")
    side = -1 if mirrored else 1

    def span(left, right):
        return (left, right) if side > 0 else (-right, -left)

    case = CaseLayout()
    left, right = span(0, 1)
    case.tie(left, 0, right, 1)
    near = (span(4, 10)[0], 2, span(4, 10)[1], 3)
    far = (span(-14, -4)[0], -5, span(-14, -4)[1], -3)
    for area in ((near, far) if near_first else (far, near)):
        case.n_plus(*area)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")

    # expect the far corner of the farther area, from the tie corner at the origin
    assert figure(result) == pytest.approx(math.hypot(14, 5), abs=0.001)
    assert where(result) == pytest.approx((-14 * side, -5), abs=0.001)
    assert result.passed


def test_worst_of_many_areas(tmp_path):
    print("latchup: 6 x 6 N+ areas each beside a small tie, one reaching farther")
    case = CaseLayout()
    for column in range(6):
        for row in range(6):
            x, y = 30 * column, 30 * row
            case.tie(x, y, x + 1, y + 1)
            reach = (9, 7) if (column, row) == (2, 1) else (6, 3)
            case.n_plus(x + 3, y + 2, x + reach[0], y + reach[1])
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")
    assert figure(result) == pytest.approx(math.hypot(8, 6), abs=0.001)
    assert where(result) == pytest.approx((69, 37), abs=0.001)


# what is a tie and what is measured

def near_p_plus(case, kind):
    """Draw a p+ Activ 1 um right of the N+ area, a tie only in the control case."""
    if kind == "uncontacted":
        case.tie(27, 2, 28, 8, contacted=False)
    elif kind == "other net":
        case.tie(27, 2, 28, 8, net="other")
    elif kind == "unlabelled":
        case.tie(27, 2, 28, 8, net=None)
    elif kind == "in NWell":
        case.tie(27, 2, 28, 8)
        case.nwell(26.5, 1, 30, 9)
    else:
        case.tie(27, 2, 28, 8)


@pytest.mark.parametrize("kind", ["uncontacted", "other net", "unlabelled", "in NWell", "control"])
def test_only_contacted_substrate_ties_count(tmp_path, kind):
    print(f"latchup: near p+ {kind}, a contacted tie on sub 25 um away")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(25, 2, 26, 8)
    near_p_plus(case, kind)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")
    if kind == "control":
        assert result.worst == "2.000 um" and result.passed
        assert where(result)[0] == pytest.approx(25, abs=0.001)
    else:
        assert result.worst == "25.000 um" and not result.passed
        assert where(result)[0] == pytest.approx(26, abs=0.001)


def test_n_plus_in_nwell_is_not_measured(tmp_path):
    print("latchup: N+ 60 um from the tie inside an NWell, N+ 3 um from it outside")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(3, 2, 4, 8)
    case.n_plus(60, 2, 61, 8)
    case.nwell(58, 0, 63, 10)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")
    assert result.worst == "3.000 um" and result.passed


def test_no_n_plus_outside_nwell_passes(tmp_path):
    print("latchup: every N+ inside an NWell")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(60, 2, 61, 8)
    case.nwell(58, 0, 63, 10)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst}")
    assert result.passed and result.worst == "no N+ Activ outside an NWell"


# hand figures

def test_diagonal_corner_by_hand(tmp_path):
    print("latchup: N+ up and right of a tie, worst at its far corner")
    case = CaseLayout()
    case.tie(0, 0, 2, 2)
    case.n_plus(6, 5, 13.5, 11)
    result = measure(case, tmp_path)

    # hand figure: from the tie corner (2, 2) to the N+ corner (13.5, 11)
    hand = math.sqrt((13.5 - 2) ** 2 + (11 - 2) ** 2)
    print(f"latchup: {result.worst} at {result.where}, by Pythagoras {hand:.4f} um")
    assert abs(figure(result) - hand) < 0.005
    assert where(result) == pytest.approx((13.5, 11), abs=0.005)


def test_point_between_two_ties_by_hand(tmp_path):
    print("latchup: N+ above two ties, worst on its top edge halfway between them")
    case = CaseLayout()
    case.tie(0, 0, 1, 1)
    case.tie(30, 0, 31, 1)
    case.n_plus(5, 10, 26, 11)
    result = measure(case, tmp_path)

    # hand figure: from either inner tie corner, (1, 1) or (30, 1), to (15.5, 11)
    hand = math.sqrt((15.5 - 1) ** 2 + (11 - 1) ** 2)
    print(f"latchup: {result.worst} at {result.where}, by Pythagoras {hand:.4f} um")
    assert abs(figure(result) - hand) < 0.005
    assert where(result) == pytest.approx((15.5, 11), abs=0.005)


# substrate net

def test_no_substrate_net_fails(tmp_path):
    print("latchup: N+ outside an NWell and a schematic with no substrate net")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(3, 2, 4, 8)
    result = measure(case, tmp_path, schematic=WELL_ONLY)
    print(f"latchup: {result.worst}, {result.where}")
    assert not result.passed
    assert result.worst.startswith("no tie: ") and "no substrate net" in result.worst


def test_unlabelled_substrate_net_fails(tmp_path):
    print("latchup: the only contacted tie is labelled gnd, the schematic's substrate is sub")
    case = CaseLayout()
    case.tie(0, 0, 1, 10, net="gnd")
    case.n_plus(3, 2, 4, 8)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst}, {result.where}")
    assert not result.passed
    assert result.worst.startswith("no tie: ") and "sub" in result.worst


def test_substrate_label_without_p_plus_fails(tmp_path):
    print("latchup: sub labels a Metal1 piece, the p+ beside the N+ is uncontacted")
    case = CaseLayout()
    case.tie(0, 0, 1, 10, contacted=False)
    case.metal(0, 20, 1, 30, "sub")
    case.n_plus(3, 2, 4, 8)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst}, {result.where}")
    assert not result.passed
    assert result.worst.startswith("no tie: ") and "no p+ Activ" in result.worst


def test_label_case_is_ignored(tmp_path):
    print("latchup: the tie is labelled SUB, the schematic's substrate is sub")
    case = CaseLayout()
    case.tie(0, 0, 1, 10, net="SUB")
    case.n_plus(3, 2, 4, 8)
    result = measure(case, tmp_path)
    print(f"latchup: {result.worst} at {result.where}")
    assert result.worst == "3.000 um" and result.passed


# inputs the check cannot read

def test_non_manhattan_n_plus_fails(tmp_path):
    print("latchup: a triangular N+ area")
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus_polygon([(3, 2), (8, 2), (3, 7)])
    with pytest.raises(CheckError, match="not Manhattan"):
        measure(case, tmp_path)


def write_truncated(path):
    case = CaseLayout()
    case.tie(0, 0, 1, 10)
    case.n_plus(3, 2, 4, 8)
    whole = case.write(path.with_name("whole.gds")).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])


@pytest.mark.parametrize("kind", ["missing", "empty", "text", "truncated"])
def test_unreadable_gds_fails(tmp_path, kind):
    print(f"latchup: {kind} GDS file")
    path = tmp_path / "lu_case.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("this is not a GDS stream\n" * 20)
    elif kind == "truncated":
        write_truncated(path)
    with pytest.raises(CheckError):
        cell = CellLayout(path)
        check(cell, Nets(cell), read_schematic(SUBSTRATE, "lu_case"))
