# make checks runner and the npn arrays' substrate ties

import importlib.util
import sys
from pathlib import Path

import pytest

import klayout.db as db

from cistern import build
from cistern.checks import __main__ as runner
from cistern.checks import latchup
from cistern.checks.layout import CellLayout, Nets, Result, read_schematic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import guard_ring_cases as cases  # noqa: E402


def load_generator():
    spec = importlib.util.spec_from_file_location("npn_array_schematic", ROOT / "cells" / "npn_array_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_cell(folder, name, units):
    """Write an npn array cell file, its schematic and its layout into folder."""
    cell_file = folder / f"{name}.toml"
    cell_file.write_text(
        f'name = "{name}"\nunits = {list(units)}\npattern = "centroid"\ndummy_rings = 1\nmodel = "npn13G2"\n'
        'le = "0.9u"\nwe = "0.07u"\nring_width = 0.78\nring_contact_pitch = 0.36\n'
    )
    assert load_generator().main([str(cell_file), str(folder / f"{name}.spice")]) == 0
    assert build.main([str(cell_file), str(folder / f"{name}.gds")]) == 0
    return folder / f"{name}.gds", folder / f"{name}.spice"


def run(folder, names, capsys):
    code = runner.main(
        [*names, "--layout", str(folder / "{cell}.gds"), "--schematic", str(folder / "{cell}.spice")]
    )
    return code, capsys.readouterr().out


@pytest.fixture(scope="module")
def npn_1to4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("npn_1to4")
    print("checks: building a 1:4 array, whose centre leaves four inner dummies")
    build_cell(folder, "npn_1to4", (1, 4))
    return folder


def test_inner_dummies_of_a_1to4_array_are_tied(npn_1to4, capsys):
    print("checks: the 1:4 array's schematic ties its inner dummies to sub")
    spice = (npn_1to4 / "npn_1to4.spice").read_text()
    assert [line for line in spice.splitlines() if line.startswith("XDI")] == [
        f"XDI{index} sub sub sub sub npn13G2 Nx=1 le=0.9u we=0.07u" for index in range(1, 5)
    ]

    print("checks: every check passes on the 1:4 array, and its 20 dummies are drawn and tied")
    code, out = run(npn_1to4, ["npn_1to4"], capsys)
    print(out)
    assert code == 0
    assert "25 npn13G2 with 20 tied dummies" in out


def test_inner_dummy_left_floating_fails(npn_1to4, tmp_path, capsys):
    print("checks: the 1:4 array with the strap of one inner dummy cut fails on its dummies")
    pattern = ["DDDDD", "DDBDD", "DBABD", "DDBDD", "DDDDD"]
    pitch = (5800, 6210)
    row, column = 1, 1
    assert pattern[row][column] == "D"

    # cut the Metal1 strap between the tie line on the left and the inner dummy, half way along
    x = column * pitch[0] + pitch[0] // 4
    y = (len(pattern) - 1 - row) * pitch[1] + 2880
    layout, top = cases.read(npn_1to4 / "npn_1to4.gds")
    cases.cut(layout, top, db.Region(db.Box(x - 300, y - 400, x + 300, y + 400)), layers=("Metal1",))
    layout.write(str(tmp_path / "npn_1to4.gds"))
    (tmp_path / "npn_1to4.spice").write_text((npn_1to4 / "npn_1to4.spice").read_text())
    code, out = run(tmp_path, ["npn_1to4"], capsys)
    print(out)
    assert code == 1
    assert "FAIL npn_1to4 dummies: 25 npn13G2 with 19 tied dummies drawn, the schematic has 25 with 20; floating dummy" in out


def test_npn_arrays_keep_lu_b_with_margin():
    for name in ("npn_1to8", "npn_16to128"):
        print(f"checks: LU.b of {name} as built, with the contacted ties between its units")
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        cell = CellLayout(gds)
        (result,) = latchup.check(cell, Nets(cell), read_schematic(ROOT / "cells" / f"{name}.spice", name))
        print(f"checks: {name} LU.b {result.worst} at {result.where}")
        assert result.passed
        assert float(result.worst.split()[0]) < 5


def test_runner_passes_the_sample_cells(capsys):
    print("checks: make checks' runner on npn_1to8 and hvp_mirror as built")
    code = runner.main(["npn_1to8", "hvp_mirror"])
    out = capsys.readouterr().out
    assert code == 0
    assert out.splitlines()[-1].startswith("CHECKS PASS: ")
    assert "checks: npn_1to8 (build/gds/npn_1to8.gds, cells/npn_1to8.spice)" in out


def test_runner_fails_a_cell_without_its_ring(tmp_path, capsys):
    print("checks: npn_1to8 with its ring deleted fails with the line that the fault entries look for")
    cases.delete_ring(ROOT / "build" / "gds" / "npn_1to8.gds", tmp_path / "npn_1to8.gds")
    (tmp_path / "npn_1to8.spice").write_text((ROOT / "cells" / "npn_1to8.spice").read_text())
    code, out = run(tmp_path, ["npn_1to8"], capsys)
    assert code == 1
    assert "FAIL npn_1to8 ring npn: in no closed p+ ring" in out
    assert out.splitlines()[-1].startswith("CHECKS FAIL: ")


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "other_cell", "no_schematic"])
def test_runner_fails_what_it_cannot_read(damage, tmp_path, capsys):
    print(f"checks: a {damage} input stops the runner with exit code 2")
    gds, spice = tmp_path / "npn_1to8.gds", tmp_path / "npn_1to8.spice"
    spice.write_text((ROOT / "cells" / "npn_1to8.spice").read_text())
    gds.write_bytes((ROOT / "build" / "gds" / "npn_1to8.gds").read_bytes())
    if damage == "missing":
        gds.unlink()
    elif damage == "empty":
        gds.write_bytes(b"")
    elif damage == "garbled":
        gds.write_bytes(b"not a GDS file\n" * 20)
    elif damage == "other_cell":
        gds.write_bytes((ROOT / "build" / "gds" / "npn_16to128.gds").read_bytes())
    else:
        spice.unlink()
    code, out = run(tmp_path, ["npn_1to8"], capsys)
    print(out)
    assert code == 2
    assert "checks: npn_1to8 cannot be checked: " in out
    assert out.splitlines()[-1].startswith("CHECKS FAIL: 1 cell(s) could not be checked (npn_1to8)")


def test_table_aligns_and_orders_its_lines():
    print("checks: the table keeps the results' order and marks a failure")
    results = [
        Result("a", "LU.b", "2.100 um", "<= 20.000 um", True, "(1.000, 2.000) um"),
        Result("long_name", "ring npn", "in no closed p+ ring", "closed", False, ""),
    ]
    lines = runner.table(results).splitlines()
    assert lines[0].split() == ["cell", "rule", "worst", "limit", "verdict", "where"]
    assert set(lines[1]) <= {"-", " "}
    assert lines[2].startswith("a          LU.b")
    assert " pass " in lines[2] and " FAIL" in lines[3]
    assert lines[2].index("LU.b") == lines[3].index("ring npn")
