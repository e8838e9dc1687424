# Sample cell builder tests

import re
from pathlib import Path

import pytest

from cistern import build

CASES = Path(__file__).resolve().parent / "cases"
CHOICES = "give exactly one of 'units' \\(npn array\\), 'material' \\(resistor strip\\), 'device' \\(MOS row\\), " \
          "'unit_w_um' \\(cmim tile\\)"


def refused(case, tmp_path, capsys):
    """Run the builder on a case file, check that it fails and writes nothing, and return its message."""
    target = tmp_path / "cell.gds"
    assert build.main([str(CASES / case), str(target)]) == 1
    output = capsys.readouterr()
    message = output.err.strip()
    print(f"check: {case} refused: {message}")
    assert len(message.splitlines()) == 1
    assert message.startswith(f"error: {CASES / case}: ")
    assert not target.exists() and not target.with_suffix(".partial.gds").exists()
    assert list(tmp_path.iterdir()) == []
    return message


# Template choice


@pytest.mark.parametrize("case, message", [
    ("build_no_template.toml", f"no key selects a template; {CHOICES}"),
    ("build_two_templates.toml", f"keys 'material' and 'device' select 2 templates; {CHOICES}"),
])
def test_template_choice_refused(case, message, tmp_path, capsys):
    assert re.search(message, refused(case, tmp_path, capsys))


def test_cmim_tile_cell_reaches_its_builder(tmp_path, capsys):
    print("check: a cell file with unit_w_um reaches the cmim tile builder, which refuses a missing unit length")
    assert "the cell parameters have no 'unit_l_um'" in refused("build_cmim_tile.toml", tmp_path, capsys)


def test_every_selecting_key_picks_its_builder():
    print("check: each selecting key alone picks its template's builder")
    assert build.template_builder({"units": [1, 8]}) is build.build_npn_array_cell
    assert build.template_builder({"material": "rppd"}) is build.build_strip_cell
    assert build.template_builder({"device": "sg13_hv_nmos"}) is build.build_mos_row_cell
    assert build.template_builder({"unit_w_um": 10}) is build.build_cmim_tile_cell

    print("check: two keys in either order, and three, are refused")
    for config in ({"units": [1, 8], "device": "x"}, {"device": "x", "units": [1, 8]},
                   {"units": [1, 8], "material": "rppd", "device": "x"}):
        with pytest.raises(build.TemplateChoiceError, match=f"select {len(config)} templates"):
            build.template_builder(config)

    print("check: an empty cell file selects nothing")
    with pytest.raises(build.TemplateChoiceError, match="no key selects a template"):
        build.template_builder({})


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    print("check: a garbled, an undecodable and a missing cell file fail and write nothing")
    target = tmp_path / "cell.gds"
    for name, content in (("garbled.toml", b"units = [1, 8"), ("binary.toml", b"\xff\xfe units")):
        source = tmp_path / name
        source.write_bytes(content)
        assert build.main([str(source), str(target)]) == 1
        assert "cannot read" in capsys.readouterr().err
    assert build.main([str(tmp_path / "absent.toml"), str(target)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


# Unknown keys and keys that the design file overrides


@pytest.mark.parametrize("case, message", [
    ("npn_array_unknown_key.toml", "the cell parameters have unknown keys dummy_ring_count; the known keys are "
                                   "dummy_rings, le, model, name, pattern, ring_contact_pitch, ring_width, units, we"),
    ("strip_unknown_key.toml", "the cell parameters have unknown keys dumies; the known keys are design, dummies, "
                               "dummy_net, l_um, material, name, pattern, resistor, ring_contact_pitch, ring_width, "
                               "rows, w_um"),
    ("strip_unknown_resistor_key.toml", "resistor rb has unknown keys segmets; the known keys are a, b, mode, name, "
                                        "segments, tap, tap_after, trim_l_um"),
    ("layout_mos_bad_unknown_key.toml", "the cell parameters have unknown keys dumies; the known keys are design, "
                                        "device, dummies, l_um, name, ng"),
    ("layout_mos_bad_transistor_key.toml", "transistor m1 has unknown keys m; the known keys are d, g, name, s, units"),
    ("strip_from_design_cell_segments.toml", "segments of resistor ra come from the design file "
                                             "tests/cases/strip_design.toml, not from the cell"),
    ("strip_from_design_cell_length.toml", "l_um come from the design file tests/cases/strip_design.toml"),
    ("mos_row_units_key_without_design.toml", "transistor mo takes its units from 'output_units', but the cell names "
                                              "no design file"),
])
def test_unknown_and_overridden_keys_refused(case, message, tmp_path, capsys):
    assert message in refused(case, tmp_path, capsys)


def test_npn_units_and_rings_of_the_wrong_type_refused():
    base = {"name": "x", "units": [1, 8], "pattern": "centroid", "dummy_rings": 1, "model": "npn13G2", "le": "0.9u",
            "we": "0.07u"}
    print("check: npn array units given as a number, and dummy rings as a boolean or below zero")
    with pytest.raises(build.NpnArrayError, match="units must list the unit counts"):
        build.npn_array_params(dict(base, units=8))
    for rings in (True, -1, 1.0):
        with pytest.raises(build.NpnArrayError, match="dummy_rings must be a whole number of 0 or more"):
            build.npn_array_params(dict(base, dummy_rings=rings))
    assert build.npn_array_params(dict(base, dummy_rings=0))["dummy_rings"] == 0


def test_every_sample_cell_kind_builds(tmp_path):
    for name in ("npn_1to8", "rppd_narrow", "hvn_group", "cmim_tile"):
        print(f"check: cells/{name}.toml builds through its selecting key")
        target = tmp_path / f"{name}.gds"
        assert build.main([str(CASES.parent.parent / "cells" / f"{name}.toml"), str(target)]) == 0
        assert target.stat().st_size > 0
