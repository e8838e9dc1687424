# cmim tile bench tests

import math
import re
import tomllib
from pathlib import Path

import pytest

from cistern.figures import FigureError, read_figures
from cistern.kit import kit_root
from cistern.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "cmim.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
CELL_FILE = ROOT / "cells" / "cmim_tile.toml"
SCHEMATIC = ROOT / "cells" / "cmim_tile.spice"
CORNER_LIBRARY = "cornerCAP.lib"
MODEL_LIBRARY = "capacitors_mod.lib"

CURRENTS = ("i_plus_drive_ua", "i_minus_held_ua", "i_minus_drive_ua", "i_plus_held_ua")
FIGURES = ("c_pf", "c_plus_ff", "c_minus_ff", "c_plate_diff_ff", "carea_ratio", "c_corner_err_pct")
FREQUENCY = 1e6

# The deck and the model card give the same sum, so the bench agrees with the hand value to
# rounding. 1e-4 is a hundredth of the 1 % allowed and far below a factor of 2.
AGREEMENT = 1e-4

# The deck prints 11 significant digits, so a figure recomputed from the printed currents
# agrees to about 1e-10 of a 12.6 uA current, or 2e-7 fF
RECOMPUTED_RELATIVE = 1e-8
RECOMPUTED_FF = 1e-5

# wiring capacitances of tests/cases/cmim_bench_plates.spice, in fF
PLATES_WIRING_FF = 5.37424
PLATES_TOP_FF = 5.50114
PLATES_BOTTOM_FF = 14.6193

# the two extreme cap corners at the temperatures of ss_cold and ff_hot, and the factors that
# the row cmim_cap gives as its reason
CORNERS = {"cap_wcs": -40, "cap_bcs": 125}
FACTORS = {"cap_wcs": 1.1, "cap_bcs": 0.9}


class ModelCardError(ValueError):
    pass


# reading the model card


def product(text, where):
    """Return the value of a plain number or a product of plain numbers, such as 0.9*1.5E-15."""
    factors = [factor.strip() for factor in text.split("*")]
    try:
        values = [float(factor) for factor in factors]
    except ValueError:
        raise ModelCardError(f"{where}: {text!r} is not a number or a product of numbers") from None
    value = math.prod(values)
    if not math.isfinite(value):
        raise ModelCardError(f"{where}: {text!r} is not finite")
    return value


def section_parameter(text, section, name):
    """Return a .param of one .LIB section of the kit's corner library."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise ModelCardError(f"the corner library has no section {section}")
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(.+?)\s*$", match[1], re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise ModelCardError(f"section {section} sets {name} {len(values)} times, not once")
    return product(values[0], f"{section} {name}")


def model_parameter(text, model, name):
    """Return one parameter of a .model card of the kit's capacitor library."""
    cards = re.findall(rf"^\.model\s+{model}\s+c\s*\((.*?)\)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(cards) != 1:
        raise ModelCardError(f"the capacitor library defines the model {model} {len(cards)} times, not once")
    values = re.findall(rf"(?<![\w]){name}\s*=\s*(\S+)", cards[0], re.IGNORECASE)
    if len(values) != 1:
        raise ModelCardError(f"the model {model} sets {name} {len(values)} times, not once")
    return product(values[0], f"{model} {name}")


def read_library(name):
    path = kit_root() / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise ModelCardError(f"the kit has no {path}")
    return path.read_text()


def model_card(section="cap_typ"):
    """Return the area capacitance of a cap section and the cmim_core terms, per um and um^2."""
    corners = read_library(CORNER_LIBRARY)
    models = read_library(MODEL_LIBRARY)
    return {
        "carea": section_parameter(corners, section, "cap_carea"),
        "cjsw": model_parameter(models, "cmim_core", "CJSW"),
        "tc1": model_parameter(models, "cmim_core", "TC1"),
        "tc2": model_parameter(models, "cmim_core", "TC2"),
        "tnom": model_parameter(models, "cmim_core", "TNOM"),
    }


def tile():
    """Return the unit width and length in um and the unit count from the cell file."""
    cell = tomllib.loads(CELL_FILE.read_text())
    return cell["unit_w_um"], cell["unit_l_um"], cell["rows"] * cell["columns"]


def hand_pf(card, temp=27):
    """Capacitance of the tile from the model card: area and perimeter terms of every unit, with the TC."""
    width, length, units = tile()
    unit = card["carea"] * width * length + card["cjsw"] * 2 * (width + length)
    change = temp - card["tnom"]
    return 1e12 * units * unit * (1 + card["tc1"] * change + card["tc2"] * change**2)


def capacitance_miss(measured, expected):
    """Return a message when a capacitance is further than AGREEMENT from its hand value, else None."""
    error = measured / expected - 1
    if abs(error) > AGREEMENT:
        return f"{measured:.7g} pF is {100 * error:+.4f} % from the hand value {expected:.7g} pF"
    return None


# running the deck


def deck_value(name):
    """Return a value the deck sets with let in its control section."""
    values = re.findall(rf"^let {name} = (\S+)$", DECK.read_text(), re.MULTILINE)
    assert len(values) == 1, f"the deck sets {name} {len(values)} times"
    return float(values[0])


def bench_deck(netlist, section="cap_typ", temp=27):
    """Return the deck on one netlist and cap section, with the temperature that signoff would add."""
    lines = DECK.read_text().splitlines(keepends=True)
    body = "".join(lines[1:])
    for old, new in ((".lib cornerCAP.lib cap_typ\n", f".lib cornerCAP.lib {section}\n"),
                     (".include ../cells/cmim_tile.spice\n", f".include {netlist}\n")):
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    return lines[0] + f".temp {temp}\n" + body


def run_bench(netlist, folder, section="cap_typ", temp=27):
    log = run_deck(bench_deck(netlist, section, temp), folder, "cmim.sp")
    return read_figures(log, CURRENTS + FIGURES)


def recomputed(figures):
    """Return every figure worked again from the printed currents."""
    omega = 2 * math.pi * FREQUENCY
    c_pf = 1e6 * (figures["i_minus_held_ua"] + figures["i_plus_held_ua"]) / (2 * omega)
    c_plus_ff = 1e9 * (figures["i_plus_drive_ua"] - figures["i_minus_held_ua"]) / omega
    c_minus_ff = 1e9 * (figures["i_minus_drive_ua"] - figures["i_plus_held_ua"]) / omega
    design = deck_value("design_pf") * figures["carea_ratio"]
    return {
        "c_pf": c_pf,
        "c_plus_ff": c_plus_ff,
        "c_minus_ff": c_minus_ff,
        "c_plate_diff_ff": c_minus_ff - c_plus_ff,
        "c_corner_err_pct": 100 * (c_pf / design - 1),
    }


def disagreeing(figures):
    """Return the figures that differ from those worked from the printed currents."""
    faults = []
    for name, value in recomputed(figures).items():
        if name == "c_pf":
            close = value == pytest.approx(figures[name], rel=RECOMPUTED_RELATIVE)
        else:
            close = value == pytest.approx(figures[name], abs=RECOMPUTED_FF)
        if not close:
            faults.append(f"{name} printed {figures[name]:.10g}, recomputed {value:.10g}")
    return faults


# model card


def test_model_card_values():
    print("cmim bench: reading cap_carea of each cap section and the cmim_core card from the kit")
    typical = model_card()
    print(f"cmim bench: cap_typ cap_carea {typical['carea']:.4g} F/um^2, CJSW {typical['cjsw']:.4g} F/um, "
          f"TC1 {typical['tc1']:.3g}, TC2 {typical['tc2']:.3g}, TNOM {typical['tnom']:g} C")
    assert typical["carea"] == pytest.approx(deck_value("carea_typ"), rel=1e-12)
    for section in CORNERS:
        ratio = model_card(section)["carea"] / typical["carea"]
        print(f"cmim bench: {section} area capacitance {ratio:.4f} times typical")
        assert ratio == pytest.approx(FACTORS[section], rel=1e-12)


BAD_CARDS = {
    "no section": ("corner", lambda text: text.replace(".LIB cap_typ\n", ".LIB cap_tip\n"), "no section cap_typ"),
    "no area parameter": ("corner", lambda text: re.sub(r"(\.LIB cap_typ\n)\.param cap_carea", r"\1.param cap_area",
                                                          text), "sets cap_carea 0 times"),
    "garbled area": ("corner", lambda text: re.sub(r"(\.LIB cap_typ\n\.param cap_carea = )1\.5E-15", r"\g<1>1.5E-1S",
                                                     text), "not a number"),
    "area as an expression": ("corner", lambda text: re.sub(r"(\.LIB cap_typ\n\.param cap_carea = )1\.5E-15",
                                                              r"\g<1>cap_norm", text), "not a number"),
    "no perimeter term": ("model", lambda text: text.replace("CJSW=40E-18", ""), "sets CJSW 0 times"),
    "garbled perimeter term": ("model", lambda text: text.replace("CJSW=40E-18", "CJSW=4O0E-18"), "not a number"),
    "no model": ("model", lambda text: text.replace(".model cmim_core C", ".model cmim_cor C"),
                 "defines the model cmim_core 0 times"),
}


@pytest.mark.parametrize("case", BAD_CARDS)
def test_model_card_reader_refuses(case):
    kind, change, message = BAD_CARDS[case]
    corners, models = read_library(CORNER_LIBRARY), read_library(MODEL_LIBRARY)
    if kind == "corner":
        corners = change(corners)
        assert corners != read_library(CORNER_LIBRARY)
    else:
        models = change(models)
        assert models != read_library(MODEL_LIBRARY)

    print(f"cmim bench: refusing a model card with {case}")
    with pytest.raises(ModelCardError, match=message):
        if kind == "corner":
            section_parameter(corners, "cap_typ", "cap_carea")
        else:
            model_parameter(models, "cmim_core", "CJSW")


def test_missing_library_refused(monkeypatch, tmp_path):
    print("cmim bench: refusing a kit without its capacitor libraries")
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelCardError, match="the kit has no"):
        model_card()


def test_agreement_just_past_the_limit():
    expected = 2.0
    print(f"cmim bench: hand comparison at {AGREEMENT:g} on either side, and a factor of 2")
    assert capacitance_miss(expected * (1 + 0.9 * AGREEMENT), expected) is None
    assert capacitance_miss(expected * (1 - 0.9 * AGREEMENT), expected) is None
    assert capacitance_miss(expected * (1 + 1.1 * AGREEMENT), expected) is not None
    assert capacitance_miss(expected * (1 - 1.1 * AGREEMENT), expected) is not None
    assert capacitance_miss(2 * expected, expected) is not None
    assert capacitance_miss(expected / 2, expected) is not None


# the deck against the model card


def test_schematic_at_tt(tmp_path):
    card = model_card()
    expected = hand_pf(card)
    print(f"cmim bench: running ngspice on {SCHEMATIC.relative_to(ROOT)} at cap_typ and 27 C")
    figures = run_bench(SCHEMATIC, tmp_path)

    print(f"cmim bench: c_pf {figures['c_pf']:.7f} pF, hand value from the model card {expected:.7f} pF")
    assert disagreeing(figures) == []
    assert capacitance_miss(figures["c_pf"], expected) is None
    assert figures["carea_ratio"] == pytest.approx(1, abs=1e-12)
    error = 100 * (expected / deck_value("design_pf") - 1)
    print(f"cmim bench: c_corner_err_pct {figures['c_corner_err_pct']:+.4f} %, from the model card {error:+.4f} %")
    assert figures["c_corner_err_pct"] == pytest.approx(error, abs=100 * AGREEMENT)

    # The schematic has no capacitance to ground, so neither plate shows any.
    print(f"cmim bench: c_plus_ff {figures['c_plus_ff']:.3g}, c_minus_ff {figures['c_minus_ff']:.3g} on the schematic")
    assert abs(figures["c_plus_ff"]) < 1e-6
    assert abs(figures["c_minus_ff"]) < 1e-6


@pytest.mark.parametrize("section", CORNERS)
def test_schematic_at_cap_corners(section, tmp_path):
    temp = CORNERS[section]
    card = model_card(section)
    ratio = card["carea"] / model_card()["carea"]
    expected = hand_pf(card, temp)
    print(f"cmim bench: running ngspice on the schematic at {section} and {temp} C")
    figures = run_bench(SCHEMATIC, tmp_path, section, temp)

    print(f"cmim bench: carea_ratio {figures['carea_ratio']:.6f} (kit {ratio:.6f}), c_pf {figures['c_pf']:.7f} pF "
          f"(hand {expected:.7f} pF), c_corner_err_pct {figures['c_corner_err_pct']:+.4f} %")
    assert disagreeing(figures) == []
    assert figures["carea_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert capacitance_miss(figures["c_pf"], expected) is None
    error = 100 * (expected / (deck_value("design_pf") * ratio) - 1)
    assert figures["c_corner_err_pct"] == pytest.approx(error, abs=100 * AGREEMENT)


def test_recomputation_just_past_the_limit(tmp_path):
    figures = run_bench(SCHEMATIC, tmp_path)
    print("cmim bench: a printed c_pf moved by half and by twice the recomputation tolerance")
    assert disagreeing({**figures, "c_pf": figures["c_pf"] * (1 + RECOMPUTED_RELATIVE / 2)}) == []
    assert len(disagreeing({**figures, "c_pf": figures["c_pf"] * (1 + 2 * RECOMPUTED_RELATIVE)})) == 1
    print("cmim bench: a printed c_minus_ff moved by half and by twice its tolerance")
    assert disagreeing({**figures, "c_minus_ff": figures["c_minus_ff"] + RECOMPUTED_FF / 2}) == []
    assert len(disagreeing({**figures, "c_minus_ff": figures["c_minus_ff"] + 2 * RECOMPUTED_FF})) == 1


# telling the plates apart


def test_plates_told_apart(tmp_path):
    expected = hand_pf(model_card()) + PLATES_WIRING_FF / 1000
    print("cmim bench: a tile with the extracted wiring, then the same tile with its plates swapped")
    straight = run_bench(CASES / "cmim_bench_plates.spice", tmp_path / "straight")
    swapped = run_bench(CASES / "cmim_bench_plates_swapped.spice", tmp_path / "swapped")
    for label, figures in (("straight", straight), ("swapped", swapped)):
        print(f"cmim bench: {label} c_pf {figures['c_pf']:.6f} pF, c_plus_ff {figures['c_plus_ff']:.5f}, "
              f"c_minus_ff {figures['c_minus_ff']:.5f}, c_plate_diff_ff {figures['c_plate_diff_ff']:+.5f}")
        assert disagreeing(figures) == []
        assert capacitance_miss(figures["c_pf"], expected) is None

    # each plate's own capacitance to ground, and the order of the two
    assert straight["c_plus_ff"] == pytest.approx(PLATES_TOP_FF, abs=1e-4)
    assert straight["c_minus_ff"] == pytest.approx(PLATES_BOTTOM_FF, abs=1e-4)
    assert swapped["c_plus_ff"] == pytest.approx(PLATES_BOTTOM_FF, abs=1e-4)
    assert swapped["c_minus_ff"] == pytest.approx(PLATES_TOP_FF, abs=1e-4)
    assert straight["c_plate_diff_ff"] == pytest.approx(PLATES_BOTTOM_FF - PLATES_TOP_FF, abs=1e-4)
    assert swapped["c_plate_diff_ff"] == pytest.approx(PLATES_TOP_FF - PLATES_BOTTOM_FF, abs=1e-4)


def test_schematic_swap_unseen(tmp_path):
    # The cap_cmim model is a capacitor behind 55 mohm, the same from either side. Only the
    # extracted wiring tells the plates apart, which is why cmim_plate_order holds a floor.
    print("cmim bench: the schematic with its plates swapped gives the same figures")
    straight = run_bench(SCHEMATIC, tmp_path / "straight")
    swapped = run_bench(CASES / "cmim_bench_swapped.spice", tmp_path / "swapped")
    assert swapped["c_pf"] == pytest.approx(straight["c_pf"], rel=1e-9)
    for figures in (straight, swapped):
        assert abs(figures["c_plate_diff_ff"]) < 1e-6
    floor = plate_order_floor()
    print(f"cmim bench: c_plate_diff_ff {swapped['c_plate_diff_ff']:.3g} fF on the swapped schematic, floor {floor:g} fF")
    assert swapped["c_plate_diff_ff"] < floor


# failed runs


FAILED_RUNS = {
    "missing netlist": (lambda folder: folder / "absent.spice", "Could not find include file"),
    "netlist without the cell": (lambda folder: CASES / "cmim_bench_no_cell.spice", "unknown subckt"),
}


@pytest.mark.parametrize("case", FAILED_RUNS)
def test_failed_run_refused(case, tmp_path):
    netlist, message = FAILED_RUNS[case]
    print(f"cmim bench: refusing the run on a {case}")
    with pytest.raises(SpiceError, match=message):
        run_bench(netlist(tmp_path), tmp_path)

    print("cmim bench: reading figures from the log of the failed run")
    log = (tmp_path / "cmim.log").read_text()
    with pytest.raises(FigureError, match="figures not printed"):
        read_figures(log, CURRENTS + FIGURES)


# rows


def spec_rows():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    return {name: rows[name] for name in ("cmim_cap", "cmim_cap_corners", "cmim_plate_order")}


def plate_order_floor():
    return spec_rows()["cmim_plate_order"]["min"]


def test_rows_follow_the_deck():
    rows = spec_rows()
    design = deck_value("design_pf")
    print(f"cmim bench: rows against the deck's design value {design:g} pF")
    assert rows["cmim_cap"]["figure"] == "cmim.c_pf"
    assert rows["cmim_cap"]["min"] == pytest.approx(0.95 * design, rel=1e-12)
    assert rows["cmim_cap"]["max"] == pytest.approx(1.05 * design, rel=1e-12)
    assert rows["cmim_cap"]["corners"] == ["tt"]
    assert rows["cmim_cap_corners"]["figure"] == "cmim.c_corner_err_pct"
    assert (rows["cmim_cap_corners"]["min"], rows["cmim_cap_corners"]["max"]) == (-5, 5)
    assert "corners" not in rows["cmim_cap_corners"]
    assert rows["cmim_plate_order"]["figure"] == "cmim.c_plate_diff_ff"
    assert 0 < plate_order_floor() < PLATES_BOTTOM_FF - PLATES_TOP_FF
