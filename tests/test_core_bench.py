# Kit core check tests

import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cistern.bandgap import core_bench as bench
from cistern.bandgap.characterise import load_npn, load_resistors
from cistern.bandgap.sizing import Cell, read_design

INSTANCE = re.compile(r"^X(\w+?)_(\d+) ")
CASES = Path(__file__).resolve().parent / "cases"
# One unit of each HBT and two of Q2, the shape of the areas cases
SMALL_UNITS = SimpleNamespace(units={"q1": 1, "q5": 1, "q2": 2, "q4": 1, "q3": 1, "q2r": 1})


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
        "v(a)": [1.60, 1.40, 1.10],
        "v(e2)": [0.05, 0.06, 0.07],
        "v(cr)": [1.00, 1.00, 1.00],
        "v(er)": [0.25, 0.30, 0.35],
        "i(vq3)": [2.5e-6, 3.0e-6, 3.5e-6],
        "i(vmi)": [-0.30e-6, -0.375e-6, -0.45e-6],
    }
    table.update(changes)
    return {name: np.array(values) for name, values in table.items()}


def instance_counts(text):
    counts = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def balanced(center, estimate_mv, ratio):
    """Return two VREF values whose sigma (N - 1) is ratio times the estimate."""
    offset = ratio * estimate_mv * 1e-3 / math.sqrt(2)
    return [center - offset, center + offset]


# deck text


def test_deck_holds_every_unit_and_segment(design):
    print("core_bench: counting instances in the tt deck")
    text = bench.deck(design, "tt", 27, {"z": 2.07})
    counts = instance_counts(text)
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


def test_transient_fallback_is_cut_before_every_operating_point(design):
    print("core_bench: every deck cuts ngspice's transient fallback to 1 us before its op")
    decks = [bench.deck(design, corner, 27, {"z": 2.07}) for corner in bench.LIBRARIES]
    decks.append(bench.sample_deck(design, 125, {"z": 2.07}, 7))
    for text in decks:
        lines = text.splitlines()
        assert lines.count("op") == 1
        assert lines[lines.index("op") - 1] == "optran 1 1 1 100n 1u 0"


def test_crossing_corner_deck(design):
    print("core_bench: the crossing corner runs hbt_bcs with res_wcs, mos_tt at 3.3 V, and runs by default")
    text = bench.deck(design, "bcs_wcs", 27, {"z": 2.07})
    assert ".lib cornerHBT.lib hbt_bcs\n" in text
    assert ".lib cornerRES.lib res_wcs\n" in text
    assert ".lib cornerMOShv.lib mos_tt\n" in text
    assert f"vmi mi 0 dc {3.3 - bench.MIRROR_DROP:g}\n" in text
    assert list(bench.LIBRARIES) == ["tt", "ss_cold", "ff_hot", "bcs_wcs"]


def test_sample_deck_sections_seed_and_instances(design):
    print("core_bench: the Monte Carlo deck uses the three mismatch sections and its seed, one instance per unit")
    text = bench.sample_deck(design, 27, {"z": 2.07}, 4321)
    assert ".lib cornerMOShv.lib mos_tt_mismatch\n" in text
    assert ".lib cornerHBT.lib hbt_typ_mismatch\n" in text
    assert ".lib cornerRES.lib res_typ_mismatch\n" in text
    assert text.count(".options seed=") == 1 and ".options seed=4321\n" in text
    assert not re.search(r"\bm\s*=", text)
    counts = instance_counts(text)
    for device, units in design.units.items():
        assert counts[device.upper()] == units
    for name in ("r1", "r2", "r3", "r4", "r3r", "upper", "lower"):
        resistor = getattr(design, name)
        assert counts[{"upper": "RU", "lower": "RL"}.get(name, name.upper())] == resistor.segments + (1 if resistor.trim else 0)

    # every npn instance has its area written
    written = re.findall(r"@q\.(x\w+)\.qnpn13g2\[area\]", text)
    instances = [line.split()[0].lower() for line in text.splitlines() if line.startswith("XQ")]
    assert sorted(written) == sorted(instances) and len(set(written)) == len(written)


def test_sample_deck_refuses_bad_seed(design):
    print("core_bench: a seed of 0, past the limit or not a whole number fails")
    bench.sample_deck(design, 27, {"z": 2.07}, bench.SEED_LIMIT)
    for seed in (0, bench.SEED_LIMIT + 1, 2.0, True):
        with pytest.raises(bench.BenchError, match="seed must be"):
            bench.sample_deck(design, 27, {"z": 2.07}, seed)


def test_sample_seeds_differ_across_runs():
    print("core_bench: sample seeds of two run seeds never meet")
    first = {bench.sample_seed(1, index) for index in range(bench.MAX_SAMPLES)}
    assert bench.sample_seed(2, 0) not in first and bench.sample_seed(0, bench.MAX_SAMPLES - 1) not in first
    assert len(first) == bench.MAX_SAMPLES and min(first) == bench.sample_seed(1, 0) == bench.MAX_SAMPLES + 1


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


def test_least_vce_of_every_hbt():
    print("core_bench: least VCE of every HBT and its temperature")
    least = bench.figures_of(sweep_table(), 22, "tt")["vce_min"]
    expected = {
        "q1": (0.55, 125.0),
        "q5": (0.55, 125.0),
        "q2": (0.53, 125.0),
        "q4": (0.65, -40.0),
        "q3": (0.70, -40.0),
        "q2r": (0.65, 125.0),
    }
    for device, (vce, temp) in expected.items():
        assert least[device]["vce_v"] == pytest.approx(vce), device
        assert least[device]["temp_c"] == temp, device


def test_least_vce_swaps_in_both_orders():
    print("core_bench: Q4 and Q2r swap which is lower and where, in both orders")
    # Q4 lowest at -40 C and Q2r lower still at 125 C
    first = bench.figures_of(sweep_table(**{"v(er)": [0.25, 0.30, 0.40]}), 22, "tt")["vce_min"]
    assert first["q2r"]["vce_v"] == pytest.approx(0.60) and first["q2r"]["temp_c"] == 125.0
    assert first["q4"]["vce_v"] == pytest.approx(0.65) and first["q4"]["temp_c"] == -40.0

    # Q4 lowest at 125 C and Q2r higher, lowest at -40 C
    second = bench.figures_of(
        sweep_table(**{"v(x)": [1.50, 1.45, 1.20], "v(er)": [0.35, 0.30, 0.25]}), 22, "tt"
    )["vce_min"]
    assert second["q4"]["vce_v"] == pytest.approx(0.60) and second["q4"]["temp_c"] == 125.0
    assert second["q2r"]["vce_v"] == pytest.approx(0.65) and second["q2r"]["temp_c"] == -40.0


def test_figures_of_fails_on_missing_or_short_vector():
    print("core_bench: a sweep without v(er) or with a short v(cr) fails")
    table = sweep_table()
    del table["v(er)"]
    with pytest.raises(bench.BenchError, match=r"no column v\(er\)"):
        bench.figures_of(table, 22, "tt")
    with pytest.raises(bench.BenchError, match=r"v\(cr\) do not hold one value per temperature"):
        bench.figures_of(sweep_table(**{"v(cr)": [1.0, 1.0]}), 22, "tt")


def test_report_marks_vce_below_model_range(design):
    print("core_bench: a VCE of 0.399 V is marked for every HBT but Q3, 0.401 V is not")
    table = sweep_table(**{"v(er)": [0.25, 0.30, 0.601], "v(e2)": [0.05, 0.06, 0.199], "v(c3q)": [0.399, 0.80, 0.90]})
    figures = bench.figures_of(table, 22, "tt")
    line = [line for line in bench.report(design, {"tt": figures}) if line.startswith("tt: least VCE")][0]
    print(f"core_bench: {line}")
    assert "Q2r 0.399 V at 125 C (below 0.4 V, where the model card's range starts)" in line
    assert f"Q2 0.401 V at 125 C (sizing {design.figures['tt']['vce2_min_v']:.3f})," in line
    assert "Q3 0.399 V at -40 C," in line
    assert line.count("below") == 1

    # a Q2 below the range carries both notes
    figures = bench.figures_of(sweep_table(**{"v(e2)": [0.05, 0.06, 0.201]}), 22, "tt")
    line = [line for line in bench.report(design, {"tt": figures}) if line.startswith("tt: least VCE")][0]
    sizing = design.figures["tt"]["vce2_min_v"]
    assert f"Q2 0.399 V at 125 C (sizing {sizing:.3f}, below 0.4 V, where the model card's range starts)," in line


def test_report_fails_without_sizing_figures(design):
    print("core_bench: a corner without sizing figures, or without the sizing's Q2 VCE, fails")
    figures = bench.figures_of(sweep_table(), 22, "tt")
    with pytest.raises(bench.BenchError, match="no sizing figures for nokit_hot"):
        bench.report(design, {"nokit_hot": figures})
    partial = SimpleNamespace(figures={**design.figures, "tt": dict(design.figures["tt"])})
    del partial.figures["tt"]["vce2_min_v"]
    with pytest.raises(bench.BenchError, match="figures for tt lack vce2_min_v"):
        bench.report(partial, {"tt": figures})


def test_temperatures_cover_the_row_range():
    print("core_bench: the sweep runs -40 to 125 C and holds 27 C")
    temps = bench.temperatures()
    assert temps[0] == -40 and temps[-1] == 125 and 27 in temps
    assert len(temps) == 35


# Monte Carlo statistics


def test_statistics_of_samples():
    print("core_bench: mean and sigma with N - 1 of three samples")
    figures = bench.sample_statistics([1.219, 1.220, 1.221], 1.0)
    assert figures["count"] == 3
    assert figures["mean_v"] == pytest.approx(1.220)
    assert figures["sigma_mv"] == pytest.approx(1.0)
    assert figures["ratio"] == pytest.approx(1.0) and figures["within"]


@pytest.mark.parametrize("ratio, within", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_statistics_tolerance_both_directions(ratio, within):
    print(f"core_bench: a sample sigma {ratio} times the estimate is {'within' if within else 'outside'} 15 %")
    figures = bench.sample_statistics(balanced(1.22, 5.0, ratio), 5.0)
    assert figures["ratio"] == pytest.approx(ratio)
    assert figures["within"] is within


def test_statistics_fail_on_bad_samples():
    print("core_bench: a dead sample, one sample and a value that is not a number fail")
    low, high = bench.LIVE_WINDOW
    bench.sample_statistics([low, 1.22, high], 5.0)
    with pytest.raises(bench.BenchError, match=r"leaves .* samples 1 \(1\.0999 V\)"):
        bench.sample_statistics([1.22, low - 1e-4, 1.221], 5.0)
    with pytest.raises(bench.BenchError, match=r"leaves .* samples 2 "):
        bench.sample_statistics([1.22, 1.221, high + 1e-4], 5.0)
    with pytest.raises(bench.BenchError, match="two or more samples, there are 1"):
        bench.sample_statistics([1.22], 5.0)
    with pytest.raises(bench.BenchError, match="two or more samples, there are 0"):
        bench.sample_statistics([], 5.0)
    for value in ("1.22", None, math.nan, True):
        with pytest.raises(bench.BenchError, match="have no VREF"):
            bench.sample_statistics([1.22, value, 1.221], 5.0)
    with pytest.raises(bench.BenchError, match="estimate must be a positive number"):
        bench.sample_statistics([1.22, 1.221], 0.0)


def test_monte_carlo_report_fails_on_failed_sample():
    print("core_bench: a sample that did not converge fails the run, a sigma just outside ends with outside")
    estimate = {"vref_sigma_mv": 5.0}
    good = [{"seed": 1 + index, "vref_v": value, "options": bench.SOLVER_OPTIONS[0], "error": None}
            for index, value in enumerate(balanced(1.22, 5.0, 1.151))]
    lines, within = bench.monte_carlo_report(good, estimate, 27)
    assert not within and lines[-1] == "the sample sigma lies outside 15 % of the sizing's estimate"
    failed = good + [{"seed": 3, "vref_v": None, "options": None, "error": "it does not converge:\nnokit"}]
    with pytest.raises(bench.BenchError, match="1 of 3 samples failed"):
        bench.monte_carlo_report(failed, estimate, 27)


def test_areas_of_cases(tmp_path):
    print("core_bench: area tables of tests/cases, good, shared, garbled and missing a column")
    shutil.copy(CASES / "core_bench_areas_good.txt", tmp_path / "areas_1.txt")
    assert len(bench.read_areas(SMALL_UNITS, tmp_path)) == 7
    shutil.copy(CASES / "core_bench_areas_shared.txt", tmp_path / "areas_1.txt")
    with pytest.raises(bench.BenchError, match="7 npn13G2 instances drew only 6 distinct areas"):
        bench.read_areas(SMALL_UNITS, tmp_path)
    shutil.copy(CASES / "core_bench_areas_garbled.txt", tmp_path / "areas_1.txt")
    with pytest.raises(bench.SpiceError, match="not a number"):
        bench.read_areas(SMALL_UNITS, tmp_path)
    shutil.copy(CASES / "core_bench_areas_missing.txt", tmp_path / "areas_1.txt")
    with pytest.raises(bench.SpiceError, match=r"no column @q\.xq2r_1"):
        bench.read_areas(SMALL_UNITS, tmp_path)
    (tmp_path / "areas_1.txt").unlink()
    with pytest.raises(bench.SpiceError, match="wrote no table"):
        bench.read_areas(SMALL_UNITS, tmp_path)


def test_stale_table_is_removed(tmp_path):
    print("core_bench: a run that writes no table does not read the table of an earlier run")
    shutil.copy(CASES / "core_bench_areas_good.txt", tmp_path / "point.txt")
    quiet = "run that writes no table\nv1 1 0 dc 1\nr1 1 0 1k\n.control\nop\n.endc\n.end\n"
    options, failures = bench.solved_run(lambda options: quiet, tmp_path, "quiet.sp")
    assert options == bench.SOLVER_OPTIONS[0] and not failures
    with pytest.raises(bench.SpiceError, match="wrote no table"):
        bench.read_table(tmp_path / "point.txt", ["v(vref)"])


@pytest.mark.parametrize(
    "arguments",
    [
        ["--monte-carlo", "1", "--temp", "27", "--seed", "1"],
        ["--monte-carlo", "2", "--temp", "30", "--seed", "1"],
        ["--monte-carlo", "2", "--temp", "27"],
        ["--monte-carlo", "2", "--temp", "27", "--seed", "-1"],
        ["--monte-carlo", "2", "--temp", "27", "--seed", "1", "--jobs", "0"],
        ["--monte-carlo", "2", "--temp", "27", "--seed", "1", "--corner", "tt"],
        ["--monte-carlo", "two", "--temp", "27", "--seed", "1"],
        ["--temp", "27"],
    ],
)
def test_monte_carlo_refuses_bad_arguments(arguments, tmp_path):
    print(f"core_bench: {' '.join(arguments)} exits 2")
    with pytest.raises(SystemExit) as stop:
        bench.main([*arguments, "--runs", str(tmp_path)])
    assert stop.value.code == 2


# Monte Carlo on the kit


def test_monte_carlo_two_samples(design, tmp_path):
    print("core_bench: two samples at tt and 27 C in two jobs, and sample 0 once more with its seed")
    results = bench.monte_carlo(design, 2, 27, 1, 2, tmp_path / "run")
    for result in results:
        assert result["error"] is None, result["error"]
    first, second = results
    assert (first["seed"], second["seed"]) == (bench.sample_seed(1, 0), bench.sample_seed(1, 1))

    # same seed, same VREF and areas
    nodeset = bench.nodeset_for(design, "tt", 27, (load_npn(), load_resistors()))
    repeat = bench.run_sample(design, 27, nodeset, first["seed"], tmp_path / "repeat")
    print(f"core_bench: VREF {first['vref_v']:.6f} V, again {repeat['vref_v']:.6f} V, seed {second['seed']} {second['vref_v']:.6f} V")
    assert repeat["error"] is None and repeat["vref_v"] == first["vref_v"]
    areas = bench.read_areas(design, tmp_path / "run" / "sample_0000")
    assert bench.read_areas(design, tmp_path / "repeat") == areas

    # another seed, another VREF, and a draw of its own for every instance
    assert abs(second["vref_v"] - first["vref_v"]) > 1e-5
    others = bench.read_areas(design, tmp_path / "run" / "sample_0001")
    assert all(one != other for one, other in zip(areas, others))
    spread = float(np.std(areas + others, ddof=1))
    print(f"core_bench: {len(areas)} areas per sample, mean {np.mean(areas + others):.4f}, sigma {spread:.4f}")
    assert 0.07 < spread < 0.13


# second simulation of the sizing


@pytest.mark.parametrize("corner", ["tt", "bcs_wcs"])
def test_kit_point_matches_sizing(design, tmp_path, corner):
    print(f"core_bench: one kit run at {corner} and 27 C against the sizing's own solution")
    tables = (load_npn(), load_resistors())
    point = Cell(design, *tables, corner, 27).solve()
    nodeset = bench.nodeset_for(design, corner, 27, tables)
    bench.run_deck(bench.deck(design, corner, 27, nodeset), tmp_path, "core.sp")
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
