# Probe findings on the layout checks

import sys
from pathlib import Path

import pytest

from cistern.checks import __main__ as runner
from cistern.checks import emitter, guard_ring, wide_metal
from cistern.checks.layout import CellLayout, Nets, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import guard_ring_cases  # noqa: E402
import probe_cases as cases  # noqa: E402

WIDE_RULES = {rule.name for rule in wide_metal.RULES}
NPN_SCHEMATIC = ROOT / "cells" / "npn_1to8.spice"


def listed_miss(reason):
    """Mark a case that the checks get wrong today; only a failed assertion counts as the miss."""
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {reason}")


@pytest.fixture(scope="module")
def npn_1to8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe_npn_1to8")
    print("probe: building npn_1to8")
    return guard_ring_cases.build_sample("npn_1to8", folder)


def show(results):
    for result in results:
        state = "pass" if result.passed else "FAIL"
        print(f"probe: {result.cell} {result.rule}: {state}, {result.worst} at {result.where or '-'}")
    return {result.rule: result for result in results}


def cell_results(name, gds, spice):
    """Run the runner's four checks on one cell and return its results by rule and the checks' error messages."""
    found, errors = runner.check_cell(name, gds, spice)
    for error in errors:
        print(f"probe: {name} cannot be checked by {error}")
    return show(found), errors


def ring_results(name, gds, spice):
    cell = CellLayout(gds)
    return show(guard_ring.check(cell, Nets(cell), read_schematic(spice, name)))


def run(arguments, capsys):
    code = runner.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    print(out)
    return code, out


def usage(arguments, capsys):
    """Return the runner's exit code, or the exception that ended it otherwise, and its error output."""
    try:
        runner.main(arguments)
        code = 0
    except SystemExit as stop:
        code = stop.code
    except Exception as error:
        code = f"{type(error).__name__}: {error}"
    err = capsys.readouterr().err
    print(f"probe: the runner ended with {code}: {err.strip()}")
    return code, err


def copy_to(folder, source):
    folder.mkdir()
    target = folder / source.name
    target.write_bytes(source.read_bytes())
    return target


# Kit capacitors

def test_cmim_tile_passes(tmp_path, capsys):
    print("probe: a 2 x 2 tile of the kit's cmim PCell against four cap_cmim passes every rule")
    gds = cases.cmim_tile(tmp_path)
    spice = cases.schematic("probe_cmim")
    results, errors = cell_results("probe_cmim", gds, spice)
    assert errors == []
    assert results["LU.b"].worst == "no N+ Activ outside an NWell"
    assert results["dummies"].worst == "no device"
    assert results["emitter"].worst == "no npn13G2 in the layout or the schematic"

    print("probe: the Metal5 plates are read as wide lines")
    assert results["M5.e"].worst.startswith("no neighbour within")
    assert results["M5.f"].worst.startswith("no neighbour within")
    assert set(results) == WIDE_RULES | {"LU.b", "dummies", "emitter"}
    assert all(result.passed for result in results.values())

    code, out = run(["probe_cmim", "--layout", gds, "--schematic", spice], capsys)
    assert code == 0
    assert out.splitlines()[-1].startswith("CHECKS PASS: ")


def test_cmim_with_three_nodes_cannot_be_checked(tmp_path, capsys):
    print("probe: a cap_cmim written with a third node stops the runner")
    gds = cases.cmim_tile(tmp_path)
    spice = tmp_path / "probe_cmim.spice"
    spice.write_text(cases.schematic("probe_cmim").read_text().replace("XC1 top bot ", "XC1 top bot sub "))
    code, out = run(["probe_cmim", "--layout", gds, "--schematic", spice], capsys)
    assert code == 2
    assert f"{spice}:3: xc1 has 3 nodes, the kit's cap_cmim has 2" in out


# Ring corners

@pytest.mark.parametrize("corner", ["lower left", "lower right", "upper left", "upper right"])
def test_ring_cut_to_a_corner_point_is_open(npn_1to8, corner, tmp_path):
    print(f"probe: npn_1to8 with its ring's {corner} corner square of Activ removed")
    gds = tmp_path / "npn_1to8.gds"
    x, y = cases.cut_corner(npn_1to8, gds, corner)
    print(f"probe: the two sides touch at ({x / 1000:.3f}, {y / 1000:.3f}) um only")
    result = ring_results("npn_1to8", gds, NPN_SCHEMATIC)["ring npn"]
    assert not result.passed
    assert result.worst.startswith("in no closed p+ ring")


@pytest.mark.parametrize("corner", ["lower left", "upper right"])
def test_ring_with_a_1nm_neck_at_the_corner_stays_closed(npn_1to8, corner, tmp_path):
    print(f"probe: npn_1to8 with its ring's {corner} corner cut down to a 1 nm neck")
    gds = tmp_path / "npn_1to8.gds"
    cases.cut_corner(npn_1to8, gds, corner, neck=1)
    result = ring_results("npn_1to8", gds, NPN_SCHEMATIC)["ring npn"]
    assert result.passed, result


# Dummies and nested rings

@pytest.mark.parametrize("inner_net, verdict, tail", [
    ("sub", True, "2 NMOS fingers with 1 tied dummies"),
    ("x", False, "; dummy on x, not on the ring net"),
    ("", False, "; floating dummy"),
])
def test_dummy_strapped_to_an_inner_ring(inner_net, verdict, tail, tmp_path):
    print(f"probe: a dummy strapped to an inner p+ ring labelled {inner_net or 'nothing'}, inside a ring on sub")
    gds = cases.nested_rings(tmp_path, inner_net)
    results = ring_results("probe_nest", gds, cases.schematic("probe_nest"))
    assert results["ring nmos"].passed
    assert results["dummies"].passed is verdict
    assert results["dummies"].worst.endswith(tail)
    if not verdict:
        drawn = "2 NMOS fingers with 0 tied dummies drawn, the schematic has 2 with 1"
        assert results["dummies"].worst.startswith(drawn)
        assert results["dummies"].where == "(11.850, 5.000) um"


# Schematic lines outside the subcircuit

def test_lines_after_ends_cannot_be_checked(tmp_path, capsys):
    gds = cases.mos_in_ring(tmp_path, "n", butted=False)
    print("probe: an NMOS in its ring passes against its schematic")
    code, out = run(["probe_nmos", "--layout", gds, "--schematic", cases.schematic("probe_nmos")], capsys)
    assert code == 0

    print("probe: the same cell against a schematic with two dummy lines after .ends")
    spice = cases.schematic("probe_nmos_after_ends")
    code, out = run(["probe_nmos", "--layout", gds, "--schematic", spice], capsys)
    assert code == 2
    assert f"checks: probe_nmos cannot be checked: {spice}:5: XD1 stands outside every subcircuit" in out
    assert out.splitlines()[-1].startswith("CHECKS FAIL: 1 cell(s) could not be checked (probe_nmos)")


# Non-Manhattan metal

def test_bent_metal2_leaves_the_other_checks(npn_1to8, tmp_path, capsys):
    print("probe: npn_1to8 as built and with a Metal2 wire bent at 45 degrees far from the cell")
    plain = copy_to(tmp_path / "plain", npn_1to8)
    (tmp_path / "bent").mkdir()
    bent = tmp_path / "bent" / "npn_1to8.gds"
    cases.add_bent_metal2(npn_1to8, bent)
    before, _ = cell_results("npn_1to8", plain, NPN_SCHEMATIC)
    after, errors = cell_results("npn_1to8", bent, NPN_SCHEMATIC)

    print("probe: only the wide-metal check is marked as not checkable")
    assert len(errors) == 1 and errors[0].startswith("wide metal: ")
    assert "Metal2 has a non-Manhattan edge" in errors[0]
    assert after["wide metal"].worst == "cannot be checked" and not after["wide metal"].passed
    assert set(after) == (set(before) - WIDE_RULES) | {"wide metal"}
    for rule in ("LU.b", "ring npn", "dummies", "emitter"):
        assert after[rule] == before[rule]

    print("probe: the runner prints the other figures and exits 2")
    code, out = run(["npn_1to8", "--layout", bent, "--schematic", NPN_SCHEMATIC], capsys)
    assert code == 2
    assert "checks: npn_1to8 cannot be checked by wide metal: " in out
    rows = [line.split() for line in out.splitlines() if line.startswith("npn_1to8 ")]
    assert {row[1] for row in rows} >= {"LU.b", "ring", "dummies", "emitter", "wide"}
    assert out.splitlines()[-1].startswith("CHECKS FAIL: 1 cell(s) could not be checked (npn_1to8)")


# Path patterns

@pytest.mark.parametrize("option, pattern", [
    ("--layout", "build/gds/{name}.gds"),
    ("--schematic", "cells/{0}.spice"),
    ("--layout", "build/gds/{cell.gds"),
    ("--layout", "build/gds/{cell:d}.gds"),
])
def test_misspelt_pattern_is_a_usage_error(option, pattern, capsys):
    print(f"probe: {option} {pattern}")
    code, err = usage(["npn_1to8", option, pattern], capsys)
    assert code == 2
    assert f"{option} {pattern!r} may hold the field {{cell}} and no other" in err


def test_pattern_with_an_attribute_is_a_usage_error(capsys):
    print("probe: --layout build/gds/{cell.name}.gds")
    code, err = usage(["npn_1to8", "--layout", "build/gds/{cell.name}.gds"], capsys)
    assert code == 2
    assert "may hold the field {cell} and no other" in err


# Wide metal beside a via pad

@pytest.mark.parametrize("metal, space, margin", [
    ("Metal1", 200, -20),
    ("Metal1", 210, -10),
    ("Metal1", 219, -1),
    ("Metal1", 220, 0),
    ("Metal2", 210, -30),
])
def test_via_pad_on_a_neighbour(metal, space, margin, tmp_path):
    rule = "M1.e" if metal == "Metal1" else "M2.e"
    print(f"probe: {metal} neighbour at {space} nm over 1.98 um with a 0.26 um pad 0.18 um from a 0.5 um line")
    results = show(wide_metal.check(cases.via_pad(tmp_path, metal, space)))
    result = results[rule]
    assert result.worst == f"{margin / 1000:.3f} um (space {space / 1000:.3f} um over 1.980 um)"
    assert result.passed is (margin >= 0)
    assert result.where.startswith("(1.490, ")


def test_via_pad_alone(tmp_path):
    print("probe: the 0.26 um pad alone, 0.18 um from a 0.5 um line")
    results = show(wide_metal.check(cases.via_pad(tmp_path, "Metal1", None)))
    assert results["M1.e"].passed
    assert results["M1.e"].worst == "no neighbour within 0.440 um over a run above 1.000 um"


# Listed misses: butted rings

@pytest.mark.parametrize("kind", ["p", "n"])
def test_finger_spaced_from_its_ring_passes(kind, tmp_path):
    name = f"probe_{kind}mos"
    print(f"probe: {name} with its source strapped to the ring across a gap")
    results = ring_results(name, cases.mos_in_ring(tmp_path, kind, butted=False), cases.schematic(name))
    assert results[f"ring {kind}mos"].passed
    assert results["dummies"].passed


@pytest.mark.parametrize("kind", ["p", "n"])
def test_butted_source_joins_the_ring_activ(kind, tmp_path):
    name = f"probe_{kind}mos"
    print(f"probe: {name} with its source butted to the ring has one Activ polygon")
    for butted, count in ((False, 2), (True, 1)):
        folder = tmp_path / str(butted)
        folder.mkdir()
        cell = CellLayout(cases.mos_in_ring(folder, kind, butted))
        assert cell.region("Activ").count() == count


@listed_miss("the ring check takes a finger's footprint as all Activ that touches its gate, so a source butted "
             "to its ring takes in the ring itself, no ring hole holds the footprint, and the finger is "
             "reported in no closed ring (a false alarm)")
@pytest.mark.parametrize("kind", ["p", "n"])
def test_finger_butted_to_its_ring_passes(kind, tmp_path):
    name = f"probe_{kind}mos"
    print(f"probe: {name} with its source Activ butted to its ring")
    results = ring_results(name, cases.mos_in_ring(tmp_path, kind, butted=True), cases.schematic(name))
    assert results[f"ring {kind}mos"].passed, results[f"ring {kind}mos"]


# Listed misses: npn ring joined to the tie mesh

def test_filled_ring_gap_joins_ring_and_mesh(npn_1to8, tmp_path):
    print("probe: p+ in the gap between npn_1to8's ring and its units' tie mesh leaves one closed p+ polygon")
    before, after = cases.fill_ring_gap(npn_1to8, tmp_path / "npn_1to8.gds")
    print(f"probe: {before} closed p+ polygons before, {after} after")
    assert before >= 2
    assert after == 1


@listed_miss("p+ filling the gap joins the ring and the units' tie mesh into one polygon, whose holes each hold one "
             "unit's TRANS but not its whole tie, so the ring check fails every unit (a false alarm)")
def test_filled_ring_gap_passes(npn_1to8, tmp_path):
    print("probe: npn_1to8 with the gap between its ring and its units' tie mesh filled with p+")
    gds = tmp_path / "npn_1to8.gds"
    cases.fill_ring_gap(npn_1to8, gds)
    result = ring_results("npn_1to8", gds, NPN_SCHEMATIC)["ring npn"]
    assert result.passed, result


# Listed misses: ring nets

def test_rings_on_their_own_wells_pass(tmp_path):
    print("probe: two PMOS in NWells of their own, each ring on its finger's body")
    results = ring_results("probe_wells", cases.two_wells(tmp_path, swapped=False), cases.schematic("probe_wells"))
    assert results["ring pmos"].passed
    assert results["dummies"].passed


@listed_miss("the ring check compares each ring's net with the union of the schematic's well nets, not with the "
             "body of the device that the ring holds, so two swapped ring labels pass")
def test_swapped_well_rings_fail(tmp_path):
    print("probe: two PMOS with bodies vdd and vdda, the labels of their rings swapped")
    results = ring_results("probe_wells", cases.two_wells(tmp_path, swapped=True), cases.schematic("probe_wells"))
    assert not results["ring pmos"].passed, results["ring pmos"]


def test_second_label_shorts_the_ring(npn_1to8, tmp_path):
    print("probe: a c1 label on npn_1to8's ring joins c1 to the ring net")
    gds = tmp_path / "npn_1to8.gds"
    cases.label_ring(npn_1to8, gds, "c1")
    nets = Nets(CellLayout(gds))
    ring = {net.cluster_id for net in nets.named("sub")}
    assert ring & {net.cluster_id for net in nets.named("c1")}


@listed_miss("every check takes a net by any of its labels, so a ring labelled both sub and the port c1 still "
             "counts as on sub and every rule passes; the short is left to lvs")
def test_second_label_on_the_ring_fails(npn_1to8, tmp_path, capsys):
    print("probe: npn_1to8 with a c1 label on its ring's Metal1")
    cases.label_ring(npn_1to8, tmp_path / "npn_1to8.gds", "c1")
    code, out = run(["npn_1to8", "--layout", tmp_path / "npn_1to8.gds", "--schematic", NPN_SCHEMATIC], capsys)
    assert code == 1


# Listed misses: emitter sizes

def test_npn_sizes_as_drawn_pass(tmp_path):
    print("probe: four npn13G2, turned and mirrored, against a schematic with their sizes")
    cell = CellLayout(cases.npn_quad(tmp_path))
    result = show(emitter.check(cell, read_schematic(cases.schematic("probe_npn"), "probe_npn")))["emitter"]
    assert result.passed
    assert result.worst.startswith("4 npn13G2 as in the schematic")


@listed_miss("the emitter check compares the drawn and the schematic sizes as a multiset and reads no emitter "
             "net, so sizes swapped between two devices pass")
def test_npn_sizes_swapped_fail(tmp_path):
    print("probe: le=1.5u given to the npn13G2 on e2 in the schematic and drawn on the one on e3")
    cell = CellLayout(cases.npn_quad(tmp_path))
    spice = cases.schematic("probe_npn_le_swapped")
    result = show(emitter.check(cell, read_schematic(spice, "probe_npn")))["emitter"]
    assert not result.passed, result
