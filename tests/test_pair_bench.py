# Pair bench and npn array generator tests

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cistern.figures import diode_dvbe_mv, read_figures
from cistern.spice import run_deck
from conftest import load_generator

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "npn_array_schematic.py"
CELL_FILE = ROOT / "cells" / "npn_1to8.toml"
SCHEMATIC = ROOT / "cells" / "npn_1to8.spice"
DECK = ROOT / "benches" / "pair.sp"
FIGURES = ["vb1_v", "vb2_v", "dvbe_mv"]

# nf of the kit's npn13G2 model card
EMISSION = 1.018


def run_generator(source, target):
    return subprocess.run(
        [sys.executable, str(GENERATOR), str(source), str(target)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# every npn array cell; the band-gap design file in cells/ has a generator of its own
@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "cells").glob("npn_*.toml")))
def test_committed_schematic_is_current(cell, tmp_path):
    print(f"generator: regenerating cells/{cell}.spice")
    target = tmp_path / f"{cell}.spice"
    result = run_generator(f"cells/{cell}.toml", target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (ROOT / "cells" / f"{cell}.spice").read_text(), f"cells/{cell}.spice is stale, run the generator"


def test_unit_and_dummy_counts():
    generator = load_generator()

    print("generator: grid shapes and dummy counts")
    assert generator.grid_shape([1, 8]) == (3, 3)
    assert generator.dummy_count([1, 8], 1) == 16
    assert generator.dummy_count([1, 8], 2) == 40
    assert generator.dummy_count([1, 8], 0) == 0
    assert generator.grid_shape([1, 2]) == (1, 3)
    assert generator.grid_shape([4, 4]) == (3, 3)
    assert generator.inner_dummy_count([4, 4]) == 1
    assert generator.grid_shape([2, 2]) == (2, 2)
    assert generator.grid_shape([2, 4]) == (2, 3)

    print("generator: instances of the committed schematic")
    text = SCHEMATIC.read_text()
    expected = ["XQ1_1"] + [f"XQ2_{unit}" for unit in range(1, 9)] + [f"XD{dummy}" for dummy in range(1, 17)]
    assert re.findall(r"^X\S+", text, re.MULTILINE) == expected
    assert "\nXQ1_1 c1 b1 e1 sub npn13G2 Nx=1 le=0.9u we=0.07u\n" in text
    assert "\nXQ2_8 c2 b2 e2 sub npn13G2 Nx=1 le=0.9u we=0.07u\n" in text
    assert "\nXD16 sub sub sub sub npn13G2 Nx=1 le=0.9u we=0.07u\n" in text


GOOD_CELL = CELL_FILE.read_text()
BAD_CELLS = {
    "zero units": (GOOD_CELL.replace("units = [1, 8]", "units = [0, 8]"), "must be positive"),
    "negative units": (GOOD_CELL.replace("units = [1, 8]", "units = [1, -8]"), "must be positive"),
    "negative rings": (GOOD_CELL.replace("dummy_rings = 1", "dummy_rings = -1"), "must not be negative"),
    "missing key": (GOOD_CELL.replace('model = "npn13G2"', ""), "'model' is missing"),
    "garbled file": (GOOD_CELL.replace("units = [1, 8]", "units = [1, 8"), "not a readable TOML file"),
    "both counts odd": (GOOD_CELL.replace("units = [1, 8]", "units = [1, 1]"),
                        "devices Q1 and Q2 have odd unit counts"),
    "both counts odd at 1:3": (GOOD_CELL.replace("units = [1, 8]", "units = [3, 9]"), "only one device can take the centre cell"),
    "ratio not 1:N": (GOOD_CELL.replace("units = [1, 8]", "units = [2, 3]"), "is no 1:N ratio, because 3 is no multiple of 2"),
    "one device": (GOOD_CELL.replace("units = [1, 8]", "units = [8]"), "unit counts of two devices, not 1"),
    "three devices": (GOOD_CELL.replace("units = [1, 8]", "units = [1, 2, 4]"), "unit counts of two devices, not 3"),
    "unknown key": (GOOD_CELL.replace("dummy_rings = 1", "dummy_rings = 1\ndummy_ring_count = 2"),
                    "unknown keys dummy_ring_count; the known keys are dummy_rings, le, model, name, pattern, "
                    "ring_contact_pitch, ring_width, units, we"),
    "other emitter length": (GOOD_CELL.replace('le = "0.9u"', 'le = "1.8u"'), "key 'le' must be '0.9u'"),
    "other model": (GOOD_CELL.replace('model = "npn13G2"', 'model = "nokit"'), "key 'model' must be 'npn13G2'"),
}


@pytest.mark.parametrize("case", BAD_CELLS)
def test_bad_cell_file(case, tmp_path):
    text, message = BAD_CELLS[case]
    assert text != GOOD_CELL
    source = tmp_path / "bad.toml"
    source.write_text(text)
    target = tmp_path / "bad.spice"
    generator = load_generator()

    print(f"generator: refusing {case}")
    with pytest.raises(generator.CellFileError, match=message):
        generator.read_cell(source)

    print(f"generator: command line with {case}")
    result = run_generator(source, target)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


def test_unknown_key_case_file_is_refused(tmp_path):
    print("generator: the trial's npn cell file with dummy_ring_count is refused")
    target = tmp_path / "npn_array_unknown_key.spice"
    result = run_generator(ROOT / "tests" / "cases" / "npn_array_unknown_key.toml", target)
    assert result.returncode == 1
    assert "unknown keys dummy_ring_count" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("units", [[1, 2], [3, 6], [2, 2], [1, 1]])
def test_one_odd_count_at_most(units):
    generator = load_generator()
    print(f"generator: units {units}, just inside and past one odd count")
    if sum(count % 2 for count in units) > 1:
        with pytest.raises(generator.CellFileError, match="cannot be centred"):
            generator.grid_shape(units)
    else:
        rows, columns = generator.grid_shape(units)
        assert rows * columns >= sum(units)


def test_pair_bench_dvbe(tmp_path):
    # Give the deck the supply parameter that signoff sets from each corner
    lines = DECK.read_text().splitlines(keepends=True)
    deck = lines[0] + ".param vdd=3.3\n" + "".join(lines[1:]).replace("../cells/", f"{ROOT}/cells/")

    print("pair bench: running ngspice at hbt_typ and 27 C")
    log = run_deck(deck, tmp_path, "pair.sp")

    print("pair bench: checking the figures")
    figures = read_figures(log, FIGURES)
    recomputed = 1000 * (figures["vb1_v"] - figures["vb2_v"])
    units = tomllib.loads(GOOD_CELL)["units"]
    expected = diode_dvbe_mv(units[1] / units[0], EMISSION, 27)
    print(f"pair bench: dvbe_mv {figures['dvbe_mv']:.3f}, from the bases {recomputed:.3f}, expected {expected:.3f}")
    assert recomputed == pytest.approx(figures["dvbe_mv"], abs=0.01)
    assert figures["dvbe_mv"] == pytest.approx(expected, abs=1.0)
    assert recomputed == pytest.approx(expected, abs=1.0)
