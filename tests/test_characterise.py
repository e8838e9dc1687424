# npn13G2 and resistor characterisation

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
    for committed in (c.NPN_TABLE, c.RESISTOR_TABLE):
        fresh = tmp_path / "out" / committed.name
        stale = f"{committed} is stale, rerun python -m cistern.bandgap.characterise"
        assert fresh.read_bytes() == committed.read_bytes(), stale


def seed_out(folder):
    folder.mkdir()
    for name in (c.NPN_TABLE.name, c.RESISTOR_TABLE.name):
        (folder / name).write_text(f"old {name}\n")


def assert_out_untouched(folder):
    assert sorted(path.name for path in folder.iterdir()) == sorted([c.NPN_TABLE.name, c.RESISTOR_TABLE.name])
    for name in (c.NPN_TABLE.name, c.RESISTOR_TABLE.name):
        assert (folder / name).read_text() == f"old {name}\n"


def test_failing_section_leaves_out_untouched(tmp_path, monkeypatch, capsys):
    print("characterise: res_wcs raises after every other section has run")
    out = tmp_path / "out"
    seed_out(out)
    real = c.characterise_resistors

    def failing(section, folder):
        if section == "res_wcs":
            raise c.CharacteriseError("res_wcs made to fail by the test")
        return real(section, folder)

    monkeypatch.setattr(c, "characterise_resistors", failing)
    code = c.main(["--runs", str(tmp_path / "runs"), "--out", str(out)])
    assert code != 0
    assert "res_wcs made to fail by the test" in capsys.readouterr().err
    assert_out_untouched(out)
    assert (tmp_path / "runs" / "npn_hbt_wcs" / "npn.log").is_file()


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
