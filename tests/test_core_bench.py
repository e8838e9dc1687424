# Kit core check tests

import re

import numpy as np
import pytest

from cistern.bandgap import core_bench as bench
from cistern.bandgap.characterise import load_npn, load_resistors
from cistern.bandgap.sizing import Cell, read_design

INSTANCE = re.compile(r"^X(\w+?)_(\d+) ")


@pytest.fixture(scope="module")
def design():
    return read_design()


def sweep_table(**changes):
    """Return the columns of a live three-point sweep, with some columns replaced."""
    table = {
        "temp-sweep": [-40.0, 27.0, 125.0],
        "v(z)": [2.08, 2.07, 2.06],
        "v(vref)": [1.221, 1.222, 1.220],
        "v(b0)": [0.80, 0.70, 0.55],
        "v(y)": [0.85, 0.75, 0.60],
        "v(x)": [1.50, 1.45, 1.40],
        "v(t)": [1.95, 1.95, 1.95],
        "v(c3q)": [0.70, 0.80, 0.90],
        "i(vq3)": [2.5e-6, 3.0e-6, 3.5e-6],
        "i(vmi)": [-0.30e-6, -0.375e-6, -0.45e-6],
    }
    table.update(changes)
    return {name: np.array(values) for name, values in table.items()}


# deck text


def test_deck_holds_every_unit_and_segment(design):
    print("core_bench: counting instances in the tt deck")
    text = bench.deck(design, "tt", 27, {"z": 2.07})
    counts = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    for device, units in design.units.items():
        assert counts[device.upper()] == units
    for name in ("r1", "r2", "r3", "r4", "r3r"):
        resistor = getattr(design, name)
        assert counts[name.upper()] == resistor.segments + (1 if resistor.trim else 0)
    assert counts["RU"] == design.upper.segments
    assert counts["RL"] == design.lower.segments
    assert text.count("\nXMN1 ") == 1 and text.count("\nXMN2 ") == 1


def test_deck_has_no_multiplier_and_right_sections(design):
    print("core_bench: library sections and feed of each corner")
    for corner, (mos, hbt, res, vdd) in bench.LIBRARIES.items():
        text = bench.deck(design, corner, 27, {"z": 2.07})
        assert f".lib cornerMOShv.lib {mos}" in text
        assert f".lib cornerHBT.lib {hbt}" in text
        assert f".lib cornerRES.lib {res}" in text
        assert f"vmi mi 0 dc {vdd - bench.MIRROR_DROP:g}" in text
        assert f"ffeed z 0 vmi {design.feed_ratio}" in text
        assert not re.search(r"\bm\s*=", text)


def test_deck_refuses_unknown_corner(design):
    print("core_bench: an unknown corner fails")
    with pytest.raises(bench.BenchError, match="unknown corner 'nokit_hot'"):
        bench.deck(design, "nokit_hot", 27, {"z": 2.07})


def test_chain_places_tap_and_trim(design):
    print("core_bench: tap position and trim segment of R2 and R1")
    lines = bench.chain("r2", "x", "z", design.r2, {design.tap_segments: "t"})
    assert len(lines) == design.r2.segments
    assert lines[0].split()[1] == "x"
    assert lines[design.tap_segments - 1].split()[2] == "t"
    assert lines[design.tap_segments].split()[1] == "t"
    assert lines[-1].split()[2] == "z"
    lines = bench.chain("r1", "z", "a", design.r1)
    assert len(lines) == design.r1.segments + 1
    assert lines[-1].endswith(f"l={design.r1.trim * 1e6:.3f}u")
    assert lines[-1].split()[2] == "a"


# figures of a sweep


def test_figures_of_live_sweep():
    print("core_bench: figures of a sweep written into the test")
    figures = bench.figures_of(sweep_table(), 22, "tt")
    assert figures["vz_v"] == 2.07
    assert figures["vref_v"] == 1.222
    # expect a box TC of 2 mV over 1.222 V and 165 C
    assert figures["tc_ppm"] == pytest.approx(0.002 / 1.222 / 165 * 1e6)
    assert figures["idd_max_ua"] == pytest.approx(23 * 0.45)
    assert figures["iq3_min_ua"] == pytest.approx(2.5)
    assert figures["vce3_min_v"] == 0.70 and figures["vce3_max_v"] == 0.90
    assert figures["tap_min_v"] == pytest.approx(0.45)


def test_figures_of_picks_worst_in_both_orders():
    print("core_bench: least and greatest picked whatever the order")
    rising = bench.figures_of(sweep_table(), 22, "tt")
    falling = bench.figures_of(
        sweep_table(**{"i(vq3)": [3.5e-6, 3.0e-6, 2.5e-6], "i(vmi)": [-0.45e-6, -0.375e-6, -0.30e-6], "v(c3q)": [0.90, 0.80, 0.70], "v(x)": [1.40, 1.45, 1.50]}),
        22,
        "tt",
    )
    for name in ("idd_max_ua", "iq3_min_ua", "vce3_min_v", "vce3_max_v", "tap_min_v"):
        assert rising[name] == pytest.approx(falling[name]), name


def test_figures_of_fails_just_outside_live_window():
    print("core_bench: VREF just outside the live window fails, just inside passes")
    low, high = bench.LIVE_WINDOW
    bench.figures_of(sweep_table(**{"v(vref)": [low + 1e-6, 1.222, high - 1e-6]}), 22, "tt")
    with pytest.raises(bench.BenchError, match="leaves"):
        bench.figures_of(sweep_table(**{"v(vref)": [low - 1e-6, 1.222, 1.22]}), 22, "tt")
    with pytest.raises(bench.BenchError, match="leaves"):
        bench.figures_of(sweep_table(**{"v(vref)": [1.22, 1.222, high + 1e-6]}), 22, "tt")


def test_figures_of_fails_on_bad_sweeps():
    print("core_bench: a dead replica or Q3, a missing 27 C point and a short sweep fail")
    with pytest.raises(bench.BenchError, match="replica carries no current"):
        bench.figures_of(sweep_table(**{"i(vmi)": [-0.3e-6, 0.0, -0.4e-6]}), 22, "tt")
    with pytest.raises(bench.BenchError, match="Q3 carries no current"):
        bench.figures_of(sweep_table(**{"i(vq3)": [2.5e-6, 3.0e-6, -1e-12]}), 22, "tt")
    with pytest.raises(bench.BenchError, match="no point at 27 C"):
        bench.figures_of(sweep_table(**{"temp-sweep": [-40.0, 25.0, 125.0]}), 22, "tt")
    short = {name: values[:1] for name, values in sweep_table().items()}
    with pytest.raises(bench.BenchError, match="holds 1 points"):
        bench.figures_of(short, 22, "tt")


def test_temperatures_cover_the_row_range():
    print("core_bench: the sweep runs -40 to 125 C and holds 27 C")
    temps = bench.temperatures()
    assert temps[0] == -40 and temps[-1] == 125 and 27 in temps
    assert len(temps) == 35


# second simulation of the sizing


def test_kit_point_matches_sizing(design, tmp_path):
    print("core_bench: one kit run at tt and 27 C against the sizing's own solution")
    tables = (load_npn(), load_resistors())
    point = Cell(design, *tables, "tt", 27).solve()
    nodeset = bench.nodeset_for(design, "tt", 27, tables)
    bench.run_deck(bench.deck(design, "tt", 27, nodeset), tmp_path, "core.sp")
    table = bench.read_table(tmp_path / "point.txt", list(bench.VECTORS))
    vz = float(table["v(z)"][0])
    vref = float(table["v(vref)"][0])
    replica = -float(table["i(vmi)"][0])
    print(f"core_bench: VZ kit {vz:.5f} V, sizing {point['vz']:.5f} V; VREF kit {vref:.5f} V, sizing {point['vref']:.5f} V")
    assert vz == pytest.approx(point["vz"], abs=2e-3)
    assert vref == pytest.approx(point["vref"], abs=1.5e-3)
    assert bench.LIVE_WINDOW[0] <= vref <= bench.LIVE_WINDOW[1]
    iq3 = float(table["i(vq3)"][0])
    print(f"core_bench: replica kit {replica * 1e6:.4f} uA, sizing {point['ic2r'] * 1e6:.4f} uA; Q3 kit {iq3 * 1e6:.4f} uA, sizing {point['ic3'] * 1e6:.4f} uA")
    assert replica == pytest.approx(point["ic2r"], rel=0.01)
    assert iq3 == pytest.approx(point["ic3"], rel=0.02)


def test_self_heating_is_negligible(design, tmp_path):
    print("core_bench: tt at 27 C with and without the npn thermal node")
    tables = (load_npn(), load_resistors())
    nodeset = bench.nodeset_for(design, "tt", 27, tables)
    values = {}
    for heating in (False, True):
        folder = tmp_path / ("heated" if heating else "plain")
        bench.run_deck(bench.deck(design, "tt", 27, nodeset, self_heating=heating), folder, "core.sp")
        values[heating] = float(bench.read_table(folder / "point.txt", ["v(vref)"])["v(vref)"][0])
    print(f"core_bench: VREF {values[False]:.6f} V without, {values[True]:.6f} V with self-heating")
    assert "selft=0" not in bench.deck(design, "tt", 27, nodeset, self_heating=True)
    assert values[True] == pytest.approx(values[False], abs=50e-6)
