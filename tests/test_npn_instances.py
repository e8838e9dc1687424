# npn13G2 instance count tests

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cistern import npn_instances
from cistern.npn_instances import NetlistError
from conftest import load_generator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_CELL = CASES / "npn_instances_cell.toml"
CONFIG = "signoff/primitives.toml"


def npn_array_cells():
    """Return the cells of the primitive sign-off whose parameter file has units."""
    library = tomllib.loads((ROOT / CONFIG).read_text())["library"]
    cells = []
    for cell in library["cells"]:
        parameters = tomllib.loads((ROOT / "cells" / f"{cell}.toml").read_text())
        if "units" in parameters:
            cells.append(cell)
    return cells


NPN_CELLS = npn_array_cells()


def cell_units(cell):
    return tomllib.loads((ROOT / "cells" / f"{cell}.toml").read_text())["units"]


def counts(result):
    return [device.instances for device in result.devices]


def test_signoff_lists_npn_array_cells():
    print(f"npn instances: {CONFIG} lists {', '.join(NPN_CELLS) or 'no npn array cell'}")
    assert NPN_CELLS, f"{CONFIG} lists no cell whose cells/CELL.toml has units"


@pytest.mark.parametrize("cell", NPN_CELLS)
def test_extracted_cell_keeps_every_unit(cell, tmp_path):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    assert shutil.which("signoff"), "signoff is not on PATH, install it and run make build"
    assert layout.exists(), f"{layout.relative_to(ROOT)} is missing, run make build"

    # extract, and refuse a netlist left over from an earlier run
    print(f"npn instances: signoff extract {CONFIG} {cell}")
    start = tmp_path / "start"
    start.touch()
    run = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT)))
    assert run.returncode == 0, f"signoff extract failed, run make build\n{run.stdout}{run.stderr}"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.exists(), f"signoff extract wrote no {netlist.relative_to(ROOT)}\n{run.stdout}{run.stderr}"
    assert netlist.stat().st_mtime_ns >= start.stat().st_mtime_ns, f"{netlist.relative_to(ROOT)} is older than the run"

    # count the units
    result = npn_instances.count(netlist, ROOT / "cells" / f"{cell}.toml")
    lines, passed = npn_instances.report(result, netlist.relative_to(ROOT))
    print("\n".join(lines))
    assert counts(result) == cell_units(cell)
    assert passed


@pytest.mark.parametrize("cell", NPN_CELLS)
def test_schematic_keeps_every_unit(cell):
    print(f"npn instances: counting cells/{cell}.spice against its own parameter file")
    result = npn_instances.count(ROOT / "cells" / f"{cell}.spice", ROOT / "cells" / f"{cell}.toml")
    lines, passed = npn_instances.report(result, f"cells/{cell}.spice")
    print("\n".join(lines))
    assert counts(result) == cell_units(cell)
    assert result.dummies == result.schematic_dummies
    assert passed


def test_case_schematic_is_the_generators(tmp_path):
    print("npn instances: the case cell's schematic is the generator's output")
    generator = load_generator()
    target = tmp_path / "npn_instances_cell.spice"
    assert generator.main([str(CASE_CELL), str(target)]) == 0
    assert target.read_text() == CASE_CELL.with_suffix(".spice").read_text()


def test_case_netlists_are_the_generators(tmp_path):
    print("npn instances: the case netlists are the output of tests/cases/npn_instances_cases.py")
    run = subprocess.run([sys.executable, str(CASES / "npn_instances_cases.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    written = sorted(tmp_path.glob("npn_instances_*.spice"))
    assert len(written) == 18
    for path in written:
        assert path.read_text() == (CASES / path.name).read_text(), f"{path.name} differs from its generator"


# Netlists of the case cell, Q1 with 2 units and Q2 with 16, and the counts each must give
COUNTED = {
    "cell": ([2, 16], True),
    "exact": ([2, 16], True),
    "swapped": ([2, 16], True),
    "merged": ([2, 1], False),
    "nx": ([2, 2], False),
    "missing_unit": ([2, 15], False),
    "extra_unit": ([2, 17], False),
    "missing_device": ([0, 16], False),
    "stray": ([2, 16], False),
}


@pytest.mark.parametrize("case", COUNTED)
def test_case_counts(case):
    expected, verdict = COUNTED[case]
    print(f"npn instances: counting npn_instances_{case}.spice, expecting {expected}")
    result = npn_instances.count(CASES / f"npn_instances_{case}.spice", CASE_CELL)
    lines, passed = npn_instances.report(result, case)
    print("\n".join(lines))
    assert counts(result) == expected
    assert result.dummies == 24
    assert passed is verdict


def test_case_verdicts_name_the_fault():
    print("npn instances: verdicts of a merged, a short, a long and an absent device")
    merged = npn_instances.count(CASES / "npn_instances_merged.spice", CASE_CELL)
    assert npn_instances.verdict(merged.devices[1]) == "FAIL, fewer instances than units (1 with m or Nx other than 1)"
    assert npn_instances.verdict(merged.devices[0]) == "ok"
    short = npn_instances.count(CASES / "npn_instances_missing_unit.spice", CASE_CELL)
    assert npn_instances.verdict(short.devices[1]) == "FAIL, fewer instances than units"
    long = npn_instances.count(CASES / "npn_instances_extra_unit.spice", CASE_CELL)
    assert npn_instances.verdict(long.devices[1]) == "FAIL, more instances than units"
    absent = npn_instances.count(CASES / "npn_instances_missing_device.spice", CASE_CELL)
    assert npn_instances.verdict(absent.devices[0]) == "FAIL, not found"
    stray = npn_instances.count(CASES / "npn_instances_stray.spice", CASE_CELL)
    assert [element.nodes[:3] for element in stray.stray] == [["c1", "b1", "sub"]]


# Inputs that cannot be counted, with words that the error must hold
REFUSED = {
    "garbled": ("npn_instances_garbled.spice", "npn_instances_cell.toml", "cannot read 's{b'"),
    "empty": ("npn_instances_empty.spice", "npn_instances_cell.toml", "is empty"),
    "missing": ("npn_instances_absent.spice", "npn_instances_cell.toml", "cannot be read"),
    "no npn13G2": ("npn_instances_no_npn.spice", "npn_instances_cell.toml", "no npn13G2 instance"),
    "hierarchical": ("npn_instances_hierarchical.spice", "npn_instances_cell.toml", "not flat"),
    "other cell": ("npn_instances_other_cell.spice", "npn_instances_cell.toml", "not cell npn_instances_cell"),
    "cell file without units": ("npn_instances_exact.spice", "npn_instances_no_units.toml", "no 'units'"),
    "missing cell file": ("npn_instances_exact.spice", "npn_instances_absent.toml", "cannot be read"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused_inputs(case):
    netlist, cell, words = REFUSED[case]
    print(f"npn instances: refusing the {case} input")
    assert not (CASES / "npn_instances_absent.spice").exists()
    with pytest.raises(NetlistError, match=words.replace("{", r"\{")):
        npn_instances.count(CASES / netlist, CASES / cell)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "cistern.npn_instances", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_command_line_exit_codes():
    print("npn instances: the command passes the exact case")
    run = command(CASES / "npn_instances_exact.spice", CASE_CELL)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:2] == ["Q1  c1 b1 e1  units 2  instances 2  ok", "Q2  c2 b2 e2  units 16  instances 16  ok"]
    assert lines[-1].startswith("npn_instances: PASS")

    print("npn instances: the command fails the merged case")
    run = command(CASES / "npn_instances_merged.spice", CASE_CELL)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1].startswith("npn_instances: FAIL")

    print("npn instances: the command fails a missing netlist with one line on stderr")
    run = command(CASES / "npn_instances_absent.spice", CASE_CELL)
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and "cannot be read" in run.stderr

    print("npn instances: a wrong argument count prints the usage")
    run = command(CASE_CELL)
    assert run.returncode == 2
    assert run.stderr.startswith("usage:")


# Netlists with hierarchy, flattened from their top subcircuit

def case_devices(c1="c1", b1="b1", e1="e1", c2="c2", b2="b2", e2="e2"):
    return [npn_instances.Device("Q1", (c1, b1, e1), 2), npn_instances.Device("Q2", (c2, b2, e2), 16)]


def test_flat_count_of_one_level():
    print("npn instances: the hierarchical case counts 2 and 16 units once flattened")
    result = npn_instances.count_flat(CASES / "npn_instances_hierarchical.spice", "npn_instances_cell", case_devices())
    print("\n".join(npn_instances.report(result, "hierarchical")[0]))
    assert counts(result) == [2, 16]
    assert (result.dummies, result.stray) == (0, [])


def test_flat_count_of_two_levels():
    print("npn instances: the nested case counts 2 and 16 units and 3 dummies on the top's nets")
    path = CASES / "npn_instances_nested.spice"
    devices = case_devices("q1c", "q1b", "q1e", "q2c", "q2b", "q2e")
    result = npn_instances.count_flat(path, "npn_top", devices)
    lines, passed = npn_instances.report(result, "nested")
    print("\n".join(lines))
    assert counts(result) == [2, 16]
    assert result.dummies == 3
    assert passed

    # name inner nets and instances by their path
    leaves = npn_instances.flatten(npn_instances.parse_netlist(path), "npn_top", "nested")
    assert len(leaves) == 21
    assert [(leaf.name, leaf.nodes) for leaf in leaves if "xarray.d" in leaf.nodes] == [
        ("xarray.x9.x0", ["xarray.d"] * 3 + ["gnd"]), ("xarray.x9.x1", ["xarray.d"] * 3 + ["gnd"]),
    ]
    assert ("xarray.x10", ["gnd"] * 4) in [(leaf.name, leaf.nodes) for leaf in leaves]


def test_flat_count_keeps_the_flat_refusal():
    print("npn instances: the flat count of a cell still refuses the nested case")
    with pytest.raises(NetlistError, match="not flat"):
        npn_instances.count(CASES / "npn_instances_nested.spice", CASE_CELL)


# Hierarchical inputs that cannot be flattened, with words that the error must hold
REFUSED_FLAT = {
    "short instance": ("npn_instances_nested_ports.spice", "npn_top", "xarray has 6 nodes, subcircuit array has 7 ports"),
    "scaled instance": ("npn_instances_nested_scaled.spice", "npn_top", "xarray passes m to array"),
    "loop": ("npn_instances_nested_loop.spice", "npn_top", "X2 places pair inside itself"),
    "defined twice": ("npn_instances_nested_twice.spice", "npn_top", "subcircuit pair is defined twice"),
    "missing top": ("npn_instances_nested.spice", "absent", "has no subcircuit absent"),
    "no npn13G2": ("npn_instances_no_npn.spice", "npn_instances_cell", "no npn13G2 instance under npn_instances_cell"),
    "garbled": ("npn_instances_garbled.spice", "npn_instances_cell", "cannot read 's{b'"),
    "missing": ("npn_instances_absent.spice", "npn_instances_cell", "cannot be read"),
}


@pytest.mark.parametrize("case", REFUSED_FLAT)
def test_refused_flat_inputs(case):
    netlist, top, words = REFUSED_FLAT[case]
    print(f"npn instances: refusing to flatten the {case} input")
    with pytest.raises(NetlistError, match=words.replace("{", r"\{")):
        npn_instances.count_flat(CASES / netlist, top, case_devices())


# The band-gap netlist, whose Monte Carlo draws one area sample per npn13G2 instance

BANDGAP_NETS = {
    "q1": ("b0", "b0", "vss"),
    "q5": ("a", "a", "b0"),
    "q2": ("y", "b0", "e2"),
    "q4": ("x", "b4", "y"),
    "q3": ("c3", "y", "vss"),
    "q2r": ("cr", "b0", "er"),
}


def test_bandgap_keeps_one_instance_per_unit():
    units = tomllib.loads((ROOT / "cells" / "bandgap_design.toml").read_text())["units"]
    devices = [npn_instances.Device(name.upper(), nets, units[name]) for name, nets in BANDGAP_NETS.items()]
    print(f"npn instances: counting cells/bandgap.spice flattened from bandgap against [units] {units}")
    result = npn_instances.count_flat(ROOT / "cells" / "bandgap.spice", "bandgap", devices)
    lines, passed = npn_instances.report(result, "cells/bandgap.spice")
    print("\n".join(lines))
    assert counts(result) == [units[name] for name in BANDGAP_NETS]
    assert [device.scaled for device in result.devices] == [0] * len(devices)
    assert result.stray == []
    assert passed

    # every dummy ends on vss
    leaves = npn_instances.flatten(npn_instances.parse_netlist(ROOT / "cells" / "bandgap.spice"), "bandgap", "bandgap")
    dummies = [leaf for leaf in leaves if leaf.model == "npn13g2" and npn_instances.is_dummy(leaf)]
    generator, counted = load_generator(), [units[name] for name in BANDGAP_NETS]
    assert len(dummies) == result.dummies == generator.dummy_count(counted, 1) + generator.inner_dummy_count(counted)
    assert all(leaf.nodes == ["vss"] * 4 for leaf in dummies)
