# Gummel-Poon study bench tests

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from cistern.bandgap import derivation as d
from cistern.bandgap import study

COMPARED = (50, 100, 1000)
SCALED = (50, 100, 200, 1000)
HEADER = "v-sweep v(y) v(b0) i(vsense1)"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    print(f"study: running both decks at BF {', '.join(f'{beta:g}' for beta in study.BETAS)}")
    return study.run_study(folder)


def vz_by_beta(results, cell):
    return {beta: run["vz"] for beta, run in results[cell].items()}


# decks


def test_deck_values():
    print("study: resistor values and model of both decks")
    first = study.deck_resistors("first_order", study.deck_text("first_order", 100))
    assert first["r1"] == 2e3
    assert first["r2"] / first["r1"] == pytest.approx(math.e, rel=1e-6)
    assert first["r2"] / first["r3"] == pytest.approx(22.923, rel=1e-6)
    stabilized = study.deck_resistors("stabilized", study.deck_text("stabilized", 100))
    assert stabilized == {"r1": 2e3, "r2": 5555.2, "r3": 118.58, "r4": 7555.2}
    for cell in study.CELLS:
        text = study.deck_text(cell, 50)
        assert ".param bf=50\n" in text
        assert ".model qgp npn (is=1e-16 bf={bf} br=1)\n" in text
        assert ".temp 25\n" in text and "tnom=25" in text
        assert ".subckt" not in text.lower()


@pytest.mark.parametrize("text, message", [
    ("study deck\n.model qgp npn (is=1e-16 bf={bf} br=1)\n.end\n", "holds 0"),
    ("study deck\n.param bf=100\n.param bf=200\n.end\n", "holds 2"),
])
def test_deck_parameter_refused(text, message, tmp_path, monkeypatch):
    print(f"study: refusing a deck whose .param bf line count {message}")
    (tmp_path / "first_order.sp").write_text(text)
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    with pytest.raises(study.StudyError, match=message):
        study.deck_text("first_order", 50)


def test_missing_deck(tmp_path, monkeypatch):
    print("study: refusing a missing deck")
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    with pytest.raises(study.StudyError, match="is missing"):
        study.deck_text("stabilized", 50)


def test_spice_values():
    print("study: SPICE values with and without a suffix")
    assert study.spice_value("2k") == 2e3
    assert study.spice_value("5436.56") == 5436.56
    assert study.spice_value("1meg") == 1e6
    assert study.spice_value("1.5e2m") == pytest.approx(0.15)
    for text in ("2kk", "k", "two", "-5"):
        with pytest.raises(study.StudyError, match="not a SPICE value"):
            study.spice_value(text)


def test_deck_resistors_refused():
    print("study: refusing a missing or repeated resistor")
    with pytest.raises(study.StudyError, match="no resistor r4"):
        study.deck_resistors("stabilized", "title\nr1 z a 2k\nr2 z x 5k\nr3 e2 0 100\n")
    with pytest.raises(study.StudyError, match="names r1 twice"):
        study.deck_resistors("first_order", "title\nr1 z b0 2k\nR1 z b0 3k\nr2 z y 5k\nr3 e2 0 100\n")


# closed forms against the simulation


@pytest.mark.parametrize("beta", COMPARED)
def test_first_order_vz(results, beta):
    errors = results["first_order"][beta]["errors"]
    print(f"study: first-order VZ at BF {beta}, solver {errors['vz_solver'] * 1e6:+.1f} uV, equation 33 {errors['vz_closed'] * 1e6:+.1f} uV")
    assert abs(errors["vz_solver"]) <= 1e-3
    assert abs(errors["vz_closed"]) <= 1e-3


@pytest.mark.parametrize("beta", COMPARED)
def test_first_order_current_ratio(results, beta):
    run = results["first_order"][beta]
    print(f"study: first-order I1/I2 at BF {beta} is {run['ratio']:.6f}, equation 32 off by {run['errors']['ratio_closed']:+.3%}")
    assert abs(run["errors"]["ratio_closed"]) <= 5e-3


@pytest.mark.parametrize("beta", COMPARED)
def test_stabilized_vz(results, beta):
    errors = results["stabilized"][beta]["errors"]
    print(f"study: stabilized VZ at BF {beta}, solver with own junctions {errors['vz_solver'] * 1e6:+.1f} uV")
    assert abs(errors["vz_solver"]) <= 1e-3


@pytest.mark.parametrize("beta", COMPARED)
def test_stabilized_current_ratio(results, beta):
    run = results["stabilized"][beta]
    print(f"study: stabilized I1/I2 at BF {beta} is {run['ratio']:.6f}, equation 41 off by {run['errors']['ratio_closed']:+.3%}")
    assert abs(run["errors"]["ratio_closed"]) <= 5e-3


@pytest.mark.parametrize("beta", [
    pytest.param(50, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: with Q5 at φ1 and Q4 at φ2 (Band Gap References, equations 35 and 36) the solver "
        "gives VZ 2.695061 V at BF 50, 1.27 mV above the simulated 2.693791 V (limit 1 mV)"))),
    100,
    1000,
])
def test_stabilized_vz_notes_junctions(results, beta):
    errors = results["stabilized"][beta]["errors"]
    print(f"study: stabilized VZ at BF {beta}, solver with the notes' junctions {errors['vz_notes'] * 1e6:+.1f} uV")
    assert abs(errors["vz_notes"]) <= 1e-3


@pytest.mark.parametrize("cell", study.CELLS)
def test_junctions(results, cell):
    for beta, run in results[cell].items():
        worst = max(abs(value) for value in run["errors"]["junctions"].values())
        print(f"study: {cell} junctions at BF {beta:g} within {worst * 1e6:.2f} uV of the solver")
        assert worst <= 10e-6


# scaling with beta


def test_first_order_moves_as_inverse_beta(results):
    scaled = study.scaled_drift(vz_by_beta(results, "first_order"), 1)
    print("study: first-order ΔVZ/(1/β - 1/βr) " + ", ".join(f"{beta:g}: {value:+.4f} V" for beta, value in scaled.items()))
    assert study.spread(scaled[beta] for beta in SCALED) <= 0.10


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: the stabilized cell does not move as 1/β². ΔVZ/(1/β² - 1/βr²) is +12.2, +27.8, +58.6 "
    "and +285 V at BF 50, 100, 200 and 1000 against BF 1e4, and ΔVZ/(1/β - 1/βr) is +0.244 to +0.314 V. "
    "Equation 35 keeps I2 R1/(β+1) and equation 41 (second form) keeps R1/β"))
def test_stabilized_moves_as_inverse_beta_squared(results):
    scaled = study.scaled_drift(vz_by_beta(results, "stabilized"), 2)
    print("study: stabilized ΔVZ/(1/β² - 1/βr²) " + ", ".join(f"{beta:g}: {value:+.1f} V" for beta, value in scaled.items()))
    assert study.spread(scaled[beta] for beta in SCALED) <= 0.10


def test_stabilized_gains_over_first_order(results):
    first, _ = study.fit_drift(vz_by_beta(results, "first_order"))
    stabilized, _ = study.fit_drift(vz_by_beta(results, "stabilized"))
    print(f"study: 1/β coefficients {first:+.4f} V (first order) and {stabilized:+.4f} V (stabilized)")
    assert first < 0 < stabilized
    assert 4 * abs(stabilized) <= abs(first)

    print("study: the resistor part of I1/I2 by equation 41 moves as 1/β²")
    r1, r2, r3 = 2e3, 5555.2, 118.58
    for beta in SCALED:
        part = d.matched_current_ratio(beta, r1, r2, r3) - (r2 - r3) / r1
        assert part * (beta + 1) ** 2 == pytest.approx(-(r1 + r2) / r1, rel=1e-9)

    print("study: the simulated I1/I2 leaves equation 41 as 1/β, and the solver with own junctions follows it")
    for beta in SCALED:
        assert abs(results["stabilized"][beta]["errors"]["ratio_solver"]) <= 1e-6
    departures = {beta: results["stabilized"][beta]["errors"]["ratio_closed"] * beta for beta in SCALED}
    print("study: (I1/I2 / equation 41 - 1) · β " + ", ".join(f"{beta:g}: {value:+.4f}" for beta, value in departures.items()))
    assert study.spread(departures.values()) <= 0.10


def test_scaling_refused():
    print("study: refusing a scaling without its reference run or with too few runs")
    with pytest.raises(study.StudyError, match="run at BF 10000"):
        study.drift({50: 1.0, 100: 1.1})
    with pytest.raises(study.StudyError, match="two or more runs"):
        study.fit_drift({50: 1.0, 10000: 1.1})
    with pytest.raises(study.StudyError, match="change sign"):
        study.spread([1.0, -1.0])
    with pytest.raises(study.StudyError, match="two or more values"):
        study.spread([1.0])


def test_spread_in_both_orders():
    print("study: spread of unequal values in both orders")
    assert study.spread([1.0, 1.2]) == pytest.approx(0.2 / 1.1)
    assert study.spread([1.2, 1.0]) == pytest.approx(0.2 / 1.1)
    assert study.spread([-1.2, -1.0]) == pytest.approx(0.2 / 1.1)


# sweep reader


def sweep(top, bottom, step, function):
    """Return a downward sweep from top to bottom and the function on it."""
    count = int(round((top - bottom) / step)) + 1
    scale = top - step * np.arange(count)
    return scale, function(scale)


def write_table(path, scale, difference, current=None):
    current = scale * 1e-6 if current is None else current
    rows = [HEADER] + [f"{s:.9e} {v + 0.7:.9e} {0.7:.9e} {i:.9e}" for s, v, i in zip(scale, difference, current)]
    path.write_text("\n".join(rows) + "\n")


def test_crossing_just_inside_the_top():
    print("study: a crossing in the top interval is read")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 1.4995)
    value, upper, lower, fraction = study.find_crossing(scale, difference)
    assert value == pytest.approx(1.4995, abs=1e-9)
    assert (upper, lower) == (0, 1)
    assert fraction == pytest.approx(0.5)


def test_crossing_just_outside_the_top():
    print("study: a crossing just above the top is refused, and the lower root is never taken")
    scale, difference = sweep(1.5, 0.5, 1e-3, lambda s: (s - 1.5005) * (s - 0.8))
    with pytest.raises(study.StudyError, match="must start above the live point"):
        study.find_crossing(scale, difference)


def test_crossing_just_inside_the_bottom():
    print("study: a crossing in the bottom interval is read")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 1.0005)
    value, upper, lower, _ = study.find_crossing(scale, difference)
    assert value == pytest.approx(1.0005, abs=1e-9)
    assert (upper, lower) == (len(scale) - 2, len(scale) - 1)


def test_crossing_just_outside_the_bottom():
    print("study: a crossing just below the bottom is refused")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 0.9995)
    with pytest.raises(study.StudyError, match="holds no crossing"):
        study.find_crossing(scale, difference)


def test_no_crossing():
    print("study: a sweep that stays above zero is refused")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: 0.1 + 0 * s)
    with pytest.raises(study.StudyError, match="holds no crossing"):
        study.find_crossing(scale, difference)


@pytest.mark.parametrize("order", ["downwards", "upwards"])
def test_two_crossings_take_the_upper(order):
    print(f"study: of two crossings the upper one is taken, sweep {order}")
    scale, difference = sweep(2.0, 0.5, 1e-3, lambda s: (s - 1.3004) * (s - 0.9004))
    if order == "upwards":
        scale, difference = scale[::-1], difference[::-1]
    value, upper, lower, _ = study.find_crossing(scale, difference)
    assert value == pytest.approx(1.3004, abs=1e-6)
    assert scale[upper] > value > scale[lower]


def test_exact_zero_on_a_point():
    print("study: a zero that falls on a sweep point is read there")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 1.25)
    difference[250] = 0.0
    value, _, lower, fraction = study.find_crossing(scale, difference)
    assert value == scale[lower] == pytest.approx(1.25)
    assert fraction == 1.0


def test_interpolation_limit():
    # (s - 1)(s - 2) between 2.005 and 1.995 V puts the linear crossing 25 uV below the root at 2 V
    scale, difference = sweep(2.505, 1.505, 1e-2, lambda s: (s - 1.0) * (s - 2.0))
    value, *_ = study.find_crossing(scale, difference, tolerance=1e-3)
    error = abs(value - 2.0)
    print(f"study: the linear crossing misses the quadratic by {error:.3e} V")
    assert error == pytest.approx(2.5e-5, rel=1e-6)
    study.find_crossing(scale, difference, tolerance=error * 1.01)
    with pytest.raises(study.StudyError, match="swept finer"):
        study.find_crossing(scale, difference, tolerance=error * 0.99)


@pytest.mark.parametrize("case, scale, difference, message", [
    ("too few points", [1.5, 1.4], [0.1, -0.1], "three or more points"),
    ("unequal lengths", [1.5, 1.4, 1.3], [0.1, -0.1], "three or more points"),
    ("repeated point", [1.5, 1.4, 1.4], [0.1, -0.1, -0.2], "repeats a point"),
    ("not finite", [1.5, 1.4, 1.3], [0.1, math.nan, -0.2], "not finite"),
])
def test_bad_sweep(case, scale, difference, message):
    print(f"study: refusing a sweep with {case}")
    with pytest.raises(study.StudyError, match=message):
        study.find_crossing(scale, difference)


def test_read_crossing_interpolates_columns(tmp_path):
    print("study: columns are read at the crossing")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 1.2504)
    write_table(tmp_path / "sweep.txt", scale, difference)
    point = study.read_crossing(tmp_path / "sweep.txt", ["i(vsense1)"])
    assert point["vz"] == pytest.approx(1.2504, abs=1e-9)
    assert point["i(vsense1)"] == pytest.approx(1.2504e-6, rel=1e-6)
    assert point["v(y)"] == pytest.approx(point["v(b0)"], abs=1e-9)


@pytest.mark.parametrize("case, edit, message", [
    ("a word for a number", lambda lines: lines[:5] + ["1.495 abc 0.7 1e-6"] + lines[6:], "not a number"),
    ("a short row", lambda lines: lines[:5] + ["1.495 0.7"] + lines[6:], "wrong width"),
    ("a missing column", lambda lines: ["v-sweep v(y) v(b0) i(vother)"] + lines[1:], "no column i\\(vsense1\\)"),
    ("only a header", lambda lines: lines[:1], "no data rows"),
    ("a nan", lambda lines: lines[:5] + ["1.495 nan 0.7 1e-6"] + lines[6:], "not finite"),
])
def test_garbled_table(case, edit, message, tmp_path):
    print(f"study: refusing a table with {case}")
    scale, difference = sweep(1.5, 1.0, 1e-3, lambda s: s - 1.25)
    write_table(tmp_path / "sweep.txt", scale, difference)
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    (tmp_path / "sweep.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(study.StudyError, match=message):
        study.read_crossing(tmp_path / "sweep.txt", ["i(vsense1)"])


def test_missing_table(tmp_path):
    print("study: refusing a missing table")
    with pytest.raises(study.StudyError, match="wrote no table"):
        study.read_crossing(tmp_path / "sweep.txt", ["i(vsense1)"])


# command


def test_command(tmp_path):
    print("study: running python -m cistern.bandgap.study")
    result = subprocess.run(
        [sys.executable, "-m", "cistern.bandgap.study", str(tmp_path / "runs")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("study: ") >= 2 * len(study.BETAS)
    assert "study: 10 runs read, figures beyond their limits: 1" in result.stdout
    assert "stabilized at BF 50: VZ against the notes' junctions" in result.stdout
    assert sorted(path.name for path in (tmp_path / "runs" / "stabilized").iterdir()) == sorted(f"bf{beta:g}" for beta in study.BETAS)


@pytest.mark.parametrize("case, edit, message", [
    ("an unknown element", lambda text: text.replace("q1 b0 b0 e1 qgp", "q1 b0 b0 e1 nomodel"), "ngspice"),
    ("no table written", lambda text: text.replace("wrdata sweep.txt", "echo"), "wrote no table"),
    ("a column left out", lambda text: text.replace(" i(vsense2)", ""), "no column i\\(vsense2\\)"),
])
def test_command_fails(case, edit, message, tmp_path, monkeypatch, capsys):
    print(f"study: the command fails on a deck with {case}")
    benches = tmp_path / "benches"
    benches.mkdir()
    for cell in study.CELLS:
        text = (study.BENCHES / f"{cell}.sp").read_text()
        (benches / f"{cell}.sp").write_text(edit(text))
    monkeypatch.setattr(study, "BENCHES", benches)
    assert study.main([str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert "study: error:" in error
    assert re.search(message, error)
