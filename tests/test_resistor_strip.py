# Resistor strip tests

import math
import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from laygo2.object.physical import Instance

from cistern import build
from cistern.primitives.resistor_strip import (
    BRIDGE_REACH,
    DUMMY,
    SHEET_OHM,
    StripError,
    draw_resistor_strip,
    resistor_strip_template,
    segment_footprint,
    strap_size,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def cell(name):
    return tomllib.loads((ROOT / "cells" / f"{name}.toml").read_text())


def design_resistors():
    return tomllib.loads((ROOT / "cells" / "bandgap_design.toml").read_text())["resistors"]


def resistor(name, segments, trim=0, tap=None, mode="series"):
    entry = {"name": name, "segments": segments, "trim": trim, "a": f"{name}_a", "b": f"{name}_b", "mode": mode}
    if tap is not None:
        entry["tap"] = (f"{name}_t", tap)
    return entry


def segments_of(drawn):
    """Return each letter's PCell origins (x, y) and lengths, read from the drawn instances."""
    found = {}
    pattern = list(reversed(drawn["pattern"]))
    for name, element in drawn["elements"].items():
        if isinstance(element, Instance) and name.startswith("seg_"):
            _, r, c = name.split("_")
            letter = pattern[int(r)][int(c)]
            found.setdefault(letter.upper(), []).append((tuple(int(v) for v in element.xy), element.params["size"][1]))
    return found


def centroid_offsets(drawn):
    """Return each resistor's centroid distance from the strip centre in nm, from the instances themselves.

    Each segment counts with its length at the centre of its body, so a short trim weighs little.
    """
    geometry = drawn["geometry"]
    found = segments_of(drawn)
    full = max(length for points in found.values() for _, length in points)
    bodies = [(x, y + length / 2) for points in found.values() for (x, y), length in points if length == full]
    centre = [(min(axis) + max(axis)) / 2 for axis in zip(*bodies)]
    offsets = {}
    for letter, points in found.items():
        if letter == DUMMY:
            continue
        total = sum(length for _, length in points)
        mean_x = sum(x * length for (x, _), length in points) / total
        mean_y = sum((y + length / 2) * length for (_, y), length in points) / total
        offsets[letter] = math.hypot(mean_x - centre[0], mean_y - centre[1])
    return offsets, geometry.pitch_x


def core_set():
    """Return the core resistors with the segment counts, trims and tap of the design file."""
    design = design_resistors()
    return [resistor(name, design[name]["segments"], round(design[name]["trim_l_um"] * 1000),
                     tap=design[name].get("tap_segments")) for name in ("r1", "r2", "r3", "r4", "r3r")]


SETS = {
    "core": core_set(),
    "divider": [resistor("upper", 82), resistor("lower", 118)],
    "three_odd": [resistor("x", 7), resistor("y", 13), resistor("z", 30)],
    "pair": [resistor("p", 8), resistor("q", 8)],
}


@pytest.mark.parametrize("rows", [1, 2, 4])
@pytest.mark.parametrize("name", sorted(SETS))
def test_counts_centroid_and_end_dummies(name, rows):
    print(f"strip: {name} in {rows} rows")
    try:
        drawn = draw_resistor_strip("rppd", 1000, 10000, SETS[name], rows=rows)
    except StripError as error:
        # The automatic pattern may refuse a row count; it must then say so, never draw a bad centroid
        assert "half a pitch" in str(error)
        print(f"strip: {name} in {rows} rows refused: {error}")
        return
    found = segments_of(drawn)

    print("strip: one PCell instance per segment")
    for entry in SETS[name]:
        letter = next(r.letter for r in drawn["resistors"] if r.name == entry["name"])
        assert len(found[letter]) == entry["segments"] + (1 if entry["trim"] else 0)
        lengths = Counter(length for _, length in found[letter])
        assert lengths[10000] == entry["segments"]

    print("strip: every centroid within half a pitch of the centre")
    offsets, pitch = centroid_offsets(drawn)
    assert max(offsets.values()) <= pitch / 2

    print("strip: a dummy at each end of every row")
    for row in drawn["pattern"]:
        assert row[0] == DUMMY and row[-1] == DUMMY


def test_sample_cells_draw_the_design_values():
    print("strip: rppd_strip and rhigh_strip from their parameter files")
    design = tomllib.loads((ROOT / "cells" / "bandgap_design.toml").read_text())["resistors"]
    for name in ("rppd_strip", "rhigh_strip"):
        params = build.strip_params(cell(name))
        drawn = draw_resistor_strip(**params)
        found = segments_of(drawn)
        for record in drawn["resistors"]:
            values = design[record.name]
            lengths = Counter(length for _, length in found[record.letter])
            assert lengths[round(values["l_um"] * 1000)] == values["segments"]
            if values["trim_l_um"]:
                assert lengths[round(values["trim_l_um"] * 1000)] == 1
        offsets, pitch = centroid_offsets(drawn)
        print(f"strip: {name} centroid offsets {', '.join(f'{k} {v:.0f} nm' for k, v in sorted(offsets.items()))}")
        assert max(offsets.values()) <= pitch / 2


def test_pins_match_the_schematic_ports():
    print("strip: the layout's pins are the ports that the schematic generator writes")
    for name in ("rppd_strip", "rhigh_strip", "rppd_narrow"):
        drawn = draw_resistor_strip(**build.strip_params(cell(name)))
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        ports = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]
        assert sorted(drawn["pins"]) == sorted(ports)


def test_tap_sits_after_its_count_of_segments():
    design = design_resistors()["r2"]
    after = design["tap_segments"]
    print(f"strip: R2's tap after {after} of {design['segments']} segments from a")
    drawn = draw_resistor_strip(**build.strip_params(cell("rppd_strip")))
    chain = drawn["chains"]["r2"]
    assert len(chain) == design["segments"]
    tap_links = [link for link in drawn["links"] if link.net == "r2_t"]
    assert len(tap_links) == 1
    (r0, c0, _), (r1, c1, _) = tap_links[0].ends
    assert chain[after - 1][0] == (r0, c0) and chain[after][0] == (r1, c1)
    assert "r2_t" in drawn["pins"]

    print("strip: the a end is the first segment's free pad, the b end the last one's")
    (first, last) = drawn["ends"]["r2"]
    assert first[:2] == chain[0][0] and last[:2] == chain[-1][0]


def test_trim_is_last_at_b():
    print("strip: each trimmed segment closes its chain at b")
    drawn = draw_resistor_strip(**build.strip_params(cell("rppd_strip")))
    pattern = list(reversed(drawn["pattern"]))
    for name in ("r1", "r4"):
        (r, c), _ = drawn["chains"][name][-1]
        assert pattern[r][c].islower()
        assert sum(letter.islower() for row in pattern for letter in row if letter.upper() == pattern[r][c].upper()) == 1


def test_chains_visit_every_segment_once():
    print("strip: every chain holds each of its segments once and links them in order")
    drawn = draw_resistor_strip(**build.strip_params(cell("rppd_strip")))
    pattern = list(reversed(drawn["pattern"]))
    for record in drawn["resistors"]:
        cells = [cell for cell, _ in drawn["chains"][record.name]]
        assert len(cells) == len(set(cells)) == record.slots
        assert all(pattern[r][c].upper() == record.letter for r, c in cells)
        links = [link for link in drawn["links"] if link.resistor == record.name]
        assert len(links) == record.slots - 1


def smallest_core_resistor():
    """Return the name and value in ohm of the core strip's smallest resistor at tt and 27 C."""
    from cistern.strip_report import resistor_values

    values = resistor_values(cell("rppd_strip"))
    name = min(values, key=values.get)
    return name, values[name]


def test_smallest_resistor_joins_on_metal1_only():
    name, value = smallest_core_resistor()
    print(f"strip: {name}, the smallest resistor of the core strip at {value / 1e3:.2f} kohm, needs no via")
    drawn = draw_resistor_strip(**build.strip_params(cell("rppd_strip")))
    kinds = Counter(link.kind for link in drawn["links"] if link.resistor == name)
    assert kinds["jump"] == 0
    assert kinds["bridge"] + kinds["stack"] == len(drawn["chains"][name]) - 1


def test_wiring_estimate_against_hand_calculation():
    print("strip: one bridge between two neighbours")
    drawn = draw_resistor_strip("rppd", 1000, 10000, [resistor("a", 2)], pattern=["AA"], rows=1)
    pad = segment_footprint("rppd", 1000, 10000)["bottom"]
    pad_height = pad[1][1] - pad[0][1]

    # 0.11 ohm/sq over 1.4 um of bridge 0.3 + 0.8 um tall
    hand = 0.110 * 1.4 / ((pad_height + BRIDGE_REACH) / 1000)
    assert drawn["wiring_ohm"]["a"] == pytest.approx(hand, rel=0.02)
    assert 0.13 < hand < 0.15

    print("strip: one jump over a segment of another resistor")
    drawn = draw_resistor_strip("rppd", 1000, 10000, [resistor("a", 2), resistor("b", 1)], pattern=["ABA"], rows=1)
    (link,) = [link for link in drawn["links"] if link.resistor == "a"]
    assert link.kind == "jump"
    geometry = drawn["geometry"]
    assert (geometry.cuts, geometry.strap) == (3, 1110)
    y = geometry.track_y(1, 0) if link.ends[0][2] == "top" else geometry.track_y(0, 0)
    pad_box = geometry.pad(0, 1, link.ends[0][2])
    stub = abs(y - (pad_box[0][1] if link.ends[0][2] == "top" else pad_box[1][1])) + 1110 / 2

    # two 3 x 3 Via1 arrays of 9 ohm cuts, two 1.11 um wide Metal1 stubs and 2.8 um of Metal2 strap
    hand = 2 * 9.0 / 9 + 2 * 0.110 * stub / 1110 + 0.088 * 2800 / 1110
    assert drawn["wiring_ohm"]["a"] == pytest.approx(hand, rel=0.02)
    assert 2.0 < hand < 3.0


def test_parallel_resistor_joins_both_ends():
    print("strip: a parallel resistor bridges its tops to b and its bottoms to a")
    drawn = draw_resistor_strip("rppd", 1000, 10000, [resistor("p", 4, mode="parallel"), resistor("s", 1)],
                                pattern=["AABAA"], rows=1)
    links = [link for link in drawn["links"] if link.resistor == "p"]
    assert Counter((link.kind, link.net) for link in links) == {("bridge", "p_a"): 2, ("bridge", "p_b"): 2,
                                                                ("jump", "p_a"): 1, ("jump", "p_b"): 1}
    assert {"p_a", "p_b"} <= set(drawn["pins"])


def test_template_generates_the_strip():
    print("strip: the laygo2 template's bbox is the ring's outer box")
    params = build.strip_params(cell("rhigh_strip"))
    template = resistor_strip_template()
    instance = template.generate(name="strip", params=params)
    assert instance.pins.keys() == template.pins(params=params).keys()
    assert (template.bbox(params=params) == draw_resistor_strip(**params)["bbox"]).all()


BAD = [
    ("unknown material", dict(material="nokit"), "unknown resistor material"),
    ("narrow unit", dict(w=400), "under the kit's least"),
    ("unit off grid", dict(w=1002), "off the 5 nm grid"),
    ("short unit", dict(l=450), "under the kit's least"),
    ("short rhigh unit", dict(material="rhigh", l=955), "under the kit's least 960"),
    ("no segments", dict(resistors=[resistor("a", 0)]), "at least one segment"),
    ("no resistor", dict(resistors=[]), "at least one resistor"),
    ("tap at zero", dict(resistors=[resistor("a", 4, tap=0)]), "outside the resistor"),
    ("tap at the end", dict(resistors=[resistor("a", 4, tap=4)]), "outside the resistor"),
    ("tap after the trim", dict(resistors=[resistor("a", 4, trim=2000, tap=5)]), "outside the resistor"),
    ("two resistors on one net", dict(resistors=[resistor("a", 2), dict(resistor("b", 2), a="a_b")]), "net a_b is used"),
    ("resistor on the dummy net", dict(resistors=[dict(resistor("a", 2), b="sub")]), "net sub is used"),
    ("name given twice", dict(resistors=[resistor("a", 2), resistor("a", 2)]), "given twice"),
    ("trim as long as the unit", dict(resistors=[resistor("a", 2, trim=10000)]), "shorter than the unit"),
    ("parallel with a tap", dict(resistors=[resistor("a", 3, tap=1, mode="parallel")]), "cannot have a tap"),
    ("parallel with a trim", dict(resistors=[resistor("a", 3, trim=2000, mode="parallel")]), "cannot have a trim"),
    ("unknown mode", dict(resistors=[resistor("a", 3, mode="zigzag")]), "mode must be"),
    ("no dummies", dict(dummies=0), "at least one dummy"),
    ("pattern short of a segment", dict(pattern=["ABBAB"]), "holds 2 segments of a"),
    ("pattern off centre", dict(pattern=["AAAABBBB"]), "more than half a pitch"),
    ("pattern with an unknown letter", dict(pattern=["AXBAAB"]), "names no resistor"),
    ("pattern rows of two lengths", dict(pattern=["AAB", "BAABB"], rows=2), "same length"),
    ("dummy inside a middle row", dict(pattern=["ABBA", "ADBA", "BAAB"], rows=3,
                                      resistors=[resistor("a", 6), resistor("b", 5)]), "middle row"),
    ("pattern of the wrong row count", dict(pattern=["AB", "BA", "AB"], rows=2), "rows, not the 2"),
    ("unknown pattern word", dict(pattern="random"), "must be 'interleaved'"),
    ("port named like an inner node", dict(resistors=[resistor("a", 4), dict(resistor("b", 4), b="A_2")]),
     "inner node of resistor a"),
    ("tap that is no pair", dict(resistors=[dict(resistor("a", 4), tap="a_t")]), "must be \\(net, segments"),
    ("trim off centre by its length", dict(pattern=["aBAABA"], resistors=[resistor("a", 3, trim=1000), resistor("b", 2)]),
     "centroid of a .* more than half a pitch"),
]


def test_base_of_the_bad_inputs_draws():
    print("strip: the base parameters of the bad-input cases draw")
    draw_resistor_strip("rppd", 1000, 10000, [resistor("a", 4), resistor("b", 4)], rows=1)


@pytest.mark.parametrize("label, change, message", BAD, ids=[case[0] for case in BAD])
def test_bad_input_is_refused(label, change, message):
    print(f"strip: refuses {label}")
    params = dict(material="rppd", w=1000, l=10000, resistors=[resistor("a", 4), resistor("b", 4)], rows=1)
    params.update(change)
    with pytest.raises(StripError, match=message):
        draw_resistor_strip(**params)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("layout_strip_bad_*.toml")))
def test_bad_cell_file_writes_no_gds(case, tmp_path):
    print(f"strip: {case} fails and leaves no GDS")
    target = tmp_path / "cell.gds"
    assert build.main([str(CASES / case), str(target)]) == 1
    assert not target.exists()
    assert not target.with_suffix(".partial.gds").exists()


def test_good_cell_file_writes_gds(tmp_path):
    print("strip: a good cell file writes its GDS")
    target = tmp_path / "cell.gds"
    assert build.main([str(CASES / "layout_strip_good.toml"), str(target)]) == 0
    assert target.stat().st_size > 0


def metal1_links_ohm(params, drawn, name):
    """Return the hand sum of a resistor's bridges and stacks on Metal1 at 0.110 ohm/sq."""
    geometry = drawn["geometry"]
    (px0, py0), (px1, py1) = segment_footprint(params["material"], params["w"], params["l"])["bottom"]
    total = 0.0
    for link in drawn["links"]:
        if link.resistor != name:
            continue
        assert link.kind in ("bridge", "stack")
        if link.kind == "bridge":
            total += SHEET_OHM["Metal1"] * geometry.pitch_x / (py1 - py0 + BRIDGE_REACH)
        else:
            low, high = sorted(link.ends)
            span = geometry.pad(*high)[0][1] - geometry.pad(*low)[0][1]
            total += SHEET_OHM["Metal1"] * span / (px1 - px0)
    return total


def test_strip_report_shares():
    name, value = smallest_core_resistor()
    params = build.strip_params(cell("rppd_strip"))
    drawn = draw_resistor_strip(**params)
    hand = metal1_links_ohm(params, drawn, name)
    print(f"strip report: every core resistor's straps below 0.01 % of its value, {name} at the {hand:.3f} ohm "
          "of its bridges and stacks")
    from cistern.strip_report import report

    lines = report(cell("rppd_strip"))
    shares = {}
    for line in lines:
        if " ohm, " in line and "share" in line:
            name = line.split()[0]
            wiring = float(line.split("straps and vias ")[1].split(" ohm")[0])
            value = float(line.split(" ohm, ")[1].split(" kohm")[0]) * 1e3
            share = float(line.split("share ")[1].split(" %")[0])
            assert share == pytest.approx(100 * wiring / value, abs=1e-4)
            shares[name] = (wiring, share)
    assert sorted(shares) == ["r1", "r2", "r3", "r3r", "r4"]
    assert max(share for _, share in shares.values()) < 0.01
    assert shares[name][0] == pytest.approx(hand, abs=0.01)
    assert drawn["wiring_ohm"][name] == pytest.approx(hand, rel=1e-9)


def test_strip_report_refuses_a_garbled_file(capsys):
    print("strip report: a garbled cell file fails")
    from cistern.strip_report import main

    assert main([str(CASES / "layout_strip_bad_garbled.toml")]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("pitch, cuts, width", [(900, 1, 290), (939, 1, 290), (940, 2, 700), (1349, 2, 700),
                                                (1350, 3, 1110), (1400, 3, 1110)])
def test_via_arrays_fit_the_column_pitch(pitch, cuts, width):
    print(f"strip: a {pitch} nm column pitch takes {cuts} x {cuts} via arrays on {width} nm straps")
    assert strap_size(pitch) == (cuts, width)
    assert pitch - width >= 240


def test_too_small_a_pitch_is_refused():
    print("strip: a pitch that leaves no room for a one-cut strap fails")
    with pytest.raises(StripError, match="no room for a strap"):
        strap_size(529)


def test_pad_centres_stay_on_the_grid():
    print("strip: a unit width of an odd number of 5 nm steps keeps every via on the 5 nm grid")
    drawn = draw_resistor_strip("rppd", 1005, 10000, [resistor("a", 2), resistor("b", 1)], pattern=["ABA"], rows=1)
    for element in drawn["elements"].values():
        if hasattr(element, "layer") and element.layer[0] in ("Via1", "Via2", "Metal1", "Metal2", "Metal3"):
            assert not (element.xy % 5).any(), f"{element.layer[0]} at {element.xy.tolist()} is off the 5 nm grid"


def test_many_resistors_try_a_bounded_count_of_orders():
    print("strip: nine resistors of two segments end, drawn or refused, without trying all 362880 orders")
    resistors = [resistor(f"r{index}", 2) for index in range(9)]
    try:
        draw_resistor_strip("rppd", 1000, 10000, resistors, rows=2)
    except StripError as error:
        print(f"strip: refused: {error}")


def test_trim_sits_where_the_weighted_centroid_is_nearest():
    print("strip: the automatic pattern puts a short trim on its resistor's cell nearest the centre")
    drawn = draw_resistor_strip("rppd", 1000, 10000, [resistor("a", 31, trim=5000), resistor("b", 6)], rows=1)
    offsets, pitch = centroid_offsets(drawn)
    assert max(offsets.values()) <= pitch / 2
    row = drawn["pattern"][0]
    nearest = min(abs(c - (len(row) - 1) / 2) for c, letter in enumerate(row) if letter in "Aa")
    assert abs(row.index("a") - (len(row) - 1) / 2) == nearest


def test_pcell_lengths_keep_every_nm():
    print("strip: PCell lengths are written in um without rounding, also past six digits")
    from cistern.primitives.resistor_strip import pcell_params

    length = design_resistors()["r1"]["l_um"]
    assert pcell_params(1000, round(length * 1000)) == {"w": "1u", "l": f"{length:g}u", "b": 0}
    assert pcell_params(1005, 1234565)["l"] == "1234.565u"
    assert pcell_params(500, 4750)["w"] == "0.5u"


# Drawn dummies of each sample strip, and those its schematic lists
LISTED_DUMMIES = {"rppd_strip": (14, 14), "rhigh_strip": (4, 4), "rppd_narrow": (16, 12)}


@pytest.mark.parametrize("cell", sorted(LISTED_DUMMIES))
def test_schematic_lists_the_dummies_the_cell_file_fixes(cell):
    import importlib.util

    spec = importlib.util.spec_from_file_location("resistor_strip_schematic", ROOT / "cells" / "resistor_strip_schematic.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    # The interleaved dealing of rppd_narrow leaves 4 dummies inside its rows, which the schematic does not list
    drawn, listed = LISTED_DUMMIES[cell]
    print(f"resistor strip: {cell} draws {drawn} dummies and its schematic lists {listed}")
    config = tomllib.loads((ROOT / "cells" / f"{cell}.toml").read_text())
    pattern = draw_resistor_strip(**build.strip_params(config))["pattern"]
    assert sum(row.count("D") for row in pattern) == drawn
    assert generator.listed_dummies(config, cell) == listed


def test_strip_report_counts_in_the_singular():
    from cistern.strip_report import counted, report

    print("strip report: one row, one segment and one jump read in the singular, others in the plural")
    assert [counted(count, "row") for count in (0, 1, 2)] == ["0 rows", "1 row", "2 rows"]
    config = tomllib.loads((CASES / "layout_strip_good.toml").read_text())
    lines = report(dict(config, rows=1))
    print(lines[0])
    assert re.match(r"strip_small: 1 row of \d+ segments, ", lines[0])
    lines = report(config)
    assert re.match(r"strip_small: 2 rows of \d+ segments, ", lines[0])
    for line in lines[len(lines) - 2:]:
        print(line)
        for kind in ("bridge", "stack", "jump"):
            count = int(re.search(rf"(\d+) {kind}s?\b", line).group(1))
            assert f" {counted(count, kind)}," in line
