# Wide-line spacing check tests

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cistern.checks.layout import CheckError
from cistern.checks.wide_metal import RULES, check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/wide_metal_drc/wide_metal_drc.toml"
REPORT = ROOT / "build" / "signoff" / "wide_metal_drc" / "report.json"

sys.path.insert(0, str(CASES))
import wide_metal_cases  # noqa: E402

CASE_NAMES = list(wide_metal_cases.cases())
RULE_NAMES = [rule.name for rule in RULES]

# Least margin in nm and its place in nm of each rule that a case measures; the other rules find nothing
EXPECTED = {
    "m1e_219": {"M1.e": (-1, (2495, 419.5))},
    "m1e_221": {"M1.e": (1, (2495, 420.5))},
    "m1e_220": {"M1.e": (0, (2495, 420))},
    "m1e_run_099": {},
    "m1e_run_100": {},
    "m1e_width_300": {},
    "m2e_239": {"M2.e": (-1, (750, -119.5))},
    "m2e_241": {"M2.e": (1, (750, -120.5))},
    "m3e_239": {"M3.e": (-1, (519.5, 750))},
    "m3e_241": {"M3.e": (1, (520.5, 750))},
    "m4e_239": {"M4.e": (-1, (-119.5, 750))},
    "m4e_241": {"M4.e": (1, (-120.5, 750))},
    "m5e_239": {"M5.e": (-1, (750, 519.5))},
    "m5e_241": {"M5.e": (1, (750, 520.5))},
    "m1f_590": {"M1.f": (-10, (5005, 10305))},
    "m1f_610": {"M1.f": (10, (5005, 10315))},
    "m3f_590": {"M3.f": (-10, (10305, 5005))},
    "m3f_610": {"M3.f": (10, (10315, 5005))},
    "m1f_width_1000": {},
    "m1f_run_1000": {},
    "tm2_4990": {"TM2.bR": (-10, (25005, -2495))},
    "tm2_5010": {"TM2.bR": (10, (25005, -2505))},
    "order_left_near_first": {"M2.e": (-10, (-115, 1500))},
    "order_left_far_first": {"M2.e": (-10, (-115, 1500))},
    "order_right_near_first": {"M2.e": (-10, (515, 1500))},
    "order_right_far_first": {"M2.e": (-10, (515, 1500))},
    "notch": {"M1.e": (-20, (410, 1350))},
    "narrowing_800": {},
    "narrowing_1200": {"M1.e": (-20, (600, -100))},
    "two_neighbours": {"M1.e": (-10, (2100, 415))},
    "shadow_long": {"M1.e": (-170, (2000, 335))},
    "shadow_short": {"M1.e": (170, (750, 505))},
    "jog": {"M1.e": (-10, (990, 415))},
    "jog_m2": {"M2.e": (-30, (990, 505))},
    "jog_short": {},
    "both_wide": {"M1.e": (-1, (1500, 419.5))},
    "both_wide_m3": {"M3.e": (-1, (519.5, 1500))},
    "no_wide": {},
    "alone": {},
    "two_metals": {},
}

# Cases on which the kit's deck and this check are known to differ
SHIELDED = ("the kit's deck finds nothing between two wide lines {} um apart, because its separation check "
            "of the metal against the metal's wide part runs shielded, and the same KLayout check unshielded "
            "finds both pairs")
JOGGED = ("the kit's deck finds nothing beside a neighbour that steps 10 nm away half way along, because it takes "
          "the run of each pair of edges on its own, and each of the two runs is under 1 um")
KIT_MISSES = {"both_wide": SHIELDED.format("0.219"), "both_wide_m3": SHIELDED.format("0.239"), "jog": JOGGED,
              "jog_m2": JOGGED}


def place(text):
    """Return the (x, y) in nm of a result's place."""
    found = re.fullmatch(r"\((-?\d+\.\d+), (-?\d+\.\d+)\) um", text)
    assert found, f"unreadable place {text!r}"
    return float(found.group(1)) * 1000, float(found.group(2)) * 1000


def write_gds(path, shapes):
    """Write (layer, datatype, polygon or box) shapes into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, shape in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    layout.write(str(path))
    return path


def test_rules_follow_the_specification():
    print("wide metal: rule table against the specification's widths, runs and spaces")
    table = {rule.name: (rule.metal, rule.width, rule.run, rule.space) for rule in RULES}
    expected = {"M1.e": ("Metal1", 300, 1000, 220), "M1.f": ("Metal1", 10000, 10000, 600),
                "TM2.bR": ("TopMetal2", 5000, 50000, 5000)}
    for number in range(2, 6):
        expected[f"M{number}.e"] = (f"Metal{number}", 390, 1000, 240)
        expected[f"M{number}.f"] = (f"Metal{number}", 10000, 10000, 600)
    assert table == expected
    assert len(RULES) == 11


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(name, tmp_path):
    print(f"wide metal: case {name}")
    results = check(wide_metal_cases.write(name, tmp_path))
    assert [result.rule for result in results] == RULE_NAMES
    assert {result.cell for result in results} == {name}

    # compare each rule with its expected margin, or with nothing to measure
    for result in results:
        print(f"wide metal: {name} {result.rule} {result.worst} {result.where}")
        if result.rule in EXPECTED[name]:
            margin, where = EXPECTED[name][result.rule]
            assert result.worst.split()[0] == f"{margin / 1000:.3f}", result
            assert result.passed is (margin >= 0), result
            x, y = place(result.where)
            assert abs(x - where[0]) < 0.6 and abs(y - where[1]) < 0.6, result
        else:
            assert result.passed, result
            assert result.worst.startswith("no "), result


def test_every_case_is_expected_and_configured():
    print(f"wide metal: {CONFIG} and the expected table list every case")
    assert set(EXPECTED) == set(CASE_NAMES)
    configured = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    assert configured == CASE_NAMES


def test_nothing_to_measure_is_said(tmp_path):
    print("wide metal: a wide Metal1 line alone says why each rule passes")
    texts = {result.rule: result.worst for result in check(wide_metal_cases.write("alone", tmp_path))}
    assert texts["M1.e"] == "no neighbour within 0.440 um over a run above 1.000 um"
    assert texts["M1.f"] == "no Metal1 line wider than 10.000 um"
    assert texts["TM2.bR"] == "no TopMetal2 line wider than 5.000 um"


def test_pin_shapes_are_not_read(tmp_path):
    print("wide metal: a Metal1 pin shape beside a wide line is not measured")
    path = write_gds(tmp_path / "pin.gds", [(8, 0, db.Box(0, 0, 3000, 310)), (8, 2, db.Box(0, 410, 3000, 610)),
                                            (8, 25, db.Box(0, -300, 3000, -100))])
    results = {result.rule: result for result in check(path)}
    assert results["M1.e"].passed and results["M1.e"].worst.startswith("no neighbour"), results["M1.e"]


def test_non_manhattan_metal_fails(tmp_path):
    print("wide metal: a 45-degree edge on Metal2 stops the check")
    slanted = db.Polygon([db.Point(0, 0), db.Point(0, 1000), db.Point(1000, 2000), db.Point(1000, 0)])
    path = write_gds(tmp_path / "slanted.gds", [(8, 0, db.Box(0, 0, 3000, 310)), (10, 0, slanted)])
    with pytest.raises(CheckError, match="Metal2 has a non-Manhattan edge"):
        check(path)

    print("wide metal: a 45-degree edge on TopMetal1, which no rule reads, does not")
    path = write_gds(tmp_path / "slanted_top.gds", [(8, 0, db.Box(0, 0, 3000, 310)), (126, 0, slanted)])
    assert all(result.passed for result in check(path))


def test_missing_empty_and_garbled_files_fail(tmp_path):
    print("wide metal: a missing GDS file")
    with pytest.raises(CheckError, match="no such GDS file"):
        check(tmp_path / "missing.gds")

    print("wide metal: an empty GDS file")
    empty = tmp_path / "empty.gds"
    empty.touch()
    with pytest.raises(CheckError, match="empty"):
        check(empty)

    print("wide metal: a garbled GDS file")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(CheckError):
        check(garbled)

    print("wide metal: a GDS file whose top cell is empty")
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "blank.gds"))
    with pytest.raises(CheckError, match="empty"):
        check(tmp_path / "blank.gds")


@pytest.fixture(scope="module")
def kit_verdicts():
    """Run the kit's deck through signoff on every case and return the failing rules and places of each case."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    hashes = {}
    for name in CASE_NAMES:
        path = wide_metal_cases.write(name, wide_metal_cases.FOLDER)
        hashes[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()

    # run the drc group only, and refuse a report that did not read these files
    print(f"wide metal: signoff run {CONFIG} --only drc")
    run = subprocess.run(["signoff", "run", CONFIG, "--only", "drc"], cwd=ROOT, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT)))
    lines = run.stdout.strip().splitlines()
    assert run.returncode in (0, 1) and lines and lines[-1].startswith("SIGNOFF "), run.stdout + run.stderr
    assert not lines[-1].startswith("SIGNOFF ERROR"), run.stdout
    report = json.loads(REPORT.read_text())
    stale = [path for path, digest in hashes.items() if report["inputs"].get(path) != digest]
    assert not stale, f"signoff's report did not read {', '.join(stale)} as just written"

    # gather each case's failing rules with the places that the report lists
    verdicts = {name: {"seen": False, "fails": {}} for name in CASE_NAMES}
    for item in report["checks"]["drc"]["items"]:
        cell, _, rule = item["name"].partition("/")
        assert cell in verdicts, f"signoff reports a cell {cell} that is no case"
        verdicts[cell]["seen"] = True
        if item["status"] == "pass" and not rule:
            continue
        assert item["status"] == "fail" and rule, f"unexpected drc item {item}"
        points = re.findall(r"\((-?[\d.]+), (-?[\d.]+)\)", item["text"].partition(" at ")[2])
        verdicts[cell]["fails"][rule] = [(float(x) * 1000, float(y) * 1000) for x, y in points]
    missing = [name for name, verdict in verdicts.items() if not verdict["seen"]]
    assert not missing, f"signoff's report has no drc item for {', '.join(missing)}"
    return verdicts


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KIT_MISSES[name]))
                                  if name in KIT_MISSES else name for name in CASE_NAMES])
def test_kit_deck_agrees(name, kit_verdicts):
    results = check(wide_metal_cases.FOLDER / f"{name}.gds")
    mine = {result.rule: result for result in results if not result.passed}
    kit = {rule: points for rule, points in kit_verdicts[name]["fails"].items() if rule in RULE_NAMES}
    print(f"wide metal: {name} fails {sorted(mine) or 'nothing'} here, "
          f"{sorted(kit) or 'nothing'} in the kit's deck")
    assert sorted(mine) == sorted(kit)

    # the kit's place is the middle of its marker, which may reach past the run by up to the rule's space
    spaces = {rule.name: rule.space for rule in RULES}
    for rule, result in mine.items():
        x, y = place(result.where)
        reach = spaces[rule] / 2 + 1
        assert any(abs(x - kit_x) <= reach and abs(y - kit_y) <= reach for kit_x, kit_y in kit[rule]), \
            f"{rule} at {result.where} here, at {kit[rule]} in the kit's deck"
