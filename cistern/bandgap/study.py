# Gummel-Poon study of the notes' circuits

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from cistern.bandgap import derivation
from cistern.spice import SpiceError, read_table, run_deck

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
RUNS = Path("build") / "study"

BETAS = (50, 100, 200, 1000, 10000)
REFERENCE_BETA = 10000
SATURATION = 1e-16
TEMP_K = 25 + derivation.ZERO_CELSIUS

# The crossing is read by linear interpolation, which must agree with a quadratic to this.
CROSSING_TOLERANCE = 1e-6

# Limits of the comparison with the closed forms
VZ_LIMIT = 1e-3
RATIO_LIMIT = 5e-3

SCALE = "v-sweep"
TABLE = "sweep.txt"
PARAMETER = re.compile(r"^\.param\s+bf\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
RESISTOR = re.compile(r"^(r\w*)\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MULTIPLIERS = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Junctions read from each sweep as (base or anode, emitter) nodes. Q3 is left out
# because the crossing puts it at exactly the VBE of Q1.
CELLS = {
    "first_order": {
        "resistors": ("r1", "r2", "r3"),
        "junctions": {"q1": ("b0", None), "q2": ("b0", "e2")},
    },
    "stabilized": {
        "resistors": ("r1", "r2", "r3", "r4"),
        "junctions": {"q5": ("a", "b0"), "q1": ("b0", None), "q2": ("b0", "e2"), "q4": ("b4", "y")},
    },
}
CURRENTS = {"i1": "i(vsense1)", "i2": "i(vsense2)"}


class StudyError(ValueError):
    pass


# decks


def deck_text(cell, beta):
    """Return the deck of a cell with its .param bf line set to beta."""
    path = BENCHES / f"{cell}.sp"
    if not path.is_file():
        raise StudyError(f"the study deck {path} is missing")
    text, count = PARAMETER.subn(f".param bf={beta:g}", path.read_text())
    if count != 1:
        raise StudyError(f"{path} must hold exactly one .param bf line, it holds {count}")
    return text


def spice_value(text):
    match = VALUE.match(text)
    if not match:
        raise StudyError(f"{text!r} is not a SPICE value")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * MULTIPLIERS[suffix]


def deck_resistors(cell, text):
    """Return {name: ohms} of the resistors a cell needs, as its deck states them."""
    found = {}
    for name, value in RESISTOR.findall(text):
        name = name.lower()
        if name in found:
            raise StudyError(f"the {cell} deck names {name} twice")
        found[name] = spice_value(value)
    missing = [name for name in CELLS[cell]["resistors"] if name not in found]
    if missing:
        raise StudyError(f"the {cell} deck has no resistor {', '.join(missing)}")
    return {name: found[name] for name in CELLS[cell]["resistors"]}


# sweep reader


def find_crossing(scale, difference, tolerance=CROSSING_TOLERANCE):
    """Return (value, upper, lower, fraction) of the highest zero of difference over scale.

    upper and lower index the two points around the zero in the order given, and the
    zero lies fraction of the way from upper to lower. The sweep must start above the
    live point, where difference is positive, and is searched downwards, so a lower
    root is never taken. The linear crossing must agree with a quadratic through the
    next point to tolerance.
    """
    scale = np.asarray(scale, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if scale.ndim != 1 or scale.shape != difference.shape or len(scale) < 3:
        raise StudyError(f"the sweep needs three or more points with one difference each, it has {scale.shape} and {difference.shape}")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(difference))):
        raise StudyError("the sweep holds a value that is not finite")

    # order from the top
    order = np.argsort(-scale, kind="stable")
    rail, gap = scale[order], difference[order]
    if np.any(np.diff(rail) >= 0):
        raise StudyError("the sweep repeats a point")
    if gap[0] <= 0:
        raise StudyError(
            f"the sweep must start above the live point, but v(y) - v(b0) is {gap[0]:.3g} V "
            f"at its top of {rail[0]:.6g} V"
        )

    # first sign change from the top
    below = np.nonzero(gap <= 0)[0]
    if len(below) == 0:
        raise StudyError(f"the sweep holds no crossing, v(y) - v(b0) stays above zero from {rail[0]:.6g} to {rail[-1]:.6g} V")
    lower = int(below[0])
    upper = lower - 1
    fraction = gap[upper] / (gap[upper] - gap[lower])
    value = rail[upper] + fraction * (rail[lower] - rail[upper])

    # check against a quadratic
    third = lower + 1 if lower + 1 < len(rail) else upper - 1
    points = sorted((upper, lower, third))
    coefficients = np.polyfit(rail[points] - value, gap[points], 2)
    roots = [root.real + value for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if rail[lower] - tolerance <= root <= rail[upper] + tolerance]
    if not inside:
        raise StudyError(f"the sweep is too coarse, a quadratic puts no root near the crossing at {value:.6f} V")
    error = min(abs(root - value) for root in inside)
    if error > tolerance:
        raise StudyError(f"linear interpolation of the crossing at {value:.6f} V is off by {error:.2e} V, so the rail must be swept finer")
    return value, int(order[upper]), int(order[lower]), fraction


def read_crossing(path, names):
    """Read a sweep table and return VZ at the crossing with every named column there."""
    try:
        table = read_table(path, [SCALE, "v(y)", "v(b0)", *names])
    except SpiceError as error:
        raise StudyError(str(error)) from None
    value, upper, lower, fraction = find_crossing(table[SCALE], table["v(y)"] - table["v(b0)"])

    # interpolate the columns at the same point
    point = {"vz": value}
    for name in ["v(y)", "v(b0)", *names]:
        column = table[name]
        point[name] = column[upper] + fraction * (column[lower] - column[upper])
    return point


# runs


def measure(cell, beta, folder):
    """Run one cell at one BF in folder and return its figures at the crossing."""
    if cell not in CELLS:
        raise StudyError(f"there is no study cell {cell!r}")
    text = deck_text(cell, beta)
    resistors = deck_resistors(cell, text)
    junctions = CELLS[cell]["junctions"]
    nodes = sorted({node for pair in junctions.values() for node in pair if node} - {"y", "b0"})

    # the study decks use no kit models
    run_deck(text, folder, f"{cell}.sp", kit=False)
    point = read_crossing(Path(folder) / TABLE, [*(f"v({node})" for node in nodes), *CURRENTS.values()])

    # currents and junctions
    i1, i2 = point[CURRENTS["i1"]], point[CURRENTS["i2"]]
    if i1 <= 0 or i2 <= 0:
        raise StudyError(f"{cell} at BF {beta:g}: I1 = {i1:.4g} A and I2 = {i2:.4g} A must both be positive")
    voltages = {name[2:-1]: value for name, value in point.items() if name.startswith("v(")}
    return {
        "cell": cell,
        "beta": beta,
        "resistors": resistors,
        "vz": point["vz"],
        "i1": i1,
        "i2": i2,
        "ratio": i1 / i2,
        "junctions": {
            name: voltages[base] - (voltages[emitter] if emitter else 0.0)
            for name, (base, emitter) in junctions.items()
        },
    }


# closed forms


def junction(vt, current):
    return vt * math.log(current / SATURATION)


def expected(cell, beta, resistors, phi1):
    """Return what derivation gives for a cell at beta, with phi1 the simulated VBE of Q1.

    The solvers take ideal exponential junctions of SATURATION at TEMP_K. The
    closed forms of equations 33 and 41 (second form) take the simulated phi1.
    """
    vt = derivation.thermal_voltage(TEMP_K)
    alpha = beta / (beta + 1)
    r1, r2, r3 = resistors["r1"], resistors["r2"], resistors["r3"]
    if cell == "first_order":
        point = derivation.solve_first_order_core(r1, r2, r3, beta, SATURATION, TEMP_K)
        return {
            "vz": point["vz"],
            "vz_closed": derivation.first_order_vz_beta(phi1, beta, r2 / r3, vt, r2 / r1),
            "ratio": point["ratio"],
            "ratio_closed": derivation.first_order_current_ratio(beta, r2 / r1),
            "junctions": {"q1": point["phi1"], "q2": junction(vt, alpha * point["i2"])},
        }

    # equation 41 holds only with R4 = R1 + R2
    r4 = resistors["r4"]
    if abs(r4 - (r1 + r2)) > 1e-9 * r4:
        raise StudyError(f"the stabilized deck has R4 = {r4:g}, not R1 + R2 = {r1 + r2:g}")
    own = derivation.solve_stabilized_cell(r1, r2, r3, r4, beta, SATURATION, TEMP_K, junctions="own")
    notes = derivation.solve_stabilized_cell(r1, r2, r3, r4, beta, SATURATION, TEMP_K, junctions="notes")
    base2 = own["i2"] / (beta + 1)
    return {
        "vz": own["vz"],
        "vz_notes": notes["vz"],
        "vz_closed": derivation.stabilized_vz_approx(phi1, beta, r1, r2, r3, vt),
        "ratio": own["ratio"],
        "ratio_closed": derivation.matched_current_ratio(beta, r1, r2, r3),
        "junctions": {
            "q5": junction(vt, alpha * (own["i1"] + base2)),
            "q1": own["phi1"],
            "q2": junction(vt, alpha * own["i2"]),
            "q4": junction(vt, alpha * alpha * own["i2"]),
        },
    }


def compare(measured):
    """Return the simulated figures less the derivation's, with the ratio errors relative."""
    cell, beta = measured["cell"], measured["beta"]
    target = expected(cell, beta, measured["resistors"], measured["junctions"]["q1"])
    errors = {
        "vz_solver": measured["vz"] - target["vz"],
        "vz_closed": measured["vz"] - target["vz_closed"],
        "ratio_solver": measured["ratio"] / target["ratio"] - 1,
        "ratio_closed": measured["ratio"] / target["ratio_closed"] - 1,
        "junctions": {name: value - target["junctions"][name] for name, value in measured["junctions"].items()},
    }
    if "vz_notes" in target:
        errors["vz_notes"] = measured["vz"] - target["vz_notes"]
    return target, errors


def run_study(folder, cells=tuple(CELLS), betas=BETAS):
    """Run every cell at every BF, one run folder each, and return {cell: {beta: figures}}."""
    folder = Path(folder)
    results = {}
    for cell in cells:
        results[cell] = {}
        for beta in betas:
            run = folder / cell / f"bf{beta:g}"
            print(f"study: {cell} at BF {beta:g} in {run}", flush=True)
            measured = measure(cell, beta, run)
            target, errors = compare(measured)
            results[cell][beta] = {**measured, "expected": target, "errors": errors}
    return results


# scaling with beta


def drift(vz_by_beta, reference=REFERENCE_BETA):
    """Return {beta: VZ(beta) - VZ(reference)} for every beta but the reference."""
    if reference not in vz_by_beta:
        raise StudyError(f"the scaling needs a run at BF {reference:g}")
    return {beta: vz - vz_by_beta[reference] for beta, vz in sorted(vz_by_beta.items()) if beta != reference}


def scaled_drift(vz_by_beta, power, reference=REFERENCE_BETA):
    """Return {beta: ΔVZ / (beta^-power - reference^-power)}, constant when VZ moves as beta^-power.

    The reference run sits at a finite BF, so its own beta^-power is taken off. A plain
    ΔVZ · beta^power would fall by 10 % at BF 1000 for that reason alone.
    """
    return {beta: value / (beta ** -power - reference ** -power) for beta, value in drift(vz_by_beta, reference).items()}


def spread(values):
    """Return (largest - least) / mean magnitude of a set of values of one sign."""
    values = list(values)
    if len(values) < 2:
        raise StudyError("a spread needs two or more values")
    if not (all(value > 0 for value in values) or all(value < 0 for value in values)):
        raise StudyError(f"the values {values} change sign")
    return (max(values) - min(values)) / abs(sum(values) / len(values))


def fit_drift(vz_by_beta, reference=REFERENCE_BETA):
    """Return (a, b) of ΔVZ = a (1/β - 1/βr) + b (1/β² - 1/βr²) by least squares, in V."""
    values = drift(vz_by_beta, reference)
    if len(values) < 2:
        raise StudyError("the fit needs two or more runs besides the reference")
    betas = np.array(list(values), dtype=float)
    matrix = np.column_stack([1 / betas - 1 / reference, 1 / betas**2 - 1 / reference**2])
    (first, second), *_ = np.linalg.lstsq(matrix, np.array(list(values.values())), rcond=None)
    return float(first), float(second)


# report


def limit_misses(results):
    """Return a line for every figure beyond VZ_LIMIT or RATIO_LIMIT."""
    misses = []
    for cell, runs in results.items():
        for beta, run in runs.items():
            errors = run["errors"]
            checks = [("VZ against the solver", errors["vz_solver"], VZ_LIMIT),
                      ("I1/I2 against the closed form", errors["ratio_closed"], RATIO_LIMIT)]
            if "vz_notes" in errors:
                checks.append(("VZ against the notes' junctions", errors["vz_notes"], VZ_LIMIT))
            misses += [f"{cell} at BF {beta:g}: {name} off by {value:+.4g}" for name, value, limit in checks if abs(value) > limit]
    return misses


def report(results):
    """Print the comparison table and the scaling with BF."""
    print()
    print(f"{'cell':<12} {'BF':>6} {'VZ V':>10} {'solver uV':>10} {'closed uV':>10} {'notes uV':>10} "
          f"{'I1/I2':>9} {'closed %':>9} {'VBE uV':>7}")
    for cell, runs in results.items():
        for beta, run in runs.items():
            errors = run["errors"]
            notes = f"{errors['vz_notes'] * 1e6:+10.1f}" if "vz_notes" in errors else f"{'-':>10}"
            worst = max(abs(value) for value in errors["junctions"].values())
            print(f"{cell:<12} {beta:>6g} {run['vz']:>10.6f} {errors['vz_solver'] * 1e6:+10.1f} "
                  f"{errors['vz_closed'] * 1e6:+10.1f} {notes} {run['ratio']:>9.6f} "
                  f"{errors['ratio_closed'] * 100:+9.3f} {worst * 1e6:>7.1f}")
    print("solver: derivation.solve_first_order_core, or solve_stabilized_cell with own junctions")
    print("closed: equation 33, or equation 41 (second form), each with the simulated phi1")
    print("notes: solve_stabilized_cell with the junctions of equations 35 and 36")
    print("closed %: I1/I2 against equation 32, or equation 41 (first form)")
    print("VBE: largest junction difference from the solver")

    print()
    print(f"{'cell':<12} {'1/BF V':>9} {'1/BF^2 V':>9}  dVZ/(1/BF - 1/BFr) V and dVZ/(1/BF^2 - 1/BFr^2) V at each BF, BFr = {REFERENCE_BETA:g}")
    for cell, runs in results.items():
        vz_by_beta = {beta: run["vz"] for beta, run in runs.items()}
        if REFERENCE_BETA not in vz_by_beta or len(vz_by_beta) < 3:
            print(f"{cell:<12} no scaling, it needs BF {REFERENCE_BETA:g} and two more runs")
            continue
        first, second = fit_drift(vz_by_beta)
        linear = scaled_drift(vz_by_beta, 1)
        square = scaled_drift(vz_by_beta, 2)
        columns = "  ".join(f"{beta:g}: {linear[beta]:+.4f} {square[beta]:+.1f}" for beta in linear)
        print(f"{cell:<12} {first:+9.4f} {second:+9.3f}  {columns}")
    print()


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cistern.bandgap.study",
        description="Run the Gummel-Poon study benches at several BF and compare them with the derivation of the notes.",
    )
    parser.add_argument("folder", nargs="?", type=Path, default=RUNS, help=f"folder for the run folders (default {RUNS})")
    options = parser.parse_args(arguments)

    try:
        results = run_study(options.folder)
        report(results)
    except (StudyError, SpiceError, derivation.DerivationError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1

    # a figure beyond its limit is listed, and the tests judge it
    misses = limit_misses(results)
    for miss in misses:
        print(f"study: beyond its limit: {miss}")
    print(f"study: {sum(len(runs) for runs in results.values())} runs read, figures beyond their limits: {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
