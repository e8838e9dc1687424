# npn13G2, resistor and cascode characterisation

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cistern.bandgap import characterise as c
from cistern.spice import read_table
from cistern.kit import kit_root
from cistern.spice import read_table, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODELS = kit_root() / "libs.tech" / "ngspice" / "models"

VT_27 = c.thermal_voltage(27)
SATURATION_CURRENT = 1e-17


def raises(message):
    return pytest.raises(c.CharacteriseError, match=message)


def exponential_sweep(points=121, beta=500.0):
    """Return VBE, IC and IB of an ideal junction from 1 nA to 100 uA at 27 C."""
    vbe = np.linspace(VT_27 * math.log(1e-9 / SATURATION_CURRENT), VT_27 * math.log(1e-4 / SATURATION_CURRENT), points)
    collector = SATURATION_CURRENT * np.exp(vbe / VT_27)
    return vbe, collector, collector / beta


# current_crossing


def test_crossing_of_exponential_sweep():
    print("characterise: VBE of an ideal junction at 1 uA")
    vbe, collector, base = exponential_sweep()
    value, base_current, error = c.current_crossing(vbe, collector, base, 1e-6)
    assert value == pytest.approx(VT_27 * math.log(1e-6 / SATURATION_CURRENT), abs=1e-6)
    assert base_current == pytest.approx(1e-6 / 500, rel=1e-9)
    assert error < 1e-9


def test_crossing_base_current_by_log_interpolation():
    print("characterise: IB with a leakage floor, log interpolation between the two neighbours")
    vbe, collector, _ = exponential_sweep()
    base = collector / 500 + 1e-11
    target = 1.7e-8
    _, base_current, _ = c.current_crossing(vbe, collector, base, target)

    # interpolate ln IB linearly in ln IC apart from the code
    upper = int(np.argmax(collector > target))
    lower = upper - 1
    fraction = math.log(target / collector[lower]) / math.log(collector[upper] / collector[lower])
    expected = base[lower] * (base[upper] / base[lower]) ** fraction
    linear = base[lower] + fraction * (base[upper] - base[lower])
    assert base_current == pytest.approx(expected, rel=1e-12)
    assert abs(linear / expected - 1) > 1e-5


def test_crossing_error_estimate_on_bent_sweep():
    print("characterise: cubic error estimate with a 20 kohm emitter resistance")
    collector = np.exp(np.linspace(math.log(1e-8), math.log(1e-5), 91))
    emitter_resistance = 20e3
    vbe = VT_27 * np.log(collector / SATURATION_CURRENT) + collector * emitter_resistance
    target = 1.234e-6
    value, _, error = c.current_crossing(vbe, collector, collector / 500, target)
    true_error = abs(value - (VT_27 * math.log(target / SATURATION_CURRENT) + target * emitter_resistance))
    print(f"characterise: true error {true_error * 1e6:.3f} uV, estimate {error * 1e6:.3f} uV")
    assert true_error > 1e-6
    assert error == pytest.approx(true_error, rel=0.05)


def test_crossing_at_the_ends_of_the_range():
    print("characterise: targets at and just beyond the second and last-but-one sweep points")
    vbe, collector, base = exponential_sweep()
    assert c.current_crossing(vbe, collector, base, collector[1])[0] == pytest.approx(vbe[1], abs=1e-12)
    assert c.current_crossing(vbe, collector, base, collector[-2])[0] == pytest.approx(vbe[-2], abs=1e-12)
    for target in (collector[1] * (1 - 1e-9), collector[-2] * (1 + 1e-9), collector[0], collector[-1] * 2):
        with raises("outside the swept"):
            c.current_crossing(vbe, collector, base, target)


def test_crossing_refuses_currents_not_rising():
    print("characterise: a collector current that falls, stays flat or is not positive")
    vbe, collector, base = exponential_sweep()
    swapped = collector.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    flat = collector.copy()
    flat[41] = flat[40]
    negative = collector.copy()
    negative[0] = -1e-12
    for sweep in (swapped, flat, negative, collector[::-1]):
        with raises("not positive and rising"):
            c.current_crossing(vbe, sweep, base, 1e-6)


def test_crossing_refuses_unequal_lengths():
    print("characterise: VBE, IC and IB of unequal length")
    vbe, collector, base = exponential_sweep()
    with raises("the sweep has"):
        c.current_crossing(vbe, collector[:-1], base, 1e-6)
    with raises("the sweep has"):
        c.current_crossing(vbe, collector, base[:-1], 1e-6)


def test_crossing_needs_four_points():
    print("characterise: three points fail, four pass")
    vbe, collector, base = exponential_sweep(points=4)
    c.current_crossing(vbe, collector, base, collector[1])
    with raises("the sweep has 3"):
        c.current_crossing(vbe[:3], collector[:3], base[:3], collector[1])


def test_crossing_refuses_non_positive_base_current():
    print("characterise: a zero or negative IB next to the target and far from it")
    vbe, collector, base = exponential_sweep()
    upper = int(np.argmax(collector > 1e-6))
    for index, value in ((upper, 0.0), (upper - 1, -1e-12), (3, 0.0), (len(base) - 1, -1e-15)):
        broken = base.copy()
        broken[index] = value
        with raises("base current of the sweep is not positive"):
            c.current_crossing(vbe, collector, broken, 1e-6)


def test_crossing_refuses_values_not_finite():
    print("characterise: nan in VBE, IC or IB")
    vbe, collector, base = exponential_sweep()
    upper = int(np.argmax(collector > 1e-6))
    for column in range(3):
        for index in (upper, 5):
            sweep = [vbe.copy(), collector.copy(), base.copy()]
            sweep[column][index] = math.nan
            with raises("not finite"):
                c.current_crossing(*sweep, 1e-6)


# check_current_error


def test_current_error_limit():
    print("characterise: current error just below, at and just past 0.1 %")
    c.check_current_error(0.999e-3)
    c.check_current_error(0.0)
    c.check_current_error(-0.999e-3)
    for error in (1e-3, 1.001e-3, -1.001e-3, -0.5, math.nan, math.inf):
        with raises("the collector current is off"):
            c.check_current_error(error)
    c.check_current_error(0.019, limit=0.02)
    with raises("the limit is 2.0%"):
        c.check_current_error(0.021, limit=0.02)


# fit_length

LENGTHS = np.array(c.RESISTOR_LENGTHS)
WIDTH = c.RESISTOR_WIDTH


def linear_resistances(sheet=1478.26, end=80.0):
    return sheet * LENGTHS / WIDTH + 2 * end


def test_fit_length_on_linear_data():
    print("characterise: sheet and end back from exact R = sheet * l / w + 2 * end")
    sheet, end = c.fit_length(LENGTHS, linear_resistances(), WIDTH)
    assert sheet == pytest.approx(1478.26, rel=1e-9)
    assert end == pytest.approx(80.0, rel=1e-6)
    sheet, end = c.fit_length(LENGTHS, linear_resistances(256.92, 0.5), WIDTH)
    assert end == pytest.approx(0.5, rel=1e-4)


def test_fit_length_refuses_bent_data():
    # A bump of the middle resistance by b leaves a worst fit residual of about 4.6 b at
    # these lengths, because the short resistor is the smallest, so 2.0e-5 lands inside the
    # 1e-4 tolerance and 2.4e-5 past it.
    print("characterise: middle length bent just inside and just past the tolerance")
    inside = linear_resistances()
    inside[1] *= 1 + 2.0e-5
    c.fit_length(LENGTHS, inside, WIDTH)
    past = linear_resistances()
    past[1] *= 1 + 2.4e-5
    with raises("not linear in length"):
        c.fit_length(LENGTHS, past, WIDTH)


def test_fit_length_refuses_short_or_garbled_input():
    print("characterise: two lengths, unequal arrays and nan")
    resistances = linear_resistances()
    with raises("three or more lengths"):
        c.fit_length(LENGTHS[:2], resistances[:2], WIDTH)
    with raises("three or more lengths"):
        c.fit_length(LENGTHS, resistances[:2], WIDTH)
    resistances[1] = math.nan
    with raises("not finite"):
        c.fit_length(LENGTHS, resistances, WIDTH)


def test_fit_length_refuses_negative_end():
    print("characterise: an end of -0.5 ohm")
    with raises("ends of"):
        c.fit_length(LENGTHS, linear_resistances(end=-0.5), WIDTH)
    with raises("ends of"):
        c.fit_length(LENGTHS, 1000 - linear_resistances(), WIDTH)


# committed tables


@pytest.fixture(scope="module")
def npn():
    return c.NpnTable()


@pytest.fixture(scope="module")
def resistors():
    return c.ResistorTable()


def test_committed_npn_table(npn):
    print("characterise: the committed npn13G2 table holds the full grid")
    assert npn.sections == sorted(c.HBT_SECTIONS)
    assert npn.modes == sorted(c.MODES)
    for section in c.HBT_SECTIONS:
        for mode in c.MODES:
            temps, logs, vbe, beta, _ = npn.grid(section, mode)
            assert list(temps) == list(c.TEMPERATURES)
            assert np.exp(logs) == pytest.approx(c.CURRENTS, rel=1e-9)
            assert vbe.shape == beta.shape == (len(c.TEMPERATURES), len(c.CURRENTS))
            assert np.all(np.diff(vbe, axis=1) > 0)
            assert np.all(np.diff(vbe, axis=0) < 0)
    assert npn.vbe("hbt_typ", "diode", -40, 10e-9) == pytest.approx(0.6632879, abs=1e-9)
    assert npn.beta("hbt_typ", "diode", -40, 30e-9) == pytest.approx(931.7, abs=1e-9)


def test_committed_resistor_table(resistors):
    print("characterise: the committed resistor table holds every material, section and temperature")
    assert resistors.materials == sorted(c.MATERIALS)
    assert resistors.sections == sorted(c.RESISTOR_SECTIONS)
    for material in c.MATERIALS:
        for section in c.RESISTOR_SECTIONS:
            temps, sheet, end, _ = resistors.grid(material, section)
            assert list(temps) == list(c.TEMPERATURES)
            assert resistors.width(material, section) == pytest.approx(1e-6)
    assert resistors.sheet("rhigh", "res_typ", -40) == pytest.approx(1719.996, abs=1e-9)
    assert resistors.end("rppd", "res_typ", -40) == pytest.approx(37.228, abs=1e-9)


def test_npn_queries_outside_the_table(npn):
    print("characterise: temperatures and currents at and past the table's edges")
    for temp_c, current in ((-40, 3e-9), (125, 3e-6), (27, 1e-6)):
        npn.vbe("hbt_typ", "diode", temp_c, current)
    for temp_c in (-40.01, 125.01, math.nan):
        with raises("lies outside the table"):
            npn.vbe("hbt_typ", "diode", temp_c, 1e-6)
    for current in (2.99e-9, 3.01e-6, 0.0, -1e-6, math.nan):
        with raises("lies outside the table"):
            npn.beta("hbt_typ", "vce1", 27, current)
    with raises("lies outside the table"):
        npn.vbe_slope("hbt_typ", "diode", 126, 1e-6)


def test_npn_unknown_section_and_mode(npn):
    print("characterise: hbt_typ_mismatch and vce2 are not in the table")
    with raises("unknown HBT section 'hbt_typ_mismatch'"):
        npn.vbe("hbt_typ_mismatch", "diode", 27, 1e-6)
    with raises("unknown bias mode 'vce2'"):
        npn.beta("hbt_typ", "vce2", 27, 1e-6)


def test_resistor_queries_outside_the_table(resistors):
    print("characterise: unknown material or section, temperature, width and length outside the table")
    with raises("unknown resistor material 'rsil'"):
        resistors.sheet("rsil", "res_typ", 27)
    with raises("unknown resistor section 'res_typ_mismatch'"):
        resistors.end("rhigh", "res_typ_mismatch", 27)
    for temp_c in (-40.01, 125.01, math.nan):
        with raises("lies outside the table"):
            resistors.sheet("rppd", "res_typ", temp_c)
    resistors.resistance("rhigh", "res_typ", 27, 1e-6, 2e-6)
    resistors.resistance("rhigh", "res_typ", 27, 1e-6, 100e-6)
    for width in (2e-6, 0.5e-6, 1.00001e-6):
        with raises("is characterised at w = 1 um only"):
            resistors.resistance("rhigh", "res_typ", 27, width, 10e-6)
    for length in (1.9e-6, 101e-6):
        with raises("lies outside the characterised"):
            resistors.resistance("rppd", "res_typ", 27, 1e-6, length)


# tables of tests/cases


def test_small_npn_table_interpolates_both_orders():
    # diode beta falls with temperature and rises with current, vce1 beta does the opposite
    print("characterise: bilinear interpolation of the small npn13G2 table")
    table = c.NpnTable(CASES / "characterise_npn_small.csv")
    middle = math.sqrt(100e-9 * 1000e-9)
    assert table.beta("hbt_typ", "diode", 22.5, 100e-9) == pytest.approx(575)
    assert table.beta("hbt_typ", "vce1", 22.5, 100e-9) == pytest.approx(515)
    assert table.beta("hbt_typ", "diode", 20, middle) == pytest.approx(650)
    assert table.beta("hbt_typ", "vce1", 20, middle) == pytest.approx(475)
    assert table.beta("hbt_typ", "diode", 25, middle) == pytest.approx(612.5)
    assert table.beta("hbt_typ", "vce1", 25, middle) == pytest.approx(507.5)
    assert table.vbe("hbt_typ", "diode", 25, middle) == pytest.approx(0.62)
    assert table.vbe("hbt_typ", "vce1", 30, 1e-6) == pytest.approx(0.641)

    print("characterise: substrate leak of the small table, linear in temperature")
    assert table.isub("hbt_typ", "diode", 22.5, 100e-9) == pytest.approx(0.0175e-12)
    assert table.isub("hbt_typ", "vce1", 30, middle) == pytest.approx(0.04e-12)

    print("characterise: dVBE/dT inside and at the edge of the small table")
    assert table.vbe_slope("hbt_typ", "diode", 25, 100e-9) == pytest.approx(-2e-3)
    assert table.vbe_slope("hbt_typ", "diode", 20, 100e-9) == pytest.approx(-2e-3)
    for step in (0, -5, math.nan):
        with raises("the temperature step of dVBE/dT must be positive"):
            table.vbe_slope("hbt_typ", "diode", 25, 100e-9, step=step)


def test_small_resistor_table_interpolates_both_orders():
    print("characterise: linear interpolation of the small resistor table")
    table = c.ResistorTable(CASES / "characterise_resistors_small.csv")
    assert table.sheet("rhigh", "res_typ", 22.5) == pytest.approx(1490)
    assert table.sheet("rppd", "res_typ", 22.5) == pytest.approx(256.25)
    assert table.end("rhigh", "res_typ", 25) == pytest.approx(80)
    assert table.end("rppd", "res_typ", 25) == pytest.approx(35.05)
    assert table.resistance("rhigh", "res_typ", 25, 1e-6, 10e-6) == pytest.approx(1480 * 10 + 2 * 80)


@pytest.mark.parametrize(
    "name, message",
    [
        ("npn_missing", "is missing"),
        ("npn_no_beta", "has no column beta"),
        ("npn_not_number", "vbe_v is not a number"),
        ("npn_not_finite", "beta is not finite"),
        ("npn_short_row", "6 fields where the header has 7"),
        ("npn_no_isub", "has no column isub_pa"),
        ("npn_leak_too_large", "isub_pa is not below the collector current"),
        ("npn_duplicate", "duplicate of line 4"),
        ("npn_hole", "hbt_typ vce1 has no row at 30, 1e-06"),
        ("npn_hole_temperature", "has other temperatures or currents"),
        ("npn_hole_mode", "there are no hbt_bcs vce1 rows"),
    ],
)
def test_npn_table_refuses_case(name, message):
    print(f"characterise: tests/cases/characterise_{name}.csv")
    path = CASES / f"characterise_{name}.csv"
    assert path.is_file() == (name != "npn_missing")
    with raises(message):
        c.NpnTable(path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("resistors_missing", "is missing"),
        ("resistors_no_end", "has no column end_ohm"),
        ("resistors_not_number", "end_ohm is not a number"),
        ("resistors_duplicate", "duplicate of line 5"),
        ("resistors_hole", "has other temperatures"),
        ("resistors_hole_section", "there are no rppd res_bcs rows"),
        ("resistors_width", "rhigh res_typ changes width or length span"),
    ],
)
def test_resistor_table_refuses_case(name, message):
    print(f"characterise: tests/cases/characterise_{name}.csv")
    path = CASES / f"characterise_{name}.csv"
    assert path.is_file() == (name != "resistors_missing")
    with raises(message):
        c.ResistorTable(path)


# beta against temperature


def test_beta_falls_with_temperature(npn):
    print("characterise: beta at 1 uA, -40 C above 27 C above 125 C")
    for section in c.HBT_SECTIONS:
        for mode in c.MODES:
            cold, room, hot = (npn.beta(section, mode, temp_c, 1e-6) for temp_c in (-40, 27, 125))
            print(f"characterise: {section} {mode} beta {cold:.4g}, {room:.4g}, {hot:.4g}")
            assert hot < room < cold


# operating points of their own

OP_TEMPERATURES = (22, 27, 32)
OP_VECTORS = ["v(diode)", "i(vdiode_c)", "i(vdiode_b)", "v(shunt_c)", "v(shunt_b)", "i(vshunt_c)", "i(vshunt_b)"]


def op_deck():
    lines = [
        "npn13G2 Nx=1 at a forced collector current of 1 uA, hbt_typ",
        "",
        "* models",
        ".lib cornerHBT.lib hbt_typ",
        "",
        "* options",
        f".options gmin={c.GMIN:g} abstol={c.ABSTOL:g} reltol={c.RELTOL:g} vntol={c.VNTOL:g}",
        "",
        "* diode, fed with 1 uA plus a copy of its own base current",
        "idiode 0 diode 1u",
        "fdiode 0 diode vdiode_b 1",
        "vdiode_c diode diode_c 0",
        "vdiode_b diode diode_b 0",
        "xdiode diode_c diode_b 0 0 npn13G2 Nx=1",
        "",
        "* vce1, the base follows a node that integrates 1 uA minus IC",
        "vce shunt 0 1",
        "vshunt_c shunt shunt_c 0",
        "ishunt 0 shunt_gate 1u",
        "fshunt shunt_gate 0 vshunt_c 1",
        "eshunt shunt_drive 0 shunt_gate 0 1",
        "vshunt_b shunt_drive shunt_b 0",
        "xshunt shunt_c shunt_b 0 0 npn13G2 Nx=1",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for temp_c in OP_TEMPERATURES:
        lines += [f"option temp={temp_c}", "op", f"wrdata op_{temp_c}.txt {' '.join(OP_VECTORS)}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chartest_op")
    print(f"characterise: operating points of npn13G2 in {folder}")
    run_deck(op_deck(), folder, "op.sp")
    points = {}
    for temp_c in OP_TEMPERATURES:
        table = read_table(folder / f"op_{temp_c}.txt", OP_VECTORS)
        assert all(len(values) == 1 for values in table.values())
        point = {name: float(values[0]) for name, values in table.items()}

        # refuse an operating point that missed its bias
        assert point["i(vdiode_c)"] == pytest.approx(1e-6, rel=1e-6)
        assert point["i(vshunt_c)"] == pytest.approx(1e-6, rel=1e-6)
        assert point["v(shunt_c)"] == pytest.approx(c.SHUNT_VCE, abs=1e-9)
        assert 0.5 < point["v(shunt_b)"] < 0.8
        points[temp_c] = point
    return points


def test_diode_operating_point_against_table(operating_points, npn):
    for temp_c, point in operating_points.items():
        vbe = point["v(diode)"]
        beta = point["i(vdiode_c)"] / point["i(vdiode_b)"]
        table_vbe = npn.vbe("hbt_typ", "diode", temp_c, 1e-6)
        table_beta = npn.beta("hbt_typ", "diode", temp_c, 1e-6)
        print(
            f"characterise: diode {temp_c} C VBE {vbe:.7f} V (table {table_vbe:.7f}), "
            f"beta {beta:.5g} (table {table_beta:.5g})"
        )
        assert vbe == pytest.approx(table_vbe, abs=1e-4)
        assert beta == pytest.approx(table_beta, rel=0.01)

    slope = (operating_points[32]["v(diode)"] - operating_points[22]["v(diode)"]) / 10
    table_slope = npn.vbe_slope("hbt_typ", "diode", 27, 1e-6)
    print(f"characterise: diode dVBE/dT {slope * 1e3:.4f} mV/C (table {table_slope * 1e3:.4f})")
    assert slope == pytest.approx(table_slope, rel=0.02)


def test_vce1_operating_point_against_table(operating_points, npn):
    point = operating_points[27]
    vbe = point["v(shunt_b)"]
    beta = point["i(vshunt_c)"] / point["i(vshunt_b)"]
    table_vbe = npn.vbe("hbt_typ", "vce1", 27, 1e-6)
    table_beta = npn.beta("hbt_typ", "vce1", 27, 1e-6)
    print(f"characterise: vce1 27 C VBE {vbe:.7f} V (table {table_vbe:.7f}), beta {beta:.5g} (table {table_beta:.5g})")
    assert vbe == pytest.approx(table_vbe, abs=1e-4)
    assert beta == pytest.approx(table_beta, rel=0.01)


# resistors from the model cards

# Parameters read from the kit's model cards, res_typ only:
#   cornerRES.lib, section res_typ: rsh_rhigh = 1360, rsh_rppd = 260.0
#   resistors_mod.lib, subcircuit rhigh: weff = w-0.04e-6, rzspec = 80e-6, postsim = 0,
#   rz = rzspec/w-(postsim>0)*rqrc/w
#   resistors_mod.lib, model rmod_rhigh: rsh, xw = -0.04, rc = rz, tc1 = -2300e-6,
#   tc2 = 2.1e-6, tc1rc = -2300e-6, tc2rc = 2.1e-6
#   resistors_mod.lib, subcircuit rppd: weff = w+0.006e-6, rzspec = 35e-6, postsim = 0, and rz as for rhigh
#   resistors_mod.lib, model res_rppd: rsh, xw = 0.006, rc = rz, tc1 = 170e-6,
#   tc2 = 0.4e-6, tc1rc = -950e-6, no tc2rc
# The hand figures take the r3_cmc body width as weff + xw with xw in um (the cards give
# smm_w in um as well), so it is w - 0.08 um for rhigh and w + 0.012 um for rppd. Each end
# is rc. The r3_cmc source was not read. Neither card sets tnom, and the hand figures
# take 27 C as the reference temperature. The field and depletion terms (ecrit, dfinf,
# dp) and self-heating (sw_et = 0) are left out of the hand figures.
HAND = {
    "rhigh": {"rsh": 1360.0, "offset_um": -0.04 - 0.04, "rzspec": 80e-6,
              "tc1": -2300e-6, "tc2": 2.1e-6, "tc1rc": -2300e-6},
    "rppd": {"rsh": 260.0, "offset_um": 0.006 + 0.006, "rzspec": 35e-6,
             "tc1": 170e-6, "tc2": 0.4e-6, "tc1rc": -950e-6},
}
CARD_TEXT = {
    "rhigh": {"weff": "w-0.04e-6", "rzspec": "80e-6", "rz": "rzspec/w-(postsim>0)*rqrc/w", "rsh": "rsh_rhigh",
              "xw": "-0.04", "rc": "rz", "tc1": "-2300e-6", "tc2": "2.1e-6", "tc1rc": "-2300e-6", "tc2rc": "2.1e-6",
              "postsim": "0"},
    "rppd": {"weff": "w+0.006e-6", "rzspec": "35e-6", "rz": "rzspec/w-(postsim>0)*rqrc/w", "rsh": "rsh_rppd",
             "xw": "0.006", "rc": "rz", "tc1": "170e-6", "tc2": "0.4e-6", "tc1rc": "-950e-6", "postsim": "0"},
}


def card_parameters(path, start, end):
    """Return {name: text} of every name=value between the lines start and end of a model file."""
    parameters = {}
    inside = False
    for line in path.read_text().splitlines():
        text = line.split(";")[0].strip()
        if text.lower() == start.lower():
            inside = True
            continue
        if inside and text.lower().startswith(end.lower()):
            return parameters
        if inside:
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
                parameters.setdefault(name, value)
    raise AssertionError(f"{path} has no block from {start!r} to {end!r}")


def test_resistor_cards_hold_the_hand_parameters():
    print("characterise: the kit's res_typ and resistor cards hold the parameters of the hand figures")
    corner = card_parameters(MODELS / "cornerRES.lib", ".LIB res_typ", ".ENDL res_typ")
    assert float(corner["rsh_rhigh"]) == HAND["rhigh"]["rsh"]
    assert float(corner["rsh_rppd"]) == HAND["rppd"]["rsh"]
    assert "tnom" not in corner
    for material, expected in CARD_TEXT.items():
        card = card_parameters(MODELS / "resistors_mod.lib", f".subckt {material} 1 2 bn", f".ends {material}")
        print(f"characterise: {material} {', '.join(f'{name}={card.get(name)}' for name in expected)}")
        for name, text in expected.items():
            assert card.get(name) == text, name
        assert "tnom" not in card
        assert card.get("sw_et") == "0"
    assert "tc2rc" not in card_parameters(MODELS / "resistors_mod.lib", ".subckt rppd 1 2 bn", ".ends rppd")


def test_resistors_by_hand(resistors):
    width_um = 1.0
    for material, hand in HAND.items():
        sheet = hand["rsh"] * width_um / (width_um + hand["offset_um"])
        end = hand["rzspec"] / (width_um * 1e-6)
        table_sheet, warm_sheet, cool_sheet = (resistors.sheet(material, "res_typ", t) for t in (27, 32, 22))
        table_end, warm_end, cool_end = (resistors.end(material, "res_typ", t) for t in (27, 32, 22))
        sheet_tc = (warm_sheet - cool_sheet) / (10 * table_sheet)
        end_tc = (warm_end - cool_end) / (10 * table_end)
        print(
            f"characterise: {material} res_typ 27 C sheet {sheet:.2f} ohm (table {table_sheet:.2f}), "
            f"end {end:.2f} ohm (table {table_end:.2f}), TC1 sheet {hand['tc1'] * 1e6:.0f} ppm/C "
            f"(table {sheet_tc * 1e6:.1f}), end {hand['tc1rc'] * 1e6:.0f} ppm/C (table {end_tc * 1e6:.1f})"
        )
        assert table_sheet == pytest.approx(sheet, rel=0.005)
        assert table_end == pytest.approx(end, rel=0.005)
        assert abs(sheet_tc - hand["tc1"]) < 20e-6
        assert abs(end_tc - hand["tc1rc"]) < 20e-6

        # check the second-order sheet TC at the ends of the range
        for temp_c in (-40, 125):
            delta = temp_c - 27
            expected = sheet * (1 + hand["tc1"] * delta + hand["tc2"] * delta**2)
            assert resistors.sheet(material, "res_typ", temp_c) == pytest.approx(expected, rel=0.005)


# generator


def test_generator_matches_committed_tables(tmp_path):
    print(f"characterise: a fresh run into {tmp_path} against the committed tables")
    code = c.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")])
    assert code == 0
    for committed in (c.NPN_TABLE, c.RESISTOR_TABLE, c.HVNMOS_TABLE):
        fresh = tmp_path / "out" / committed.name
        stale = f"{committed} is stale, rerun python -m cistern.bandgap.characterise"
        assert fresh.read_bytes() == committed.read_bytes(), stale


TABLE_NAMES = (c.NPN_TABLE.name, c.RESISTOR_TABLE.name, c.HVNMOS_TABLE.name)


def seed_out(folder):
    folder.mkdir()
    for name in TABLE_NAMES:
        (folder / name).write_text(f"old {name}\n")


def assert_out_untouched(folder):
    assert sorted(path.name for path in folder.iterdir()) == sorted(TABLE_NAMES)
    for name in TABLE_NAMES:
        assert (folder / name).read_text() == f"old {name}\n"


def test_failing_section_leaves_out_untouched(tmp_path, monkeypatch, capsys):
    print("characterise: mos_ff raises after every other section has run")
    out = tmp_path / "out"
    seed_out(out)
    real = c.characterise_hvnmos

    def failing(section, folder):
        if section == "mos_ff":
            raise c.CharacteriseError("mos_ff made to fail by the test")
        return real(section, folder)

    monkeypatch.setattr(c, "characterise_hvnmos", failing)
    code = c.main(["--runs", str(tmp_path / "runs"), "--out", str(out)])
    assert code != 0
    assert "mos_ff made to fail by the test" in capsys.readouterr().err
    assert_out_untouched(out)
    for run in ("npn_hbt_wcs/npn.log", "resistors_res_wcs/resistors.log", "hvnmos_mos_ss/hvnmos.log"):
        assert (tmp_path / "runs" / run).is_file()


def test_command_without_ngspice_exits_non_zero(tmp_path):
    print("characterise: the command with no ngspice on PATH")
    out = tmp_path / "out"
    seed_out(out)
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run(
        [sys.executable, "-m", "cistern.bandgap.characterise", "--runs", str(tmp_path / "runs"), "--out", str(out)],
        cwd=ROOT,
        env={**os.environ, "PATH": str(empty)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
    assert_out_untouched(out)


# substrate leak


def test_substrate_at_interpolates_in_vbe():
    print("characterise: substrate current read at a VBE between sweep points")
    vbe = [0.60, 0.61, 0.62, 0.63]
    assert c.substrate_at(vbe, [1e-12, 2e-12, 3e-12, 4e-12], 0.615, 1e-9) == pytest.approx(2.5e-12)
    assert c.substrate_at(vbe, [4e-12, 3e-12, 2e-12, 1e-12], 0.615, 1e-9) == pytest.approx(2.5e-12)


def test_substrate_at_refuses_bad_sweeps():
    print("characterise: a leak at the collector current, a NaN, a short column and a VBE outside the sweep fail")
    vbe = [0.60, 0.61, 0.62, 0.63]
    leak = [1e-12] * 4
    c.substrate_at(vbe, leak, 0.61, 1.0001e-12)
    with raises("is not below the collector current"):
        c.substrate_at(vbe, leak, 0.61, 1e-12)
    with raises("missing or not finite"):
        c.substrate_at(vbe, [1e-12, float("nan"), 1e-12, 1e-12], 0.61, 1e-9)
    with raises("missing or not finite"):
        c.substrate_at(vbe, leak[:3], 0.61, 1e-9)
    with raises("outside the sweep"):
        c.substrate_at(vbe, leak, 0.6301, 1e-9)


def test_substrate_leak_against_a_cut_off_device(tmp_path, npn):
    # Compare the table with a second simulation: one unit with base and emitter at 0 V and the
    # collector 0.6 V up, where the whole substrate current is the collector-substrate leak
    print("characterise: substrate leak of one cut-off npn13G2 at 125 C against the table")
    deck = "\n".join([
        "npn13G2 substrate leak, cut off",
        ".lib cornerHBT.lib hbt_typ",
        ".temp 125",
        ".options gmin=1e-15 abstol=1e-17 reltol=1e-6",
        "vc c 0 0.6",
        "vs s 0 0",
        "x1 c 0 0 s npn13G2 Nx=1",
        ".control",
        "set wr_vecnames",
        "op",
        "wrdata leak.txt i(vs)",
        ".endc",
        ".end",
        "",
    ])
    c.run_deck(deck, tmp_path, "leak.sp")
    leak = float(read_table(tmp_path / "leak.txt", ["i(vs)"])["i(vs)"][0])
    table = npn.isub("hbt_typ", "diode", 125, 100e-9)
    print(f"characterise: leak {leak * 1e12:.2f} pA cut off, {table * 1e12:.2f} pA in the table at 100 nA")
    assert leak > 0
    assert table == pytest.approx(leak, rel=0.05)
    assert npn.isub("hbt_typ", "diode", 27, 100e-9) < 1e-3 * table


# sg13_hv_nmos size


def test_hvnmos_size_is_the_cascode_of_the_sizing():
    from cistern.bandgap import sizing

    print("characterise: the characterised sg13_hv_nmos is the sizing's cascode")
    assert c.HVNMOS_WIDTH == sizing.CASCODE_WIDTH
    assert c.HVNMOS_LENGTH == sizing.CASCODE_LENGTH
    assert c.HVNMOS_FINGERS == sizing.CASCODE_FINGERS
    assert c.hvnmos_size() == "w=20u l=1u ng=2"
    assert f"sg13_hv_nmos {c.hvnmos_size()}" in c.hvnmos_deck("mos_tt")


# drain_crossing

SLOPE_FACTOR = 1.4


def subthreshold_sweep(points=201):
    """Return VGS and ID of an ideal subthreshold device, 1 decade per n VT ln 10, 10 nA to 100 uA at 27 C."""
    vgs = np.linspace(0.4, 0.4 + SLOPE_FACTOR * VT_27 * math.log(1e4), points)
    return vgs, 10e-9 * np.exp((vgs - 0.4) / (SLOPE_FACTOR * VT_27))


def test_drain_crossing_of_exponential_sweep():
    print("characterise: VGS of an ideal subthreshold device at 0.1, 2.2 and 10 uA")
    vgs, drain = subthreshold_sweep()
    for target in (0.1e-6, 2.2e-6, 10e-6):
        value, error = c.drain_crossing(vgs, drain, target)
        assert value == pytest.approx(0.4 + SLOPE_FACTOR * VT_27 * math.log(target / 10e-9), abs=1e-9)
        assert abs(error) < 1e-9


def test_drain_crossing_current_error_on_square_law():
    # ID = K (VGS - VT)^2 on a coarse 20 mV sweep: the VGS error of the linear reading in ln ID
    # becomes a current error through d ln ID / d VGS = 2 / (VGS - VT)
    print("characterise: current error of a square-law sweep against the true current")
    vgs = np.arange(0.70, 1.30, 0.02)
    drain = 100e-6 * (vgs - 0.6) ** 2
    target = 4.321e-6
    value, error = c.drain_crossing(vgs, drain, target)
    true_error = 100e-6 * (value - 0.6) ** 2 / target - 1
    print(f"characterise: true current error {true_error:.3e}, estimate {error:.3e}")
    assert abs(true_error) > 1e-4
    assert abs(error) == pytest.approx(abs(true_error), rel=0.2)


def test_drain_crossing_at_the_ends_of_the_range():
    print("characterise: targets at and just beyond the second and last-but-one sweep points")
    vgs, drain = subthreshold_sweep()
    assert c.drain_crossing(vgs, drain, drain[1])[0] == pytest.approx(vgs[1], abs=1e-12)
    assert c.drain_crossing(vgs, drain, drain[-2])[0] == pytest.approx(vgs[-2], abs=1e-12)
    for target in (drain[1] * (1 - 1e-9), drain[-2] * (1 + 1e-9), drain[0], drain[-1] * 2):
        with raises("outside the swept"):
            c.drain_crossing(vgs, drain, target)


def test_drain_crossing_refuses_bad_sweeps():
    print("characterise: a drain current that falls, stays flat or is not positive, nan, unequal and short sweeps")
    vgs, drain = subthreshold_sweep()
    swapped = drain.copy()
    swapped[[60, 61]] = swapped[[61, 60]]
    flat = drain.copy()
    flat[61] = flat[60]
    negative = drain.copy()
    negative[0] = -1e-15
    for sweep in (swapped, flat, negative, drain[::-1]):
        with raises("not positive and rising"):
            c.drain_crossing(vgs, sweep, 1e-6)
    for column in range(2):
        sweep = [vgs.copy(), drain.copy()]
        sweep[column][100] = math.nan
        with raises("not finite"):
            c.drain_crossing(*sweep, 1e-6)
    with raises("the sweep has 201 VGS points and 200 currents"):
        c.drain_crossing(vgs, drain[:-1], 1e-6)
    short = subthreshold_sweep(points=4)
    c.drain_crossing(*short, short[1][1])
    with raises("the sweep has 3"):
        c.drain_crossing(short[0][:3], short[1][:3], short[1][1])


def test_drain_and_source_current_limits():
    print("characterise: drain and source current errors just inside and just past 0.1 %")
    for terminal in ("drain", "source"):
        c.check_current_error(0.999e-3, terminal=terminal)
        c.check_current_error(-0.999e-3, terminal=terminal)
        for error in (1.001e-3, -1.001e-3, math.nan):
            with raises(f"the {terminal} current is off by"):
                c.check_current_error(error, terminal=terminal)


def test_source_error_reads_the_leak():
    print("characterise: the drain-source difference at a VGS between sweep points, in both signs")
    vgs = [0.80, 0.81, 0.82, 0.83]
    drain = [1e-6, 2e-6, 3e-6, 4e-6]
    assert c.source_error(vgs, drain, [0.999e-6, 1.998e-6, 2.997e-6, 3.996e-6], 0.815) == pytest.approx(1e-3)
    assert c.source_error(vgs, drain, [1.001e-6, 2.002e-6, 3.003e-6, 4.004e-6], 0.815) == pytest.approx(-1e-3)
    with raises("missing or not finite"):
        c.source_error(vgs, drain, [1e-6, math.nan, 3e-6, 4e-6], 0.815)
    with raises("missing or not finite"):
        c.source_error(vgs, drain, drain[:3], 0.815)
    with raises("outside the sweep"):
        c.source_error(vgs, drain, drain, 0.8301)


# committed sg13_hv_nmos table


@pytest.fixture(scope="module")
def hvnmos():
    return c.load_hvnmos()


def committed_hvnmos_rows():
    rows = c.read_rows(c.HVNMOS_TABLE, c.HVNMOS_COLUMNS)
    return [
        (row["section"], float(row["temp_c"]), float(row["vsb_v"]), float(row["id_na"]) * 1e-9, float(row["vgs_v"]))
        for _, row in rows
    ]


def test_committed_hvnmos_table(hvnmos):
    print("characterise: the committed sg13_hv_nmos table holds the full grid under its generated header")
    lines = c.HVNMOS_TABLE.read_text().splitlines()
    assert lines[0] == c.GENERATED
    assert lines[1] == "# sg13_hv_nmos w=20u l=1u ng=2 from cornerMOShv.lib at forced drain current id_na, VDS = 1 V"
    assert hvnmos.sections == sorted(c.HVNMOS_SECTIONS)
    for section in c.HVNMOS_SECTIONS:
        temps, logs, vsbs, values = hvnmos.grid(section)
        assert list(temps) == list(c.HVNMOS_TEMPERATURES)
        assert np.exp(logs) == pytest.approx(c.HVNMOS_CURRENTS, rel=1e-9)
        assert list(vsbs) == list(c.HVNMOS_VSB)
        assert values.shape == (len(c.HVNMOS_VSB), len(c.HVNMOS_TEMPERATURES), len(c.HVNMOS_CURRENTS))
        assert np.all(np.diff(values, axis=2) > 0)
    assert len(committed_hvnmos_rows()) == 600


def test_vgs_window_holds_the_table_with_spare(hvnmos):
    print("characterise: every VGS of the table lies 50 mV inside its sweep window")
    for section in c.HVNMOS_SECTIONS:
        for temp_c in c.HVNMOS_TEMPERATURES:
            for vsb in c.HVNMOS_VSB:
                low, high = c.vgs_window(temp_c, vsb)
                assert hvnmos.vgs(section, temp_c, c.HVNMOS_CURRENTS[0], vsb) > low + 0.05
                assert hvnmos.vgs(section, temp_c, c.HVNMOS_CURRENTS[-1], vsb) < high - 0.05


def test_hvnmos_at_grid_points_equals_the_rows(hvnmos):
    print("characterise: every row of the committed table back from the loader")
    for section, temp_c, vsb, current, vgs in committed_hvnmos_rows():
        assert hvnmos.vgs(section, temp_c, current, vsb) == pytest.approx(vgs, abs=1e-12)


def test_hvnmos_between_points_lies_between_neighbours(hvnmos):
    print("characterise: cell centres and edge midpoints lie between their corner rows")
    for section in c.HVNMOS_SECTIONS:
        temps, logs, vsbs, values = hvnmos.grid(section)
        for k in range(len(vsbs) - 1):
            for i in range(len(temps) - 1):
                for j in range(len(logs) - 1):
                    corners = values[k:k + 2, i:i + 2, j:j + 2]
                    temp_c = (temps[i] + temps[i + 1]) / 2
                    current = math.exp((logs[j] + logs[j + 1]) / 2)
                    vsb = (vsbs[k] + vsbs[k + 1]) / 2
                    value = hvnmos.vgs(section, temp_c, current, vsb)
                    assert corners.min() < value < corners.max()
                    assert value == pytest.approx(corners.mean(), abs=1e-12)

                    # check the midpoint of one edge on each axis
                    edges = ((temp_c, math.exp(logs[j]), vsbs[k]), (temps[i], current, vsbs[k]), (temps[i], math.exp(logs[j]), vsb))
                    for edge in edges:
                        assert corners.min() < hvnmos.vgs(section, *edge) < corners.max()


def test_hvnmos_corners_body_effect_and_temperature(hvnmos):
    print("characterise: mos_ss above mos_tt above mos_ff, VGS rising with VSB, falling with temperature at 0.1 and 0.3 uA")
    grids = {section: hvnmos.grid(section)[3] for section in c.HVNMOS_SECTIONS}
    assert np.all(grids["mos_ss"] > grids["mos_tt"])
    assert np.all(grids["mos_tt"] > grids["mos_ff"])
    for section, values in grids.items():
        assert np.all(np.diff(values, axis=0) > 0)
        assert np.all(np.diff(values[:, :, :2], axis=1) < 0)
        print(f"characterise: {section} VGS {values.min():.4f} to {values.max():.4f} V over the table")


def test_hvnmos_queries_outside_the_table(hvnmos):
    print("characterise: unknown section, temperature, current and VSB at and past the table's edges")
    for temp_c, current, vsb in ((-40, 0.1e-6, 0.4), (125, 10e-6, 2.0), (27, 1e-6, 1.2)):
        hvnmos.vgs("mos_tt", temp_c, current, vsb)
    with raises("unknown MOS section 'mos_sf', the table has mos_ff, mos_ss, mos_tt"):
        hvnmos.vgs("mos_sf", 27, 1e-6, 1.2)
    for temp_c in (-40.01, 125.01, math.nan):
        with raises("C lies outside the table"):
            hvnmos.vgs("mos_tt", temp_c, 1e-6, 1.2)
    for current in (0.0999e-6, 10.01e-6, 0.0, -1e-6, math.nan):
        with raises("A lies outside the table"):
            hvnmos.vgs("mos_ss", 27, current, 1.2)
    for vsb in (0.399, 2.001, -1.2, math.nan):
        with raises("lies outside the table's 0.4 to 2 V"):
            hvnmos.vgs("mos_ff", 27, 1e-6, vsb)


# sg13_hv_nmos tables of tests/cases


def test_small_hvnmos_table_interpolates_both_orders():
    # mos_tt rises with VSB and ID and falls with temperature, mos_ss does the opposite
    print("characterise: trilinear interpolation of the small sg13_hv_nmos table")
    table = c.load_hvnmos(CASES / "hvnmos_small.csv")
    middle = math.sqrt(100e-9 * 1000e-9)
    assert table.vgs("mos_tt", 20, 100e-9, 0.8) == pytest.approx(0.7)
    assert table.vgs("mos_ss", 30, 1000e-9, 0.4) == pytest.approx(0.76)
    assert table.vgs("mos_tt", 25, 100e-9, 0.4) == pytest.approx(0.59)
    assert table.vgs("mos_ss", 25, 100e-9, 0.4) == pytest.approx(0.81)
    assert table.vgs("mos_tt", 20, 100e-9, 0.6) == pytest.approx(0.65)
    assert table.vgs("mos_ss", 20, 100e-9, 0.6) == pytest.approx(0.76)
    assert table.vgs("mos_tt", 20, middle, 0.4) == pytest.approx(0.63)
    assert table.vgs("mos_ss", 20, middle, 0.4) == pytest.approx(0.77)
    assert table.vgs("mos_tt", 20, 100e-9 * 10**0.25, 0.4) == pytest.approx(0.615)
    assert table.vgs("mos_tt", 25, middle, 0.6) == pytest.approx(0.675)
    assert table.vgs("mos_ss", 25, middle, 0.6) == pytest.approx(0.7375)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing", "is missing"),
        ("comments_only", "has no header line"),
        ("no_header", "has no column section, temp_c, vsb_v, id_na, vgs_v"),
        ("no_vgs", "has no column vgs_v"),
        ("not_number", "vgs_v is not a number: '0.65O0000'"),
        ("empty_value", "vgs_v is not a number: ''"),
        ("short_row", "4 fields where the header has 5"),
        ("not_finite", "vgs_v is not finite"),
        ("vgs_range", "vsb_v, id_na or vgs_v is out of range"),
        ("duplicate", "duplicate of line 6"),
        ("hole", "mos_ss at VSB 0.8 V has no row at 30, 1e-06"),
        ("hole_vsb", "there are no mos_ss 0.8 rows"),
        ("hole_temperature", "mos_tt 0.4 has other temperatures or currents than mos_ss 0.4"),
        ("one_vsb", "mos_ss needs two or more VSB points"),
    ],
)
def test_hvnmos_table_refuses_case(name, message):
    print(f"characterise: tests/cases/hvnmos_{name}.csv")
    path = CASES / f"hvnmos_{name}.csv"
    assert path.is_file() == (name != "missing")
    with raises(message):
        c.load_hvnmos(path)


# sg13_hv_nmos operating points of their own

# temperature, drain current and VSB of mos_tt points off the table's grid in every axis
FORCED_POINTS = {"room": (27, 2.2e-6, 1.05), "hot": (110, 0.5e-6, 1.7)}


def forced_deck():
    lines = [
        "sg13_hv_nmos at forced drain currents, mos_tt",
        "",
        "* models",
        ".lib cornerMOShv.lib mos_tt",
        "",
        "* options",
        f".options gmin={c.GMIN:g} abstol={c.ABSTOL:g} reltol={c.RELTOL:g} vntol={c.VNTOL:g}",
        "",
        "* device under test, its gate driven from a node that integrates the forced current minus ID",
        "vd supply 0 1",
        "vsense supply d 0",
        "vs s 0 1",
        "iforce 0 ctl 1u",
        "fforce ctl 0 vsense 1",
        "egate g s ctl 0 1",
        f"xmn d g s 0 sg13_hv_nmos {c.hvnmos_size()}",
        ".nodeset v(ctl)=0.9",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for name, (temp_c, current, vsb) in FORCED_POINTS.items():
        lines += [
            f"option temp={temp_c}",
            f"alter vs dc={vsb:g}",
            f"alter vd dc={vsb + c.HVNMOS_VDS:g}",
            f"alter iforce dc={current:g}",
            "op",
            f"wrdata forced_{name}.txt v(ctl) v(g) v(s) v(d) i(vsense)",
        ]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def test_hvnmos_table_against_a_forced_current(tmp_path, hvnmos):
    print(f"characterise: sg13_hv_nmos mos_tt at forced drain currents in {tmp_path}")
    c.run_deck(forced_deck(), tmp_path, "forced.sp")
    for name, (temp_c, current, vsb) in FORCED_POINTS.items():
        table = read_table(tmp_path / f"forced_{name}.txt", ["v(ctl)", "v(g)", "v(s)", "v(d)", "i(vsense)"])
        point = {key: float(values[0]) for key, values in table.items()}

        # refuse an operating point that missed its bias
        assert point["i(vsense)"] == pytest.approx(current, rel=1e-6)
        assert point["v(s)"] == pytest.approx(vsb, abs=1e-9)
        assert point["v(d)"] - point["v(s)"] == pytest.approx(c.HVNMOS_VDS, abs=1e-9)
        assert point["v(g)"] - point["v(s)"] == pytest.approx(point["v(ctl)"], abs=1e-6)

        vgs = point["v(g)"] - point["v(s)"]
        value = hvnmos.vgs("mos_tt", temp_c, current, vsb)
        print(f"characterise: {temp_c} C, {current * 1e6:g} uA, VSB {vsb:g} V: VGS {vgs:.5f} V, table {value:.5f} V")
        assert value == pytest.approx(vgs, abs=3e-3)

        # check that the limit catches a factor of 2 in current and a reversed VSB axis
        mirrored = c.HVNMOS_VSB[0] + c.HVNMOS_VSB[-1] - vsb
        wrongs = {
            "2 x ID": hvnmos.vgs("mos_tt", temp_c, 2 * current, vsb),
            "ID / 2": hvnmos.vgs("mos_tt", temp_c, current / 2, vsb),
            f"VSB {mirrored:g} V": hvnmos.vgs("mos_tt", temp_c, current, mirrored),
        }
        print("characterise: table off by " + ", ".join(f"{(wrong - vgs) * 1e3:+.1f} mV at {key}" for key, wrong in wrongs.items()))
        for wrong in wrongs.values():
            assert abs(wrong - vgs) > 3e-3
