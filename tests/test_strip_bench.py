# Strip bench and ratio target tests

import dataclasses
import math
import re
import statistics
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from cistern.bandgap import sizing as s
from cistern.bandgap.characterise import load_resistors
from cistern.figures import FigureError, read_figures
from cistern.kit import kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "signoff/primitives.toml"
RATIOS = ("r2_r1", "r2_r3", "r4_r12", "r3r_r3", "r2_tap", "div")

# Figures each bench prints, resistor values first
BENCHES = {
    "strip_core": (
        ("r1_kohm", "r2_kohm", "r3_kohm", "r4_kohm", "r3r_kohm", "r2_tap_kohm"),
        ("r2_r1", "r2_r3", "r4_r12", "r3r_r3", "r2_tap"),
    ),
    "strip_divider": (("upper_kohm", "lower_kohm"), ("div",)),
}
RECOMPUTED = {
    "r2_r1": lambda f: f["r2_kohm"] / f["r1_kohm"],
    "r2_r3": lambda f: f["r2_kohm"] / f["r3_kohm"],
    "r4_r12": lambda f: f["r4_kohm"] / (f["r1_kohm"] + f["r2_kohm"]),
    "r3r_r3": lambda f: f["r3r_kohm"] / f["r3_kohm"],
    "r2_tap": lambda f: f["r2_tap_kohm"] / f["r2_kohm"],
    "div": lambda f: f["lower_kohm"] / (f["upper_kohm"] + f["lower_kohm"]),
}

# The benches print 11 significant digits, so a ratio recomputed from printed values
# agrees to about 1e-10
AGREEMENT = 1e-8
SIZING_AGREEMENT = 5e-4
FORMULA_AGREEMENT = 0.15
FORMULA_SAMPLES = 300

# Sigma limits the rows have met. A row keeps its limit where the sizing would allow more.
MET_SIGMA_LIMITS = {"r2_r1": 0.001149, "r2_r3": 0.0032, "r4_r12": 0.0008123, "r3r_r3": 0.003379, "r2_tap": 0.0006445,
                    "div": 0.001394}


@pytest.fixture(scope="module")
def design():
    return s.read_design()


@pytest.fixture(scope="module")
def ratios(design):
    return s.strip_ratios(design, load_resistors())


def with_mismatch(design, estimate=None, **parts):
    """Return a copy of a design with its VREF sigma or some resistor parts set, in mV."""
    figures = {**design.figures}
    spread = {**figures["mismatch"], "parts_mv": {**figures["mismatch"]["parts_mv"], **parts}}
    if estimate is not None:
        spread["vref_sigma_mv"] = estimate
    figures["mismatch"] = spread
    return dataclasses.replace(design, figures=figures)


def budget_factor(estimate, largest):
    return math.sqrt(1 + (s.SIGMA_BUDGET_MV**2 - estimate**2) / largest**2)


def bench_figures(text, bench):
    values, ratios = BENCHES[bench]
    return read_figures(text, values + ratios)


def disagreeing(figures, bench):
    """Return the ratios whose printed value differs from the one recomputed from the printed resistors."""
    return [name for name in BENCHES[bench][1] if abs(RECOMPUTED[name](figures) / figures[name] - 1) > AGREEMENT]


def saved_run(bench):
    return (CASES / f"strip_bench_{bench.removeprefix('strip_')}_tt.txt").read_text()


def run_signoff(folder, bench, *options):
    """Run signoff sim on one bench at tt with two cores and return its output."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "2", "--out", str(folder), *options]
    print(f"strip bench: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    return output


# ratio targets


def test_nominal_ratios_recomputed(design, ratios):
    table = load_resistors()
    print("ratios: nominal values from the table's sheet and end resistance at res_typ and 27 C")

    def value(resistor, segments=None, trim=None):
        sheet = table.sheet(resistor.material, "res_typ", 27)
        end = table.end(resistor.material, "res_typ", 27)
        segments = resistor.segments if segments is None else segments
        trim = resistor.trim if trim is None else trim
        total = segments * (sheet * resistor.length / resistor.width + 2 * end)
        return total + (sheet * trim / resistor.width + 2 * end if trim else 0.0)

    r1, r2, r3, r4, r3r = (value(getattr(design, name)) for name in ("r1", "r2", "r3", "r4", "r3r"))
    tap = value(design.r2, segments=design.tap_segments, trim=0.0)
    upper, lower = value(design.upper), value(design.lower)
    expected = {
        "r2_r1": r2 / r1,
        "r2_r3": r2 / r3,
        "r4_r12": r4 / (r1 + r2),
        "r3r_r3": r3r / r3,
        "r2_tap": tap / r2,
        "div": lower / (upper + lower),
    }
    assert list(ratios) == list(RATIOS)
    for name in RATIOS:
        print(f"ratios: {name} {ratios[name]['nominal']:.7f}, recomputed {expected[name]:.7f}")
        assert ratios[name]["nominal"] == pytest.approx(expected[name], rel=1e-12)

    # R4 = R1 + R2 of equation 41, and the tap as whole segments
    assert ratios["r4_r12"]["nominal"] == pytest.approx(1.0, abs=1e-12)
    assert ratios["r2_tap"]["nominal"] == pytest.approx(design.tap_segments / design.r2.segments, rel=1e-12)


def test_tolerances(ratios):
    print("ratios: tolerances")
    for name in ("r2_r1", "r2_r3", "r4_r12", "r3r_r3"):
        assert ratios[name]["tolerance"] == 0.005
    assert ratios["r2_tap"]["tolerance"] == 0.01
    assert ratios["div"]["tolerance"] == 0.001


def test_ratio_sigmas_recomputed(design, ratios):
    print("ratios: sigmas as root-sum-square of the resistors' sigmas, weighted by sensitivity")
    sigma = {name: getattr(design, name).sigma() for name in s.RESISTOR_NAMES}
    r2 = design.r2
    tap = s.Resistor(r2.material, r2.width, r2.length, design.tap_segments).sigma()
    rest = s.Resistor(r2.material, r2.width, r2.length, r2.segments - design.tap_segments, r2.trim).sigma()
    table = load_resistors()
    value = {name: getattr(design, name).resistance(table, "res_typ", 27) for name in s.RESISTOR_NAMES}
    share1 = value["r1"] / (value["r1"] + value["r2"])
    share_tap = ratios["r2_tap"]["nominal"]
    share_upper = value["upper"] / (value["upper"] + value["lower"])
    expected = {
        "r2_r1": math.hypot(sigma["r2"], sigma["r1"]),
        "r2_r3": math.hypot(sigma["r2"], sigma["r3"]),
        "r4_r12": math.sqrt(sigma["r4"] ** 2 + (share1 * sigma["r1"]) ** 2 + ((1 - share1) * sigma["r2"]) ** 2),
        "r3r_r3": math.hypot(sigma["r3r"], sigma["r3"]),
        "r2_tap": (1 - share_tap) * math.hypot(tap, rest),
        "div": share_upper * math.hypot(sigma["upper"], sigma["lower"]),
    }
    for name in RATIOS:
        print(f"ratios: {name} sigma {100 * ratios[name]['sigma']:.4f} %, recomputed {100 * expected[name]:.4f} %")
        assert ratios[name]["sigma"] == pytest.approx(expected[name], rel=1e-12)


def test_sigma_limit_factor_of_committed_design(design, ratios):
    spread = design.figures["mismatch"]
    part = max(s.RESISTOR_NAMES, key=lambda name: abs(spread["parts_mv"][name]))
    largest = abs(spread["parts_mv"][part])
    factor = budget_factor(spread["vref_sigma_mv"], largest)
    print(f"ratios: E {spread['vref_sigma_mv']:.4f} mV at {spread['temp_c']} C, P |{part}| {largest:.4f} mV, "
          f"F {factor:.4f}")
    for name in RATIOS:
        assert ratios[name]["sigma_limit"] == pytest.approx(factor * ratios[name]["sigma"], rel=1e-12)
    assert 1 < factor < s.SIGMA_BUDGET_MV / largest

    # recompute the factor from the tables of the design file
    tables = tomllib.loads((ROOT / "cells" / "bandgap_design.toml").read_text())["predicted"]
    estimates = [tables[f"mismatch_{label}"] for label in ("cold", "room", "hot")]
    worst = max(estimates, key=lambda table: table["vref_sigma_mv"])
    hand_part = max(abs(worst[name]) for name in ("r1", "r2", "r3", "r4", "r3r", "upper", "lower"))
    hand = math.sqrt(1 + (7.0**2 - worst["vref_sigma_mv"] ** 2) / hand_part**2)
    print(f"ratios: design file worst {worst['vref_sigma_mv']} mV at {worst['temp_c']} C, part {hand_part} mV, "
          f"F {hand:.6f}")
    assert worst["temp_c"] == spread["temp_c"]
    assert factor == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("parts", [{"r3": -1.5, "upper": 1.2}, {"r3": -1.2, "upper": 1.5}, {"r3": 1.2, "upper": -1.5}])
def test_largest_part_in_both_orders(design, parts):
    print(f"ratios: largest resistor part of {parts}")
    changed = with_mismatch(design, **parts)
    ratios = s.strip_ratios(changed, load_resistors())
    factor = budget_factor(design.figures["mismatch"]["vref_sigma_mv"], 1.5)
    assert ratios["r2_r1"]["sigma_limit"] / ratios["r2_r1"]["sigma"] == pytest.approx(factor, rel=1e-12)


def test_budget_limit(design):
    table = load_resistors()
    print("ratios: VREF sigma just under, at and just over the budget")
    under = s.strip_ratios(with_mismatch(design, estimate=s.SIGMA_BUDGET_MV - 1e-6), table)["div"]
    assert 1 < under["sigma_limit"] / under["sigma"] < 1 + 1e-5
    at = s.strip_ratios(with_mismatch(design, estimate=s.SIGMA_BUDGET_MV), table)["div"]
    assert at["sigma_limit"] == pytest.approx(at["sigma"], rel=1e-12)
    with pytest.raises(s.SizingError, match="over the 7 mV budget"):
        s.strip_ratios(with_mismatch(design, estimate=s.SIGMA_BUDGET_MV + 1e-6), table)


def test_refuses_missing_mismatch(design):
    table = load_resistors()
    print("ratios: a design without mismatch figures or resistor parts fails")
    with pytest.raises(s.SizingError, match="no mismatch figures"):
        s.strip_ratios(dataclasses.replace(design, figures={}), table)
    spread = {**design.figures["mismatch"], "parts_mv": {"r1": 0.1}}
    with pytest.raises(s.SizingError, match="no part for r2, r3, r4, r3r, upper, lower"):
        s.strip_ratios(dataclasses.replace(design, figures={**design.figures, "mismatch": spread}), table)
    with pytest.raises(s.SizingError, match="all zero"):
        s.strip_ratios(with_mismatch(design, **{name: 0.0 for name in s.RESISTOR_NAMES}), table)


def test_tap_ratio_with_trimmed_r2(design):
    table = load_resistors()
    print("ratios: the tap counts whole segments from a when R2 has a trim at b")
    r2 = dataclasses.replace(design.r2, trim=8e-6)
    ratios = s.strip_ratios(dataclasses.replace(design, r2=r2), table)
    segment = table.resistance(r2.material, "res_typ", 27, r2.width, r2.length)
    trim = table.resistance(r2.material, "res_typ", 27, r2.width, r2.trim)
    expected = design.tap_segments * segment / (r2.segments * segment + trim)
    assert ratios["r2_tap"]["nominal"] == pytest.approx(expected, rel=1e-12)
    assert ratios["r2_tap"]["nominal"] < design.tap_segments / r2.segments


def test_ratios_command_line(capsys, ratios):
    print("ratios: python -m cistern.bandgap.sizing --ratios")
    assert s.main(["--ratios"]) == 0
    output = capsys.readouterr().out
    for name in RATIOS:
        line = re.search(rf"^sizing: {name} +(\S+) +(\S+) % +(\S+) % +(\S+) %$", output, re.MULTILINE)
        assert line, output
        assert float(line[1]) == pytest.approx(ratios[name]["nominal"], abs=1e-6)
        assert float(line[2]) == pytest.approx(100 * ratios[name]["tolerance"], abs=0.01)
        assert float(line[3]) == pytest.approx(100 * ratios[name]["sigma"], abs=1e-4)
        assert float(line[4]) == pytest.approx(100 * ratios[name]["sigma_limit"], abs=1e-4)


def test_ratios_command_line_missing_design(capsys, tmp_path):
    print("ratios: --ratios with a missing design file fails")
    assert s.main(["--ratios", str(tmp_path / "none.toml")]) == 1
    assert "design file" in capsys.readouterr().err


def test_spec_rows_follow_the_sizing(ratios):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    rows = {row["name"]: row for row in config["spec"]}
    benches = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert benches["strip_core"] == "benches/strip_core.sp"
    assert benches["strip_divider"] == "benches/strip_divider.sp"
    for name in RATIOS:
        print(f"spec: rows strip_{name} and strip_{name}_sigma against the sizing")
        bench = "strip_divider" if name == "div" else "strip_core"
        ratio = ratios[name]
        row = rows[f"strip_{name}"]
        assert row["figure"] == f"{bench}.{name}"
        assert row["min"] == pytest.approx(ratio["nominal"] * (1 - ratio["tolerance"]), rel=1e-6)
        assert row["max"] == pytest.approx(ratio["nominal"] * (1 + ratio["tolerance"]), rel=1e-6)
        assert "samples" not in row
        sigma = rows[f"strip_{name}_sigma"]
        kept = min(ratio["sigma_limit"], MET_SIGMA_LIMITS[name])
        print(f"spec: strip_{name}_sigma at most {sigma['max']}, sizing {ratio['sigma_limit']:.4g}, "
              f"met {MET_SIGMA_LIMITS[name]}")
        assert sigma["figure"] == f"{bench}.{name}"
        assert sigma["max"] == pytest.approx(kept, rel=5e-4)
        assert sigma["max"] <= ratio["sigma_limit"] * (1 + 5e-4)
        assert "min" not in sigma
        assert sigma["samples"] == 40 and sigma["statistic"] == "sigma/mean"
        for entry in (row, sigma):
            assert entry["unit"] and entry["about"]


# printed figures


@pytest.mark.parametrize("bench", BENCHES)
def test_saved_run_ratios_agree_with_values(bench):
    print(f"{bench}: ratios of the saved tt run from its printed resistor values")
    figures = bench_figures(saved_run(bench), bench)
    for name in BENCHES[bench][1]:
        print(f"{bench}: {name} printed {figures[name]:.10g}, recomputed {RECOMPUTED[name](figures):.10g}")
    assert disagreeing(figures, bench) == []


@pytest.mark.parametrize("bench", BENCHES)
def test_saved_run_matches_sizing(bench, ratios):
    figures = bench_figures(saved_run(bench), bench)
    for name in BENCHES[bench][1]:
        error = figures[name] / ratios[name]["nominal"] - 1
        print(f"{bench}: {name} printed {figures[name]:.8f}, sizing {ratios[name]['nominal']:.8f}, {100 * error:+.5f} %")
        assert abs(error) < SIZING_AGREEMENT


def printed_line(text, name):
    """Return the one printed line of a figure, without its line end."""
    (line,) = re.findall(rf"^{name} = \S+$", text, flags=re.MULTILINE)
    return line


def test_disagreement_just_past_the_limit():
    text = saved_run("strip_core")
    printed = read_figures(text, ["r2_r1"])["r2_r1"]
    print("strip_core: a printed ratio moved just inside and just past the agreement limit")
    for shift, expected in ((0.5 * AGREEMENT, []), (2 * AGREEMENT, ["r2_r1"])):
        moved = text.replace(printed_line(text, "r2_r1"), f"r2_r1 = {printed * (1 + shift):.10e}")
        assert moved != text
        assert disagreeing(bench_figures(moved, "strip_core"), "strip_core") == expected


BAD_RUNS = {
    "missing figure": (lambda text: text.replace(printed_line(text, "r3_kohm") + "\n", ""),
                       "figures not printed: r3_kohm"),
    "garbled line": (lambda text: text.replace(printed_line(text, "r2_r3"), printed_line(text, "r2_r3")[:14] + " "
                                               + printed_line(text, "r2_r3")[14:]), "r2_r3 has no readable number"),
    "no equals sign": (lambda text: text.replace("r4_r12 = ", "r4_r12 "), "r4_r12 has no readable number"),
    "not a number": (lambda text: text.replace(printed_line(text, "r2_tap"), "r2_tap = six"),
                     "r2_tap has no readable number"),
    "not finite": (lambda text: text.replace(printed_line(text, "r2_r1"), "r2_r1 = nan"),
                   "r2_r1 has no readable number"),
    "printed twice": (lambda text: text + printed_line(text, "r1_kohm") + "\n", "r1_kohm is printed more than once"),
}


@pytest.mark.parametrize("case", BAD_RUNS)
def test_parser_refuses_bad_output(case):
    change, message = BAD_RUNS[case]
    text = change(saved_run("strip_core"))
    assert text != saved_run("strip_core")
    print(f"strip_core: parsing a run with a {case}")
    with pytest.raises(FigureError, match=message):
        bench_figures(text, "strip_core")


# simulation


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_on_schematic(bench, ratios, tmp_path):
    start = time.monotonic()
    run_signoff(tmp_path, bench, "--schematic", "--samples", "0")
    log = (tmp_path / "spec" / bench / "tt" / "run.log").read_text()
    print(f"{bench}: schematic run at tt took {time.monotonic() - start:.1f} s")
    figures = bench_figures(log, bench)
    assert disagreeing(figures, bench) == []
    for name in BENCHES[bench][1]:
        error = figures[name] / ratios[name]["nominal"] - 1
        print(f"{bench}: {name} {figures[name]:.8f}, sizing {ratios[name]['nominal']:.8f}, {100 * error:+.5f} %")
        assert abs(error) < SIZING_AGREEMENT


def block(text, start, end):
    match = re.search(rf"^{start}\b(.*?)^{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"no block from {start} to {end}"
    return match[1]


def number(text, name):
    match = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.e]+)", text, re.MULTILINE)
    assert match, f"no value of {name}"
    return float(match[1])


def divider_sigma_from_kit_terms(design):
    """Return sigma over mean of the divider ratio from the kit's rhigh mismatch terms.

    r3_cmc (sw_mman = 1, drawn geometry) multiplies the sheet resistance by
    exp(0.01 nsmm_rsh smm_rsh / sqrt(l w)), widens the body by nsmm_w smm_w / sqrt(l) and
    lengthens it by nsmm_l smm_l / sqrt(w), with l and w in um as the subcircuit passes them.
    The ends do not move, so each segment's sigma is scaled by its body share.
    """
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    rhigh = block((models / "resistors_mod.lib").read_text(), r"\.subckt rhigh", r"\.ends rhigh")
    sheet = number(block((models / "cornerRES.lib").read_text(), r"\.LIB res_typ_mismatch", r"\.ENDL"), r"\.param\s+rsh_rhigh")
    offset = float(re.search(r"^\+weff=w([-+][0-9.e-]+)", rhigh, re.MULTILINE)[1]) * 1e6
    shift = number(rhigh, "xw")
    end = number(rhigh, "rzspec")

    # one segment, width and length in um
    width, length = design.upper.width * 1e6, design.upper.length * 1e6
    drawn = width + offset
    body_width = drawn + shift
    terms = (
        0.01 * number(rhigh, "smm_rsh") / math.sqrt(length * drawn),
        number(rhigh, "smm_w") / math.sqrt(length) / body_width,
        number(rhigh, "smm_l") / math.sqrt(drawn) / length,
    )
    body = sheet * length / body_width
    ends = 2 * end / (width * 1e-6)
    segment = body / (body + ends) * math.sqrt(sum(term**2 for term in terms))

    # each segment draws its own, so a part of n segments moves by segment / sqrt(n)
    upper, lower = design.upper.segments, design.lower.segments
    share = upper / (upper + lower)
    return share * segment * math.sqrt(1 / upper + 1 / lower), terms


def test_kit_applies_mismatch_as_the_formula_assumes():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    print("kit: rhigh mismatch section and the r3_cmc mismatch lines")
    rhigh = block((models / "resistors_mod_mismatch.lib").read_text(), r"\.subckt rhigh", r"\.ends rhigh")
    assert "sw_mman=1" in rhigh
    for name in ("rsh", "w", "l"):
        assert f"+nsmm_{name}='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'" in rhigh
    model = (kit_root() / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va").read_text()
    assert "weff_um  =  weff_um+nsig_w*sig_w+nsmm_w*smm_w/sqrt(mMod*len);" in model
    assert "leff_um  =  leff_um+nsig_l*sig_l+nsmm_l*smm_l/sqrt(mMod*wid);" in model
    assert "delr_rsh =  exp(0.01*(nsig_rsh*sig_rsh+nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)));" in model
    assert re.search(r"`MPIsw\( sw_mmgeo\s*,\s*0\s*,", model)


def test_divider_sigma_against_kit_terms(design, ratios, tmp_path):
    formula, terms = divider_sigma_from_kit_terms(design)
    print(f"strip_divider: rhigh segment terms sheet {100 * terms[0]:.4f} %, width {100 * terms[1]:.4f} %, "
          f"length {100 * terms[2]:.4f} %, div sigma/mean from the kit's terms {formula:.6f}")

    start = time.monotonic()
    run_signoff(tmp_path, "strip_divider", "--samples", str(FORMULA_SAMPLES))
    elapsed = time.monotonic() - start
    print(f"strip_divider: {FORMULA_SAMPLES} samples took {elapsed:.1f} s")

    # every sample's own printed div
    logs = sorted((tmp_path / "spec" / "strip_divider").glob("tt_sample_*/run.log"))
    assert len(logs) == FORMULA_SAMPLES
    values = [bench_figures(log.read_text(), "strip_divider")["div"] for log in logs]
    measured = statistics.stdev(values) / abs(statistics.fmean(values))

    # One draw per part, shared by its segments, would give about sqrt(82) times the
    # value from the kit's terms, and one draw shared by every segment would give 0.
    print(f"strip_divider: div sigma/mean {measured:.6f} from {FORMULA_SAMPLES} samples, kit terms {formula:.6f}, "
          f"ratio {measured / formula:.3f}, sizing {ratios['div']['sigma']:.6f}")
    assert measured == pytest.approx(formula, rel=FORMULA_AGREEMENT)
