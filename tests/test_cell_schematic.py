# Cell schematic generator choice tests

from pathlib import Path

import pytest

from conftest import imported_packages, load_script

ROOT = Path(__file__).resolve().parent.parent
CHOOSER = ROOT / "cells" / "schematic.py"


def load_chooser():
    return load_script(CHOOSER)


chooser = load_chooser()


@pytest.mark.parametrize("cell, generator", [
    ("npn_1to8", "npn_array_schematic"),
    ("rppd_strip", "resistor_strip_schematic"),
    ("hvn_group", "mos_row_schematic"),
])
def test_sample_cells_get_their_generator(cell, generator, tmp_path):
    print(f"schematic choice: cells/{cell}.toml goes to {generator}, which writes the committed view")
    assert chooser.generator_for(ROOT / "cells" / f"{cell}.toml") == generator
    target = tmp_path / f"{cell}.spice"
    assert chooser.main([str(ROOT / "cells" / f"{cell}.toml"), str(target)]) == 0
    assert target.read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("text, given", [
    ('name = "x"\ndevices = "sg13_hv_pmos"\n', "none of them"),
    ('name = "x"\nunits = [1, 8]\nmaterial = "rppd"\n', "'units', 'material'"),
])
def test_kind_must_be_told_by_one_key(text, given, tmp_path, capsys):
    print(f"schematic choice: a cell file with {given} of the choosing keys is refused and writes nothing")
    source, target = tmp_path / "x.toml", tmp_path / "x.spice"
    source.write_text(text)
    assert chooser.main([str(source), str(target)]) == 1
    error = capsys.readouterr().err
    assert "exactly one of the keys 'units', 'material', 'device', 'unit_w_um'" in error
    assert f"it has {given}" in error
    assert not target.exists()


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    print("schematic choice: a garbled or missing cell file is refused")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("name = \n")
    assert chooser.main([str(garbled), str(tmp_path / "g.spice")]) == 1
    assert chooser.main([str(tmp_path / "none.toml"), str(tmp_path / "n.spice")]) == 1
    assert "not a readable TOML file" in capsys.readouterr().err
    assert chooser.main([str(garbled)]) == 2


def test_chooser_stands_apart_from_the_layout():
    print("schematic choice: the script imports nothing from cistern")
    imported = imported_packages(CHOOSER)
    assert "cistern" not in imported
