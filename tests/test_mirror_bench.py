# Feed-mirror bench tests

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from cistern.bandgap import sizing as s
from cistern.bandgap.characterise import load_npn, load_resistors
from cistern.figures import FigureError, read_figures
from cistern.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "mirror.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
SCHEMATIC = ROOT / "cells" / "hvp_mirror.spice"
EXTRACTED = ROOT / "build" / "extracted" / "hvp_mirror.spice"

# The log of tt from `signoff sim signoff/primitives.toml mirror --corner tt --schematic --samples 0`
SAVED_RUN = CASES / "mirror_bench_tt.txt"

# replica currents of the deck, and the sizing's corner and temperature for each
LABELS = ("typ", "low", "high")
CORNERS = {"typ": ("tt", 27), "low": ("ss_cold", -40), "high": ("ff_hot", 125)}

HOLDS = (2.02, 2.07, 2.12)
SPAN = 1.3
STEP = 0.005
COARSE_STEP = 0.05
LIMIT_PCT = 1.0

PER_CURRENT = (
    "iin_ua", "iout_2v02_ua", "iout_2v07_ua", "iout_2v12_ua", "k", "err_pct", "rout_mohm",
    "vsd_fail_v", "err_fail_pct", "err_above_pct", "headroom_v",
)
FIGURES = ("k_ratio", "ratio_err_pct", "rout_mohm", "headroom_v")
NAMES = [f"{name}_{label}" for label in LABELS for name in PER_CURRENT] + list(FIGURES)

# The deck prints 10 or 11 significant digits. Rout is a ratio over the difference of two
# printed currents, so it recomputes to about 1e-7.
TOLERANCES = {"k": ("relative", 1e-9), "err_pct": ("absolute", 1e-6), "rout_mohm": ("relative", 1e-5),
              "headroom_v": ("absolute", 1e-9)}
KINDS = {"k_ratio": "k", "ratio_err_pct": "err_pct", "rout_mohm": "rout_mohm", "headroom_v": "headroom_v"}
KINDS |= {f"{kind}_{label}": kind for kind in ("k", "err_pct", "rout_mohm", "headroom_v") for label in LABELS}

SIZING_AGREEMENT = 1e-3
AC_AGREEMENT = 0.10

SWEEP_HEADER = re.compile(r"^Index\s+sweep_vsd_v\s+sweep_pct_typ\s+sweep_pct_low\s+sweep_pct_high\s*$", re.MULTILINE)


# inputs of the deck


class DeckError(ValueError):
    """A bench deck whose currents or unit count cannot be read."""


def deck_line(text, start):
    """Return the rest of the one deck line that begins with start."""
    found = [line[len(start):].strip() for line in text.splitlines() if line.startswith(start)]
    if len(found) != 1:
        raise DeckError(f"the deck has {len(found)} lines beginning '{start}', not 1")
    return found[0]


def deck_number(field, what):
    """Return a positive finite number of the deck, in A where it ends in u."""
    scale = 1e-6 if field.endswith("u") else 1.0
    try:
        value = float(field.removesuffix("u")) * scale
    except ValueError:
        raise DeckError(f"{what} {field!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DeckError(f"{what} {field!r} is not a positive finite number")
    return value


def deck_inputs(text):
    """Return the deck's replica currents in A by label, its unit count k and the current of its source iin."""
    fields = deck_line(text, "compose currents values ").split()
    if len(fields) != len(LABELS):
        raise DeckError(f"the deck gives {len(fields)} replica currents, not {len(LABELS)}")
    currents = {label: deck_number(field, f"the {label} current") for label, field in zip(LABELS, fields)}
    units = deck_line(text, "let units = ")
    if not units.isdigit() or int(units) < 1:
        raise DeckError(f"the unit count {units!r} is not a positive whole number")
    return currents, int(units), deck_number(deck_line(text, "iin mi 0 dc "), "the current of iin")


def design_inputs():
    """Return the replica currents at the deck's three corners as the sizing solves the design file, and its k."""
    design, npn, resistors = s.read_design(), load_npn(), load_resistors()
    currents = {}
    for label, (corner, temp) in CORNERS.items():
        currents[label] = s.Cell(design, npn, resistors, corner, temp).solve()["ic2r"]
    return currents, design.feed_ratio


def deck_disagreements(currents, units, source, design_currents, feed_ratio):
    """Return what of the deck differs from the design: a current off in its 4 significant digits, k or iin."""
    wrong = [label for label in LABELS if currents[label] != float(f"{design_currents[label]:.4g}")]
    if units != feed_ratio:
        wrong.append("units")
    if source != currents["typ"]:
        wrong.append("iin")
    return wrong


CURRENTS, UNITS, _ = deck_inputs(DECK.read_text())


# reading a run


def read_sweep(text):
    """Return the printed sweep as [(vsd, {label: error in %})], from VSD 1.3 V down to 0."""
    header = SWEEP_HEADER.search(text)
    if not header:
        raise FigureError("the sweep table is not printed")
    rows = []
    for line in text[header.end():].splitlines():
        if not rows and set(line.strip()) <= {"-"}:
            continue
        if not re.match(r"\d+\t", line):
            break

        # parse one row
        fields = line.split()
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            numbers = []
        if len(fields) != 5 or len(numbers) != 4 or not all(math.isfinite(number) for number in numbers):
            raise FigureError(f"sweep row is not readable: {line.strip()!r}")
        if int(fields[0]) != len(rows):
            raise FigureError(f"sweep row {fields[0]} follows row {len(rows) - 1}")
        rows.append((numbers[0], dict(zip(LABELS, numbers[1:]))))

    # check the grid
    expected = round(SPAN / COARSE_STEP) + 1
    if len(rows) != expected:
        raise FigureError(f"the sweep has {len(rows)} rows, not {expected}")
    for index, (vsd, _) in enumerate(rows):
        if abs(vsd - (SPAN - index * COARSE_STEP)) > 1e-9:
            raise FigureError(f"sweep row {index} lies at {vsd:g} V, off the 50 mV grid")
    return rows


def read_run(text):
    return read_figures(text, NAMES), read_sweep(text)


def saved_run():
    return SAVED_RUN.read_text()


# recomputing the figures


def worst_error(errors):
    """Return the error of largest magnitude with its sign, the positive one on a tie."""
    return max(errors, key=lambda error: (abs(error), error))


def picked(figures):
    return {
        "k_ratio": figures["k_typ"],
        "ratio_err_pct": worst_error([figures[f"err_pct_{label}"] for label in LABELS]),
        "rout_mohm": min(figures[f"rout_mohm_{label}"] for label in LABELS),
        "headroom_v": max(figures[f"headroom_v_{label}"] for label in LABELS),
    }


def recomputed(figures):
    """Return every printed figure as recomputed from the printed currents, crossings and picks."""
    values = {}
    for label in LABELS:
        k = figures[f"iout_2v07_ua_{label}"] / figures[f"iin_ua_{label}"]
        change = figures[f"iout_2v02_ua_{label}"] - figures[f"iout_2v12_ua_{label}"]
        values[f"k_{label}"] = k
        values[f"err_pct_{label}"] = 100 * (k / UNITS - 1)
        values[f"rout_mohm_{label}"] = (HOLDS[2] - HOLDS[0]) / change
        values[f"headroom_v_{label}"] = figures[f"vsd_fail_v_{label}"] + STEP
    return values | picked(figures)


def agrees(name, printed, value):
    mode, tolerance = TOLERANCES[KINDS[name]]
    if mode == "relative":
        return abs(printed / value - 1) <= tolerance
    return abs(printed - value) <= tolerance


def disagreeing(figures, names=None):
    """Return the figures whose printed value differs from the recomputed one."""
    values = recomputed(figures)
    return [name for name in names or values if not agrees(name, figures[name], values[name])]


def headroom_faults(figures, sweep):
    """Return what contradicts each printed headroom: the point below it must miss 1 %, none above may."""
    faults = []
    for label in LABELS:
        fail = figures[f"vsd_fail_v_{label}"]
        above = figures[f"err_above_pct_{label}"]
        if abs(fail / STEP - round(fail / STEP)) > 1e-6 or not 0 <= fail <= SPAN + 1e-9:
            faults.append(f"{label}: {fail:g} V is not a point of the sweep")
        if not abs(figures[f"err_fail_pct_{label}"]) > LIMIT_PCT:
            faults.append(f"{label}: the error at {fail:g} V is within 1 %")
        if not above <= LIMIT_PCT:
            faults.append(f"{label}: the error above {fail:g} V reaches {above:g} %")

        # the printed 50 mV points above the crossing, and the one at it
        for vsd, errors in sweep:
            if vsd > fail + STEP / 2 and abs(errors[label]) > above + 1e-9:
                faults.append(f"{label}: the sweep has {errors[label]:g} % at {vsd:g} V, above the crossing")
            if abs(vsd - fail) < STEP / 2 and abs(errors[label] - figures[f"err_fail_pct_{label}"]) > 1e-6:
                faults.append(f"{label}: the sweep has {errors[label]:g} % at the crossing")
    return faults


def replaced(text, name, value):
    """Return a run with one printed figure set to another value."""
    changed, count = re.subn(rf"^{name} = \S+$", f"{name} = {value:.10e}", text, flags=re.MULTILINE)
    assert count == 1, name
    return changed


# simulation


def bench_deck(header):
    """Return the bench deck with lines that signoff would give it placed after the title."""
    lines = DECK.read_text().splitlines(keepends=True)
    return lines[0] + header + "".join(lines[1:])


def kit_header(netlist, vdd=3.3, temp=27):
    return f".lib cornerMOShv.lib mos_tt\n.include {netlist}\n.temp {temp}\n.param vdd={vdd}\n"


def simulated_netlist():
    """Extract hvp_mirror from its built layout with signoff and return the netlist the bench runs on."""
    layout = ROOT / "build" / "gds" / "hvp_mirror.gds"
    assert layout.is_file(), f"{layout} is missing; run make build first"
    assert shutil.which("signoff"), "signoff is not on PATH"
    EXTRACTED.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "hvp_mirror"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return EXTRACTED


def ideal_mirror(gain, early, knee):
    """Return a behavioural hvp_mirror and its output current as a function of VSD and the input current."""
    text = (
        ".subckt hvp_mirror mi vdd mo\n"
        "vsense vdd mi dc 0.9\n"
        f"bout vdd mo i = {gain} * i(vsense) * (1 + (v(vdd, mo) - 1) / {early}) * (1 - exp(-v(vdd, mo) / {knee}))\n"
        ".ends hvp_mirror\n"
    )

    def current(vsd, input_current):
        return gain * input_current * (1 + (vsd - 1) / early) * (1 - math.exp(-vsd / knee))

    return text, current


def hand_headroom(current, input_current):
    """Return the largest failing VSD, its error, the largest error above it and the headroom, by the bench's rule."""
    grid = [SPAN - index * STEP for index in range(round(SPAN / STEP) + 1)]
    errors = [100 * (current(vsd, input_current) / (UNITS * input_current) - 1) for vsd in grid]
    first = next(index for index, error in enumerate(errors) if abs(error) > LIMIT_PCT)
    above = max((abs(error) for error in errors[:first]), default=0.0)
    return grid[first], errors[first], above, grid[first] + STEP


# printed figures


def test_saved_run_recomputed():
    figures, sweep = read_run(saved_run())
    values = recomputed(figures)
    print("mirror bench: saved tt run, printed figures against those recomputed from its currents and crossings")
    for name in values:
        print(f"mirror bench: {name} printed {figures[name]:.10g}, recomputed {values[name]:.10g}")
    assert disagreeing(figures) == []
    for label in LABELS:
        print(f"mirror bench: {label} misses 1 % at {figures[f'vsd_fail_v_{label}']:g} V "
              f"({figures[f'err_fail_pct_{label}']:+.4f} %), at most {figures[f'err_above_pct_{label}']:.4f} % above")
    assert headroom_faults(figures, sweep) == []


def printed_line(text, name):
    """Return the one printed line of a figure, with its line end."""
    (line,) = re.findall(rf"^{name} = \S+\n", text, flags=re.MULTILINE)
    return line


def garbled(line, at):
    """Return a line with a space put into its text after the given number of characters."""
    return line[:at] + " " + line[at:]


def sweep_line(text, index):
    (line,) = re.findall(rf"^{index}\t.*\n", text, flags=re.MULTILINE)
    return line


BAD_RUNS = {
    "garbled line": (
        lambda text: text.replace(printed_line(text, "k_low"), garbled(printed_line(text, "k_low"), 14)),
        "k_low has no readable number",
    ),
    "missing line": (
        lambda text: text.replace(printed_line(text, "rout_mohm_high"), ""),
        "figures not printed: rout_mohm_high",
    ),
    "missing figure": (
        lambda text: text.replace(printed_line(text, "headroom_v"), ""),
        "figures not printed: headroom_v",
    ),
    "printed twice": (
        lambda text: text + printed_line(text, "k_ratio"),
        "k_ratio is printed more than once",
    ),
    "garbled sweep row": (
        lambda text: text.replace(sweep_line(text, 1), garbled(sweep_line(text, 1), 22)),
        "sweep row is not readable",
    ),
    "missing sweep row": (
        lambda text: re.sub(r"^5\t.*\n", "", text, flags=re.MULTILINE),
        "sweep row 6 follows row 4",
    ),
    "short sweep": (
        lambda text: re.sub(r"^26\t.*\n", "", text, flags=re.MULTILINE),
        "the sweep has 26 rows, not 27",
    ),
    "no sweep": (
        lambda text: text.replace("sweep_pct_high", "sweep_pct_hi"),
        "the sweep table is not printed",
    ),
}


@pytest.mark.parametrize("case", BAD_RUNS)
def test_reader_refuses_bad_output(case):
    change, message = BAD_RUNS[case]
    text = change(saved_run())
    assert text != saved_run()
    print(f"mirror bench: reading a run, {case}")
    with pytest.raises(FigureError, match=message):
        read_run(text)


def test_wrong_per_current_value_found():
    text = saved_run()
    printed, _ = read_run(text)
    print("mirror bench: a printed k, error, Rout or headroom moved off its recomputed value")
    moves = (("k_low", printed["k_low"] * 1.001), ("err_pct_high", printed["err_pct_high"] + 0.01),
             ("rout_mohm_typ", 2 * printed["rout_mohm_typ"]), ("headroom_v_low", printed["headroom_v_low"] - STEP))
    for name, value in moves:
        figures, _ = read_run(replaced(text, name, value))
        assert disagreeing(figures) == [name]


PICKS = [
    ("ratio_err_pct", "err_pct", (0.3, -0.4, 0.1), -0.4),
    ("ratio_err_pct", "err_pct", (-0.4, 0.3, 0.1), -0.4),
    ("ratio_err_pct", "err_pct", (-0.3, 0.4, 0.1), 0.4),
    ("ratio_err_pct", "err_pct", (0.1, 0.4, -0.3), 0.4),
    ("rout_mohm", "rout_mohm", (30.0, 50.0, 40.0), 30.0),
    ("rout_mohm", "rout_mohm", (50.0, 40.0, 30.0), 30.0),
    ("headroom_v", "headroom_v", (0.2, 0.3, 0.25), 0.3),
    ("headroom_v", "headroom_v", (0.3, 0.25, 0.2), 0.3),
]


@pytest.mark.parametrize("figure, kind, values, expected", PICKS)
def test_picks_in_both_orders(figure, kind, values, expected):
    figures, _ = read_run(saved_run())
    figures |= {f"{kind}_{label}": value for label, value in zip(LABELS, values)}
    print(f"mirror bench: {figure} from {kind} {values}, expected {expected}")
    assert picked(figures)[figure] == expected
    for printed in values:
        figures[figure] = printed
        assert disagreeing(figures, [figure]) == ([] if printed == expected else [figure])


def test_deck_picks_in_both_orders(tmp_path):
    deck = DECK.read_text()
    start = deck.index("* figures the rows judge")
    block = deck[start:deck.index(".endc", start)]
    for case, (errors, routs, headrooms) in enumerate(
        (((0.3, -0.4, 0.1), (30, 50, 40), (0.2, 0.3, 0.25)),
         ((-0.4, 0.3, 0.1), (50, 40, 30), (0.3, 0.25, 0.2)),
         ((-0.3, 0.4, 0.1), (40, 30, 50), (0.25, 0.2, 0.3)),
         ((0.1, 0.4, -0.3), (40, 50, 30), (0.25, 0.3, 0.2)))
    ):
        # Set each element alone, because compose reads "0.3 -0.4" as one difference.
        lines = ["op", f"let k_typ = {UNITS + 0.1}"]
        for name, values in (("errors", errors), ("routs", routs), ("headrooms", headrooms)):
            lines.append(f"let {name} = vector(3)")
            lines += [f"let {name}[{index}] = {value}" for index, value in enumerate(values)]
        text = "mirror bench picks\nrpick pick 0 1k\n.control\n" + "\n".join(lines) + "\n" + block + ".endc\n.end\n"

        print(f"mirror bench: the deck's picks from errors {errors}, Rout {routs}, headroom {headrooms}")
        log = run_deck(text, tmp_path / f"picks_{case}", "picks.sp", kit=False)
        figures = read_figures(log, FIGURES)
        assert figures["k_ratio"] == pytest.approx(UNITS + 0.1, rel=1e-12)
        assert figures["ratio_err_pct"] == pytest.approx(worst_error(errors), rel=1e-12)
        assert figures["rout_mohm"] == pytest.approx(min(routs), rel=1e-12)
        assert figures["headroom_v"] == pytest.approx(max(headrooms), rel=1e-12)


def test_headroom_just_past_the_limit():
    text = saved_run()
    crossing = read_run(text)[0]["vsd_fail_v_typ"]
    print(f"mirror bench: errors at the typical crossing, {crossing:g} V, moved just inside and just past 1 %")
    cases = (
        ("err_above_pct_typ", 0.9999999, []),
        ("err_above_pct_typ", 1.0000001, [f"typ: the error above {crossing:g} V reaches 1 %"]),
        ("err_fail_pct_typ", -1.0000001, []),
        ("err_fail_pct_typ", -0.9999999, [f"typ: the error at {crossing:g} V is within 1 %"]),
    )
    for name, value, expected in cases:
        figures, sweep = read_run(replaced(text, name, value))
        faults = headroom_faults(figures, sweep)
        print(f"mirror bench: {name} {value}: {faults or 'no fault'}")
        assert faults == expected


def test_sweep_point_above_the_crossing_found():
    text = saved_run()
    larger = round(read_run(text)[0]["err_above_pct_typ"] + 0.02, 4)
    print(f"mirror bench: a 50 mV point above the typical crossing printed as {larger:g} %, "
          "larger than the error above it")
    fields = sweep_line(text, 0).split("\t")
    fields[2] = f"{larger:.10e}"
    changed = text.replace(sweep_line(text, 0), "\t".join(fields))
    assert changed != text
    figures, sweep = read_run(changed)
    assert headroom_faults(figures, sweep) == [f"typ: the sweep has {larger:g} % at 1.3 V, above the crossing"]


# the deck against a hand calculation


@pytest.mark.parametrize("gain", [UNITS, UNITS * 1.02])
def test_deck_on_ideal_mirror(gain, tmp_path):
    early, knee = 200.0, 0.05
    subcircuit, current = ideal_mirror(gain, early, knee)
    print(f"mirror bench: behavioural mirror, gain {gain:g}, early voltage {early:g} V, knee {knee:g} V")
    log = run_deck(bench_deck(f".temp 27\n.param vdd=3.3\n{subcircuit}"), tmp_path, "mirror.sp", kit=False)
    figures, sweep = read_run(log)
    assert disagreeing(figures) == []
    assert headroom_faults(figures, sweep) == []

    # k and Rout at the three voltages, VSD 1.28, 1.23 and 1.18 V at 3.3 V
    for label, input_current in CURRENTS.items():
        k = current(3.3 - HOLDS[1], input_current) / input_current
        change = current(3.3 - HOLDS[0], input_current) - current(3.3 - HOLDS[2], input_current)
        rout = (HOLDS[2] - HOLDS[0]) / change / 1e6
        fail, error, above, headroom = hand_headroom(current, input_current)
        print(f"mirror bench: {label} k {figures[f'k_{label}']:.8f} (hand {k:.8f}), "
              f"Rout {figures[f'rout_mohm_{label}']:.5f} Mohm (hand {rout:.5f}), "
              f"headroom {figures[f'headroom_v_{label}']:.3f} V (hand {headroom:.3f})")
        assert figures[f"k_{label}"] == pytest.approx(k, rel=1e-7)
        assert figures[f"rout_mohm_{label}"] == pytest.approx(rout, rel=1e-4)
        assert figures[f"vsd_fail_v_{label}"] == pytest.approx(fail, abs=1e-9)
        assert figures[f"err_fail_pct_{label}"] == pytest.approx(error, abs=1e-4)
        assert figures[f"err_above_pct_{label}"] == pytest.approx(above, abs=1e-4)
        assert figures[f"headroom_v_{label}"] == pytest.approx(headroom, abs=1e-9)
        for vsd, errors in sweep:
            hand = 100 * (current(vsd, input_current) / (UNITS * input_current) - 1)
            assert errors[label] == pytest.approx(hand, abs=1e-4)

    # A gain 2 % high misses 1 % at VSD 1.3 V already, so the headroom lies past the sweep.
    if gain != UNITS:
        assert figures["headroom_v"] == pytest.approx(SPAN + STEP, abs=1e-9)
        assert figures["err_above_pct_typ"] == 0


# output resistance against an ac run


def test_rout_dc_against_ac(tmp_path):
    netlist = simulated_netlist()
    typical = CURRENTS["typ"]
    print(f"mirror bench: Rout at mos_tt, 27 C, 3.3 V and {1e6 * typical:.4g} uA on {netlist.relative_to(ROOT)}, "
          "extracted by signoff")

    # two DC points from the bench
    log = run_deck(bench_deck(kit_header(netlist)), tmp_path / "dc", "mirror.sp")
    figures, _ = read_run(log)
    assert figures["iin_ua_typ"] == pytest.approx(1e6 * typical, rel=1e-9)
    dc = figures["rout_mohm_typ"]

    # a 1 V ac source on mo at 1 Hz
    ac_deck = (
        "hvp_mirror output resistance from an ac run\n"
        f"{kit_header(netlist)}"
        ".option reltol=1e-6\n"
        "vsupply vdd 0 dc {vdd}\n"
        f"iin mi 0 dc {1e6 * typical:.4g}u\n"
        "vout mo 0 dc 2.07 ac 1\n"
        "xdut mi vdd mo hvp_mirror\n"
        ".control\nset num_threads=1\nset numdgt=10\nac lin 1 1 1\n"
        "let rout_ac_mohm = 1e-6 / mag(i(vout))\nprint rout_ac_mohm\n.endc\n.end\n"
    )
    ac = read_figures(run_deck(ac_deck, tmp_path / "ac", "ac.sp"), ["rout_ac_mohm"])["rout_ac_mohm"]
    print(f"mirror bench: Rout {dc:.4f} Mohm from 2.02 and 2.12 V, {ac:.4f} Mohm from the ac run, "
          f"{100 * (dc / ac - 1):+.3f} %")
    assert dc == pytest.approx(ac, rel=AC_AGREEMENT)


# inputs of the deck


def test_deck_follows_the_design_file():
    currents, units, source = deck_inputs(DECK.read_text())
    design_currents, feed_ratio = design_inputs()
    print(f"mirror bench: k {units} in the deck, feed ratio {feed_ratio} in the design file, "
          f"iin {1e6 * source:.4g} uA")
    for label in LABELS:
        corner, temp = CORNERS[label]
        print(f"mirror bench: {label} {1e6 * currents[label]:.4g} uA in the deck, replica at {corner} and {temp} C "
              f"{1e6 * design_currents[label]:.6g} uA")
    assert deck_disagreements(currents, units, source, design_currents, feed_ratio) == []


def test_deck_disagreement_found_in_the_fourth_digit():
    currents, units, source = deck_inputs(DECK.read_text())
    design_currents, feed_ratio = design_inputs()
    print("mirror bench: each deck current moved by one in its fourth significant digit, then k and iin moved")
    for label in LABELS:
        digit = 10 ** (math.floor(math.log10(currents[label])) - 3)
        for step in (-digit, digit):
            moved = dict(currents, **{label: float(f"{currents[label] + step:.4g}")})
            moved_source = moved["typ"]
            assert deck_disagreements(moved, units, moved_source, design_currents, feed_ratio) == [label]
    assert deck_disagreements(currents, units + 1, source, design_currents, feed_ratio) == ["units"]
    assert deck_disagreements(currents, units - 1, source, design_currents, feed_ratio) == ["units"]
    assert deck_disagreements(currents, units, 1.001 * source, design_currents, feed_ratio) == ["iin"]


BAD_DECKS = {
    "no current line": (lambda text: text.replace("compose currents values", "compose current values"),
                        "0 lines beginning 'compose currents values '"),
    "two unit lines": (lambda text: text.replace("let units = ", "let units = 1\nlet units = ", 1),
                       "2 lines beginning 'let units = '"),
    "two currents": (lambda text: re.sub(r"^(compose currents values \S+ \S+) \S+$", r"\1", text, flags=re.MULTILINE),
                     "gives 2 replica currents, not 3"),
    "garbled current": (lambda text: re.sub(r"^(compose currents values \S{3})", r"\1 ", text, flags=re.MULTILINE),
                        "gives 4 replica currents, not 3"),
    "current not a number": (lambda text: re.sub(r"^(compose currents values )\S+", r"\1one", text, flags=re.MULTILINE),
                             "the typ current 'one' is not a number"),
    "negative current": (lambda text: re.sub(r"^(compose currents values )(\S+ \S+) ", r"\1\2 -", text,
                                             flags=re.MULTILINE),
                         "the high current .* not a positive finite number"),
    "fractional units": (lambda text: re.sub(r"^let units = .*$", "let units = 14.5", text, flags=re.MULTILINE),
                         "unit count '14.5' is not a positive whole number"),
    "no source": (lambda text: text.replace("iin mi 0 dc ", "iin mi 0 "), "0 lines beginning 'iin mi 0 dc '"),
    "garbled source": (lambda text: re.sub(r"^iin mi 0 dc (\S+)$", r"iin mi 0 dc \1x", text, flags=re.MULTILINE),
                       "the current of iin .* is not a number"),
}


@pytest.mark.parametrize("case", BAD_DECKS)
def test_deck_reader_refuses_bad_decks(case):
    change, message = BAD_DECKS[case]
    text = change(DECK.read_text())
    assert text != DECK.read_text()
    print(f"mirror bench: reading a deck with {case}")
    with pytest.raises(DeckError, match=message):
        deck_inputs(text)


def test_deck_currents_follow_sizing():
    deck = DECK.read_text()
    currents = [float(value) for value in re.search(r"^compose currents values (.+)$", deck, re.MULTILINE)[1].split()]
    assert re.search(r"^foreach label (.+)$", deck, re.MULTILINE)[1].split() == list(LABELS)
    assert len(currents) == len(LABELS)

    design, npn, resistors = s.read_design(), load_npn(), load_resistors()
    for label, deck_current in zip(LABELS, currents):
        corner, temp = CORNERS[label]
        replica = s.sweep(design, npn, resistors, corner, temps=(temp,))[temp]["ic2r"]
        error = deck_current / replica - 1
        print(f"mirror bench: {label} {1e6 * deck_current:.4f} uA, sizing at {corner} and {temp} C "
              f"{1e6 * replica:.5f} uA, {100 * error:+.4f} %")
        assert abs(error) < SIZING_AGREEMENT


def test_spec_rows():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    design = s.read_design()
    rows = {row["name"]: row for row in config["spec"]}
    benches = {bench["name"]: bench["deck"] for bench in config["bench"]}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    print("spec: mirror rows against the design file and the corners")
    assert benches["mirror"] == "benches/mirror.sp"

    # Rout at least 180 times 15.2 kohm, which is above 180 times the design's largest z
    largest_z = max(design.figures[corner]["z_max_kohm"] for corner in s.CHECK_CORNERS)
    print(f"spec: row mirror_rout at least {rows['mirror_rout']['min']} Mohm, 180 times the design's "
          f"{largest_z:.4g} kohm is {180 * largest_z / 1e3:.4g} Mohm")
    assert rows["mirror_rout"]["figure"] == "mirror.rout_mohm"
    assert rows["mirror_rout"]["min"] == pytest.approx(180 * 15.2e3 / 1e6, rel=1e-9)
    assert rows["mirror_rout"]["min"] >= 180 * largest_z / 1e3

    # headroom that the least supply leaves above the largest VZ of any corner
    highest = max(s.CHECK_CORNERS, key=lambda corner: design.figures[corner]["vz_max_v"])
    headroom = corners["ss_cold"]["vdd"] - design.figures[highest]["vz_max_v"]
    print(f"spec: {corners['ss_cold']['vdd']} V less VZ {design.figures[highest]['vz_max_v']} V at {highest} leaves "
          f"{headroom:.5f} V, row mirror_headroom at most {rows['mirror_headroom']['max']} V")
    assert corners["ss_cold"]["vdd"] == min(corner["vdd"] for corner in corners.values())
    assert rows["mirror_headroom"]["figure"] == "mirror.headroom_v"
    assert rows["mirror_headroom"]["max"] == pytest.approx(headroom, abs=5e-5)

    # k and the typical current as the rows name them
    assert f"against {design.feed_ratio} " in rows["mirror_ratio"]["about"]
    assert f"within 1 % of {design.feed_ratio}," in rows["mirror_headroom"]["about"]
    assert f"at {1e6 * CURRENTS['typ']:.4g} uA" in rows["mirror_k_sigma"]["about"]

    # three sigma plus the systematic error within the 3 % of k
    ratio, sigma = rows["mirror_ratio"], rows["mirror_k_sigma"]
    assert ratio["figure"] == "mirror.ratio_err_pct" and ratio["min"] == -ratio["max"]
    assert sigma["figure"] == "mirror.k_ratio" and sigma["samples"] == 40 and sigma["statistic"] == "sigma/mean"
    print(f"spec: 3 x {100 * sigma['max']:.3f} % + {ratio['max']} % = {300 * sigma['max'] + ratio['max']:.3f} %")
    assert 300 * sigma["max"] + ratio["max"] <= 3.0
    for name in ("mirror_rout", "mirror_ratio", "mirror_headroom", "mirror_k_sigma"):
        assert rows[name]["unit"] and rows[name]["about"]
