# Band-gap core sizing

import copy
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from cistern.bandgap import sizing as s
from cistern.bandgap.characterise import CharacteriseError, load_hvnmos, load_npn, load_resistors

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / s.DESIGN_FILE
FIGURES = (
    "vz_v", "vref_v", "tc_ppm", "idd_max_ua", "iq3_min_ua", "z_max_kohm", "vz_max_v", "vce2_min_v", "tap_min_v",
    "i1_ua", "i2_ua", "vce3_min_v", "vce3_max_v",
)
DEVICES = ("q1", "q5", "q2", "q4", "q3", "q2r")

# Mismatch terms of the kit's r3_cmc models res_rppd and rmod_rhigh: smm_rsh in %*um, smm_w
# and smm_l in um^1.5, and the width offset in um that the subcircuit adds to the drawn width
KIT_MISMATCH = {"rppd": (1.5, 0.01, 0.01, 0.006), "rhigh": (5.0, 0.01, 0.01, -0.04)}

# Bias modes as placed in the core: Q3 and Q2r sit under the cascodes at about 1 V of VCE
BIAS_MODES = {"q1": "diode", "q5": "diode", "q2": "diode", "q4": "diode", "q3": "vce1", "q2r": "vce1"}
VOLTAGE_RESIDUAL = 10e-6
CURRENT_RESIDUAL = 1e-3


@pytest.fixture(scope="module")
def npn():
    return load_npn()


@pytest.fixture(scope="module")
def resistors():
    return load_resistors()


@pytest.fixture(scope="module")
def mos():
    return load_hvnmos()


@pytest.fixture
def committed():
    return s.read_design(DESIGN)


def raises(message):
    return pytest.raises(s.SizingError, match=message)


def listed_miss(reason, **options):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}", **options)


def printed_unit(value):
    """Return one unit in the sixth significant digit, the precision of the design file."""
    return 10 ** (math.floor(math.log10(abs(value))) - 5)


def with_figures(design, corner=None, temp_c=125, **values):
    """Return a copy of a sized design with some figures set to given values.

    vref_sigma_mv sets the estimate at temp_c, and the worst estimate follows it.
    """
    copied = dataclasses.replace(design, figures=copy.deepcopy(design.figures))
    for name, value in values.items():
        if name == "vref_sigma_mv":
            copied.figures["mismatch_at"][temp_c][name] = value
            copied.figures["mismatch"] = s.worst_mismatch(copied.figures["mismatch_at"])
        elif name in ("core_area_um2", "npn_area_um2"):
            copied.figures[name] = value
        else:
            copied.figures[corner][name] = value
    return copied


def units_with(**counts):
    return tuple((dict(s.START.units) | counts).items())


# Choices


@pytest.mark.parametrize("name", ("i1", "i2", "iq3", "replica_density"))
@pytest.mark.parametrize(
    "value",
    (0, 0.0, -3e-6, -1, math.nan, math.inf, -math.inf, "3e-6", None, [3e-6]),
    ids=("zero", "zero_float", "negative", "negative_int", "nan", "inf", "minus_inf", "string", "none", "list"),
)
def test_choices_refuse_bad_number(name, value):
    with raises(f"{name} must be a positive number, got"):
        s.Choices(**{name: value})


@pytest.mark.parametrize(
    "options",
    (
        pytest.param({"i1": True}, id="current"),
        pytest.param({"replica_density": True}, id="density"),
        pytest.param({"units": units_with(q1=True)}, id="unit_count"),
    ),
)
def test_choices_refuse_bool(options):
    with raises("must be a positive number|needs a whole number of units"):
        s.Choices(**options)


def test_choices_refuse_missing_device():
    units = tuple((device, count) for device, count in s.START.units if device != "q2r")
    with raises("units must name q1, q5, q2, q4, q3, q2r, got q1, q5, q2, q4, q3$"):
        s.Choices(units=units)


def test_choices_refuse_extra_device():
    with raises("units must name .*, got q1, q5, q2, q4, q3, q2r, q6$"):
        s.Choices(units=units_with(q6=16))


def test_choices_refuse_misspelt_device():
    units = tuple(("q2R" if device == "q2r" else device, count) for device, count in s.START.units)
    with raises("units must name"):
        s.Choices(units=units)


def test_choices_refuse_device_named_twice():
    with raises("units"):
        s.Choices(units=(("q1", 8),) + s.START.units)


@pytest.mark.parametrize(
    "count", (16.0, 16.5, "16", None, 0, -16), ids=("float", "fraction", "string", "none", "zero", "negative")
)
def test_choices_refuse_bad_unit_count(count):
    with raises(f"q3 needs a whole number of units, got {re.escape(repr(count))}$"):
        s.Choices(units=units_with(q3=count))


def test_choices_accept_good_input():
    units = (("q1", 1), ("q5", 2), ("q2", 64), ("q4", 8), ("q3", 4), ("q2r", 1))
    choices = s.Choices(name="hand", i1=2e-6, i2=1, iq3=4.5e-6, units=units, replica_density=8)
    assert (choices.i1, choices.i2, choices.iq3, choices.replica_density) == (2e-6, 1, 4.5e-6, 8)
    assert dict(choices.units) == dict(units)
    for variant in s.VARIANTS:
        assert sorted(dict(variant.units)) == sorted(DEVICES)


# Resistor


def segment_from_columns(resistors, material, section, temp_c, length, width=1e-6):
    """Return sheet * l / w + 2 * end of one segment from the table's own columns."""
    return resistors.sheet(material, section, temp_c) * length / width + 2 * resistors.end(material, section, temp_c)


@pytest.mark.parametrize(
    "section, temp_c", (("res_typ", 27), ("res_wcs", -40), ("res_bcs", 125), ("res_typ", 62.5))
)
def test_resistor_resistance_from_columns(resistors, section, temp_c):
    r1 = s.Resistor("rppd", 1e-6, 47.315e-6, 22, 27.155e-6)
    expected = 22 * segment_from_columns(resistors, "rppd", section, temp_c, 47.315e-6) + segment_from_columns(
        resistors, "rppd", section, temp_c, 27.155e-6
    )
    assert r1.resistance(resistors, section, temp_c) == pytest.approx(expected, rel=1e-12)

    # check a divider part without a trim
    upper = s.Resistor("rhigh", 1e-6, 10e-6, 82)
    expected = 82 * segment_from_columns(resistors, "rhigh", section, temp_c, 10e-6)
    assert upper.resistance(resistors, section, temp_c) == pytest.approx(expected, rel=1e-12)


def test_resistor_trim_of_one_segment_length(resistors):
    trimmed = s.Resistor("rppd", 1e-6, 20e-6, 5, 20e-6)
    whole = s.Resistor("rppd", 1e-6, 20e-6, 6)
    assert trimmed.resistance(resistors, "res_typ", 27) == pytest.approx(whole.resistance(resistors, "res_typ", 27), rel=1e-12)
    assert trimmed.area() == pytest.approx(whole.area(), rel=1e-12)
    assert trimmed.sigma() == pytest.approx(whole.sigma(), rel=1e-12)


def test_resistor_area():
    assert s.Resistor("rppd", 1e-6, 47.315e-6, 22, 27.155e-6).area() == pytest.approx(1e-6 * (22 * 47.315e-6 + 27.155e-6), rel=1e-12)
    assert s.Resistor("rhigh", 1e-6, 10e-6, 118).area() == pytest.approx(1180e-12, rel=1e-12)
    assert s.Resistor("rhigh", 2e-6, 10e-6, 3).area() == pytest.approx(60e-12, rel=1e-12)


@pytest.mark.parametrize(
    "arguments, message",
    (
        (("nokit_res", 1e-6, 10e-6, 2), "unknown resistor material 'nokit_res'"),
        (("rppd", 0.0, 10e-6, 2), "resistor width must be a positive number of metres, got 0.0"),
        (("rppd", 1e-6, -10e-6, 2), "resistor length must be a positive number of metres, got -1e-05"),
        (("rppd", 1e-6, float("nan"), 2), "resistor length must be a positive number"),
        (("rppd", 1e-6, 10e-6, 0), "a resistor needs a whole number of segments, got 0"),
        (("rppd", 1e-6, 10e-6, 2.0), "a resistor needs a whole number of segments, got 2.0"),
        (("rppd", 1e-6, 10e-6, True), "a resistor needs a whole number of segments, got True"),
        (("rppd", 1e-6, 10e-6, 2, -1e-6), "the trim length must be zero or positive, got -1e-06"),
        (("rppd", 1e-6, 10e-6, 2, "1u"), "the trim length must be zero or positive, got '1u'"),
    ),
)
def test_resistor_refuses_bad_input(arguments, message):
    with raises(re.escape(message)):
        s.Resistor(*arguments)


def test_mismatch_constants_match_the_kit():
    for material, (sheet, width_sigma, length_sigma, offset) in KIT_MISMATCH.items():
        assert s.MISMATCH[material] == pytest.approx((sheet, width_sigma, length_sigma, offset * 1e-6), rel=1e-12)


def sizing_variance(material, width_um, length_um):
    """Relative variance of one segment from the kit's R3 CMC mismatch terms.

    W is the drawn width plus the kit's offset and L the drawn length, both in um. R3 CMC moves
    the sheet by smm_rsh / sqrt(W L) %, W by smm_w / sqrt(L) and L by smm_l / sqrt(W), so the
    terms are (0.01 smm_rsh)^2 / (W L), smm_w^2 / (W^2 L) and smm_l^2 / (W L^2).
    """
    sheet, width_sigma, length_sigma, offset = KIT_MISMATCH[material]
    w = width_um + offset
    return (0.01 * sheet) ** 2 / (w * length_um) + width_sigma**2 / (w**2 * length_um) + length_sigma**2 / (w * length_um**2)


def test_resistor_sigma_by_hand_without_trim():
    r3 = s.Resistor("rppd", 1e-6, 47.315e-6, 4)

    # sum four equal segments, each a quarter of the length
    expected = math.sqrt(4 * (1 / 4) ** 2 * sizing_variance("rppd", 1.0, 47.315))
    assert r3.sigma() == pytest.approx(expected, rel=1e-12)

    # write the numbers out for rppd at w = 1 um and l = 47.315 um
    w = 1.006
    segment = 0.015**2 / (w * 47.315) + 0.01**2 / (w**2 * 47.315) + 0.01**2 / (w * 47.315**2)
    assert r3.sigma() == pytest.approx(math.sqrt(segment / 4), rel=1e-12)
    assert r3.sigma() == pytest.approx(1.3096e-3, rel=1e-4)


def test_resistor_sigma_by_hand_with_trim():
    r1 = s.Resistor("rppd", 1e-6, 47.315e-6, 22, 27.155e-6)
    total = 22 * 47.315 + 27.155
    expected = math.sqrt(
        22 * (47.315 / total) ** 2 * sizing_variance("rppd", 1.0, 47.315)
        + (27.155 / total) ** 2 * sizing_variance("rppd", 1.0, 27.155)
    )
    assert r1.sigma() == pytest.approx(expected, rel=1e-12)

    # check that the short trim adds more than its share of length
    untrimmed = s.Resistor("rppd", 1e-6, 47.315e-6, 22)
    assert r1.sigma() < untrimmed.sigma()
    assert r1.sigma() > untrimmed.sigma() * math.sqrt(22 * 47.315 / total)

    # check an rhigh divider part
    lower = s.Resistor("rhigh", 1e-6, 10e-6, 118)
    assert lower.sigma() == pytest.approx(math.sqrt(sizing_variance("rhigh", 1.0, 10.0) / 118), rel=1e-12)


@pytest.mark.parametrize("material, length", (("rppd", 47.315e-6), ("rhigh", 10e-6), ("rppd", 2e-6)))
def test_resistor_sigma_of_equal_segments(material, length):
    one = s.Resistor(material, 1e-6, length, 1).sigma()
    for count in (2, 4, 22, 118):
        assert s.Resistor(material, 1e-6, length, count).sigma() == pytest.approx(one / math.sqrt(count), rel=1e-12)


def test_resistor_sigma_with_double_width_and_length():
    narrow = s.Resistor("rhigh", 1e-6, 10e-6, 3)
    wide = s.Resistor("rhigh", 2e-6, 20e-6, 3)
    expected = math.sqrt(sizing_variance("rhigh", 2.0, 20.0) / sizing_variance("rhigh", 1.0, 10.0))
    assert wide.sigma() / narrow.sigma() == pytest.approx(expected, rel=1e-12)
    assert 0.45 < wide.sigma() / narrow.sigma() < 0.5


@pytest.mark.parametrize(
    "terms, ratio",
    (((1.5, 0, 0, 0), 1 / 2), ((0, 0.01, 0, 0), 1 / math.sqrt(8)), ((0, 0, 0.01, 0), 1 / math.sqrt(8))),
    ids=("sheet", "width", "length"),
)
def test_resistor_sigma_term_scaling(monkeypatch, terms, ratio):
    # Zero the other terms and the width offset, so that each term shows its own power of w and l
    monkeypatch.setitem(s.MISMATCH, "rppd", terms[:3] + (terms[3] * 1e-6,))
    narrow = s.Resistor("rppd", 1e-6, 10e-6, 2)
    wide = s.Resistor("rppd", 2e-6, 20e-6, 2)
    assert wide.sigma() / narrow.sigma() == pytest.approx(ratio, rel=1e-12)


def test_resistor_sigma_of_short_segment_against_r3_cmc():
    # Leave the model's own xw out of W, because it moves the width term by only about 1 %
    sheet, width_sigma, length_sigma, offset = KIT_MISMATCH["rppd"]
    w, l = 1.0 + offset, 2.0
    variance = (0.01 * sheet) ** 2 / (w * l) + width_sigma**2 / (w**2 * l) + length_sigma**2 / (w * l**2)
    assert s.Resistor("rppd", 1e-6, 2e-6, 1).sigma() == pytest.approx(math.sqrt(variance), rel=5e-3)


# design file


def test_read_committed_design(committed):
    text = DESIGN.read_text()
    assert text.startswith(s.GENERATED + "\n")
    data = tomllib.loads(text)
    assert committed.choices.name == data["variant"]
    assert committed.material == data["core_material"]
    assert committed.feed_ratio == data["feed_ratio"]
    assert committed.units == data["units"]
    assert committed.tap_segments == data["resistors"]["r2"]["tap_segments"]
    for name in s.RESISTOR_NAMES:
        resistor, entry = getattr(committed, name), data["resistors"][name]
        assert resistor.material == entry["material"]
        assert resistor.width == pytest.approx(entry["w_um"] * 1e-6, rel=1e-12)
        assert resistor.length == pytest.approx(entry["l_um"] * 1e-6, rel=1e-12)
        assert resistor.segments == entry["segments"]
        assert resistor.trim == pytest.approx(entry["trim_l_um"] * 1e-6, abs=1e-18)


def without_variants(text):
    return text.split("\n# compared variants")[0].rstrip("\n") + "\n"


def test_design_text_of_read_design(committed):
    text = s.design_text(committed)
    assert tomllib.loads(text) == tomllib.loads(DESIGN.read_text())
    assert text == without_variants(DESIGN.read_text())


def test_read_good_case(committed):
    design = s.read_design(CASES / "sizing_good.toml")
    assert design.figures == committed.figures
    assert design.choices == committed.choices
    assert (design.material, design.units, design.tap_segments, design.feed_ratio) == (
        committed.material, committed.units, committed.tap_segments, committed.feed_ratio,
    )
    for name in s.RESISTOR_NAMES:
        assert getattr(design, name) == getattr(committed, name)


def test_read_missing_file(tmp_path):
    with raises("the design file .*absent.toml is missing"):
        s.read_design(tmp_path / "absent.toml")
    with raises("is missing"):
        s.read_design(tmp_path)


BAD_CASES = {
    "garbled": r"sizing_garbled.toml: .*line \d+",
    "missing_key": "sizing_missing_key.toml has no entry 'segments'",
    "missing_predicted": "sizing_missing_predicted.toml has no entry 'ff_hot'",
    "missing_mismatch_hot": "sizing_missing_mismatch_hot.toml has no entry 'mismatch_hot'",
    "mismatch_wrong_temperature": "predicted.mismatch_hot is not at 125 C",
    "nokit_core_material": "r1, r2, r3, r4, r3r are not of the core material 'nokit_res'",
    "nokit_resistor_material": "unknown resistor material 'nokit_res'",
    "mixed_core_material": "r3 are not of the core material '{material}'",
    "negative_length": r"resistor length must be a positive number of metres, got -\d",
    "no_header": "does not begin with the generator's header",
    "fractional_segments": r"the segment count of r1 must be a whole number, got {r1_segments}\.5",
    "tap_outside": "the tap lies {r2_segments} segments from x, outside R2's {r2_segments}",
    "feed_zero": "the feed ratio must be at least 1, got 0",
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_read_bad_case(case, committed):
    message = BAD_CASES[case].format(
        material=committed.material,
        r1_segments=committed.r1.segments,
        r2_segments=committed.r2.segments,
    )
    print(f"sizing: the design file case {case} fails with {message!r}")
    with raises(message):
        s.read_design(CASES / f"sizing_{case}.toml")


def test_cases_are_fresh():
    print("sizing: tests/cases/sizing_*.toml equal what make_sizing_cases.py writes from the design file")
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_sizing_cases", CASES / "make_sizing_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    texts = generator.cases(generator.without_variants(DESIGN.read_text()))
    assert sorted(texts) == sorted(["good", *BAD_CASES])
    for name, text in texts.items():
        assert (CASES / f"sizing_{name}.toml").read_text() == text, name


# predicted figures of the committed design


@pytest.mark.parametrize("corner", s.CHECK_CORNERS)
def test_committed_figures_are_fresh(npn, resistors, mos, committed, corner):
    print(f"sizing: the design file's figures at {corner} against a new solve")
    printed = committed.figures[corner]
    assert sorted(printed) == sorted(FIGURES)
    figures = s.corner_figures(committed, npn, resistors, corner, mos=mos)
    for name in FIGURES:
        assert figures[name] == pytest.approx(printed[name], rel=0, abs=printed_unit(printed[name])), name


@pytest.mark.parametrize("temp_c", s.MISMATCH_TEMPERATURES.values())
def test_committed_mismatch_is_fresh(npn, resistors, committed, temp_c):
    print(f"sizing: the design file's VREF sigma at {temp_c} C against a new estimate")
    printed = {**committed.figures["mismatch_at"][temp_c], **committed.figures["mismatch_at"][temp_c]["parts_mv"]}
    del printed["parts_mv"], printed["temp_c"]
    mismatch = s.mismatch(committed, npn, resistors, temp_c)
    assert mismatch["temp_c"] == temp_c
    assert mismatch["vref_sigma_mv"] == pytest.approx(printed["vref_sigma_mv"], rel=0, abs=printed_unit(printed["vref_sigma_mv"]))
    feed = mismatch["feed_gain_mv_per_percent"]
    assert feed == pytest.approx(printed["feed_gain_mv_per_percent"], rel=0, abs=printed_unit(feed))
    assert list(mismatch["parts_mv"]) == [name for name in printed if name not in ("vref_sigma_mv", "feed_gain_mv_per_percent")]
    for name, value in mismatch["parts_mv"].items():
        assert value == pytest.approx(printed[name], rel=0, abs=printed_unit(printed[name])), name


def test_committed_worst_mismatch_and_area(committed):
    spreads = committed.figures["mismatch_at"]
    largest = max(spread["vref_sigma_mv"] for spread in spreads.values())
    assert committed.figures["mismatch"]["vref_sigma_mv"] == largest

    # sum the areas of the resistors and npn units as read
    figures = committed.figures
    core = 1e12 * sum(getattr(committed, name).area() for name in ("r1", "r2", "r3", "r4", "r3r"))
    assert core == pytest.approx(figures["core_area_um2"], rel=0, abs=printed_unit(figures["core_area_um2"]))
    assert 1e12 * (committed.upper.area() + committed.lower.area()) == pytest.approx(figures["divider_area_um2"], rel=1e-9)
    assert figures["npn_units"] == sum(committed.units.values())
    # one unit of the npn array's placement grid is 5.8 x 6.21 um
    assert figures["npn_area_um2"] == pytest.approx(figures["npn_units"] * 5.8 * 6.21, rel=1e-6)


# operating point against the loop equations


@pytest.mark.parametrize(
    "corner, hbt, section, temp_c",
    (("tt", "hbt_typ", "res_typ", 27), ("ss_cold", "hbt_wcs", "res_wcs", -40), ("ff_hot", "hbt_bcs", "res_bcs", 125)),
)
def test_cell_point_meets_loop_equations(npn, resistors, committed, corner, hbt, section, temp_c):
    design = committed
    point = s.Cell(design, npn, resistors, corner, temp_c).solve()

    # look up the npn table per unit
    def vbe(device, ic):
        return npn.vbe(hbt, BIAS_MODES[device], temp_c, ic / design.units[device])

    def beta(device, ic):
        return npn.beta(hbt, BIAS_MODES[device], temp_c, ic / design.units[device])

    # collector-substrate leak of a whole device, counted in its collector current
    def leak(device, ic):
        return design.units[device] * npn.isub(hbt, BIAS_MODES[device], temp_c, ic / design.units[device])

    # add up resistor segments from the table
    def value(name, segments=None):
        resistor = getattr(design, name)
        one = segment_from_columns(resistors, resistor.material, section, temp_c, resistor.length, resistor.width)
        if segments is not None:
            return segments * one
        trim = segment_from_columns(resistors, resistor.material, section, temp_c, resistor.trim, resistor.width) if resistor.trim else 0.0
        return resistor.segments * one + trim

    def kcl(total, *parts):
        assert abs(total - sum(parts)) <= CURRENT_RESIDUAL * max(abs(part) for part in (total,) + parts)

    def kvl(left, right):
        assert abs(left - right) <= VOLTAGE_RESIDUAL

    ic1, ic2, ic2r, ic3, ic4, ic5 = (point[name] for name in ("ic1", "ic2", "ic2r", "ic3", "ic4", "ic5"))
    ir1, ir2, ib4 = point["ir1"], point["ir2"], point["ib4"]
    vz, vb0, vy, vx, vt = (point[name] for name in ("vz", "vb0", "vy", "vx", "vt"))

    # check Q1 and the two ΔVBE loops through R3 and R3r
    kvl(vb0, vbe("q1", ic1))
    kvl(vb0, vbe("q2", ic2) + (ic2 - leak("q2", ic2) + ic2 / beta("q2", ic2)) * value("r3"))
    kvl(vb0, vbe("q2r", ic2r) + (ic2r - leak("q2r", ic2r) + ic2r / beta("q2r", ic2r)) * value("r3r"))

    # sum currents at b0 and at Q5, whose leak R1 carries but b0 does not get
    kcl(ir1 - leak("q5", ic5), ic1 * (1 + 1 / beta("q1", ic1)), ic2 / beta("q2", ic2), ic2r / beta("q2r", ic2r))
    kcl(ir1, ic5 * (1 + 1 / beta("q5", ic5)))

    # close loop 1 from z through R1 and Q5
    kvl(vz, vb0 + vbe("q5", ic5) + ir1 * value("r1"))

    # check node y and Q3
    kvl(vy, vbe("q3", ic3))
    kcl(ir2 - leak("q4", ic4), ic2, ic3 / beta("q3", ic3))
    kcl(ir2, ic4, ib4)
    kcl(ib4, ic4 / beta("q4", ic4))

    # close loop 2 through Q4, R4 and R2, and check the tap
    kvl(vx, vy + vbe("q4", ic4) + ib4 * value("r4"))
    kvl(vz, vx + ir2 * value("r2"))
    kvl(vt, vx + ir2 * value("r2", design.tap_segments))

    # check the divider, the feed into z and the supply
    divider = vz / (value("upper") + value("lower"))
    kcl(point["divider"], divider)
    kvl(point["vref"], divider * value("lower"))
    kcl(design.feed_ratio * ic2r, ir1, ir2, point["divider"], ic3)
    kcl(point["idd"], (design.feed_ratio + 1) * ic2r)

    # check that the point is live
    assert 0 < ic3 and 0.3 < vt - vx < vz - vx


def test_tap_counts_whole_segments_from_x(npn, resistors, committed):
    print("sizing: tap voltage with a trimmed segment at the z end of R2")
    r2 = dataclasses.replace(committed.r2, trim=8e-6)
    design = dataclasses.replace(committed, r2=r2)
    point = s.Cell(design, npn, resistors, "tt", 27).solve()
    one = segment_from_columns(resistors, r2.material, "res_typ", 27, r2.length, r2.width)
    expected = point["vx"] + point["ir2"] * design.tap_segments * one
    assert abs(point["vt"] - expected) <= VOLTAGE_RESIDUAL


# acceptable and choose


@pytest.fixture
def passing(committed):
    design = committed
    assert s.acceptable(design) == []
    return design


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_tc_limit(passing, corner):
    assert s.acceptable(with_figures(passing, corner, tc_ppm=49.9999)) == []
    assert s.acceptable(with_figures(passing, corner, tc_ppm=50.0001)) == [f"TC 50.0 ppm/C at {corner}"]


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_idd_limit(passing, corner):
    assert s.acceptable(with_figures(passing, corner, idd_max_ua=39.9999)) == []
    assert s.acceptable(with_figures(passing, corner, idd_max_ua=40.0001)) == [f"idd 40.0 uA at {corner}"]


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_headroom_budget(passing, corner):
    print(f"sizing: 3.0 V less the largest VZ at {corner} must leave the mirror its 0.43 V")
    assert s.acceptable(with_figures(passing, corner, vz_max_v=2.5699)) == []
    assert s.acceptable(with_figures(passing, corner, vz_max_v=2.5701)) == [
        f"headroom 0.430 V at {corner}, the mirror needs 0.43 V"
    ]


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_q3_current_budget(passing, corner):
    print(f"sizing: Q3's least current at {corner} must hold z under 15.2 kohm")
    assert s.acceptable(with_figures(passing, corner, z_max_kohm=15.1999)) == []
    assert s.acceptable(with_figures(passing, corner, z_max_kohm=15.2001)) == [
        f"Q3 current low, z at 15.20 kohm at {corner}"
    ]


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_q3_vce_budget(passing, corner):
    print(f"sizing: Q3's VCE at {corner} must stay within 0.4 to 1.5 V")
    assert s.acceptable(with_figures(passing, corner, vce3_min_v=0.4001)) == []
    assert s.acceptable(with_figures(passing, corner, vce3_max_v=1.4999)) == []
    low = with_figures(passing, corner, vce3_min_v=0.3999)
    assert s.acceptable(low) == [f"Q3 VCE 0.400 to {passing.figures[corner]['vce3_max_v']:.3f} V at {corner}"]
    high = with_figures(passing, corner, vce3_max_v=1.5001)
    assert s.acceptable(high) == [f"Q3 VCE {passing.figures[corner]['vce3_min_v']:.3f} to 1.500 V at {corner}"]


@pytest.mark.parametrize("corner", s.CORNERS)
def test_acceptable_refuses_missing_figure(passing, corner):
    print(f"sizing: a design without Q3's VCE at {corner} (no MOS table) is refused")
    design = with_figures(passing)
    del design.figures[corner]["vce3_min_v"], design.figures[corner]["vce3_max_v"]
    assert s.acceptable(design) == [f"no vce3_min_v, vce3_max_v at {corner}"]


@pytest.mark.parametrize("temp_c", s.MISMATCH_TEMPERATURES.values())
def test_acceptable_sigma_budget(passing, temp_c):
    print(f"sizing: a VREF sigma just past 7 mV at {temp_c} C is refused")
    assert s.acceptable(with_figures(passing, temp_c=temp_c, vref_sigma_mv=6.9999)) == []
    assert s.acceptable(with_figures(passing, temp_c=temp_c, vref_sigma_mv=7.0001)) == [
        f"VREF sigma 7.00 mV at {temp_c} C over the 7 mV budget"
    ]


def test_acceptable_refuses_missing_temperature(passing):
    design = with_figures(passing)
    del design.figures["mismatch_at"][-40]
    assert s.acceptable(design) == ["no VREF sigma at -40 C"]


def test_sizing_refuses_design_just_past_sigma_budget(passing):
    print("sizing: of two designs, the smaller one just past 7 mV at 125 C is not chosen")
    over = with_figures(passing, temp_c=125, vref_sigma_mv=7.001, core_area_um2=10.0)
    under = with_figures(passing, temp_c=125, vref_sigma_mv=6.999)
    assert s.choose([over, under]) is under
    assert s.choose([under, over]) is under
    with raises("no sized design meets every limit and budget"):
        s.choose([over])


def test_acceptable_lists_every_reason(passing):
    design = with_figures(passing, "ff_hot", tc_ppm=61.0, idd_max_ua=45.0, vref_sigma_mv=9.5)
    assert s.acceptable(design) == [
        "TC 61.0 ppm/C at ff_hot", "idd 45.0 uA at ff_hot", "VREF sigma 9.50 mV at 125 C over the 7 mV budget"
    ]


def test_choose_smaller_core_in_both_orders(passing):
    small = with_figures(passing, core_area_um2=5000.0)
    large = with_figures(passing, core_area_um2=7000.0)
    assert s.choose([small, large]) is small
    assert s.choose([large, small]) is small


def test_choose_counts_npn_area_in_both_orders(passing):
    # fewer resistor squares but more npn units loses, as units32 does against ratio2
    resistors_small = with_figures(passing, core_area_um2=4743.0, npn_area_um2=13255.0)
    npn_small = with_figures(passing, core_area_um2=7057.0, npn_area_um2=7204.0)
    assert s.choose([resistors_small, npn_small]) is npn_small
    assert s.choose([npn_small, resistors_small]) is npn_small


def test_choose_passes_over_smaller_failing_design(passing):
    failing = with_figures(passing, "ss_cold", tc_ppm=50.0001, core_area_um2=1000.0)
    good = with_figures(passing, core_area_um2=7000.0)
    assert s.choose([failing, good]) is good
    assert s.choose([good, failing]) is good


def test_choose_fails_without_acceptable_design(passing):
    failing = [
        with_figures(passing, "tt", idd_max_ua=40.0001),
        with_figures(passing, vref_sigma_mv=7.0001, core_area_um2=10.0),
    ]
    with raises("no sized design meets every limit and budget"):
        s.choose(failing)
    with raises("no sized design meets"):
        s.choose([])


# mismatch


def spread(sigma, temp_c):
    return {"temp_c": temp_c, "vref_sigma_mv": sigma, "parts_mv": {}, "feed_gain_mv_per_percent": 0.0}


@pytest.mark.parametrize("order", ((-40, 27, 125), (125, 27, -40), (27, -40, 125)))
def test_worst_mismatch_not_at_125_in_any_order(order):
    sigmas = {-40: 7.2, 27: 6.1, 125: 6.9}
    print(f"sizing: the worst of {sigmas} taken in the order {order} is the -40 C estimate")
    worst = s.worst_mismatch({temp_c: spread(sigmas[temp_c], temp_c) for temp_c in order})
    assert worst["temp_c"] == -40
    assert worst["vref_sigma_mv"] == 7.2


@pytest.mark.parametrize("order", ((-40, 27, 125), (125, 27, -40)))
def test_worst_mismatch_at_125_in_both_orders(order):
    sigmas = {-40: 5.0, 27: 6.1, 125: 6.9}
    worst = s.worst_mismatch({temp_c: spread(sigmas[temp_c], temp_c) for temp_c in order})
    assert worst["temp_c"] == 125


def test_worst_mismatch_refuses_nothing():
    with raises("no mismatch estimate"):
        s.worst_mismatch({})


def test_acceptable_names_worst_temperature_not_125(passing):
    design = with_figures(passing, temp_c=-40, vref_sigma_mv=7.3)
    design = with_figures(design, temp_c=125, vref_sigma_mv=7.1)
    assert s.acceptable(design) == ["VREF sigma 7.30 mV at -40 C over the 7 mV budget"]
    design = with_figures(passing, temp_c=125, vref_sigma_mv=7.3)
    design = with_figures(design, temp_c=-40, vref_sigma_mv=7.1)
    assert s.acceptable(design) == ["VREF sigma 7.30 mV at 125 C over the 7 mV budget"]


def test_mismatch_grows_with_absolute_temperature(npn, resistors, committed):
    print("sizing: the Q1 part of the VREF sigma follows absolute temperature from -40 to 125 C")
    parts = {temp_c: s.mismatch(committed, npn, resistors, temp_c)["parts_mv"]["q1"] for temp_c in (-40, 27, 125)}
    hot, cold = parts[125] / parts[27], parts[-40] / parts[27]
    print(f"sizing: q1 part {parts}, 125/27 {hot:.3f}, -40/27 {cold:.3f}, kelvin ratios 1.327 and 0.777")
    # ΔVBE and its area sensitivity are both proportional to VT, so the part follows T closely
    assert hot == pytest.approx(398.15 / 300.15, rel=0.05)
    assert cold == pytest.approx(233.15 / 300.15, rel=0.05)


def test_mismatch_parts_add_in_quadrature(npn, resistors, committed):
    mismatch = s.mismatch(committed, npn, resistors)
    parts = mismatch["parts_mv"]
    assert list(parts) == list(DEVICES) + list(s.RESISTOR_NAMES)
    assert sum(value**2 for value in parts.values()) == pytest.approx(mismatch["vref_sigma_mv"] ** 2, rel=1e-12)


def area_sensitivity(design, npn, resistors, device, step=1e-2):
    """Return dVREF / d(area) of one device at tt and 27 C from two solved cells."""
    vref = [s.Cell(design, npn, resistors, "tt", 27, areas={device: 1 + sign * step}).solve()["vref"] for sign in (1, -1)]
    return (vref[0] - vref[1]) / (2 * step)


def test_mismatch_q1_term_with_double_units(npn, resistors, committed):
    doubled = dataclasses.replace(committed, units=committed.units | {"q1": 2 * committed.units["q1"]})
    single_term = s.mismatch(committed, npn, resistors)["parts_mv"]["q1"]
    double_term = s.mismatch(doubled, npn, resistors)["parts_mv"]["q1"]

    # Divide out the change of sensitivity, because Q1 at half the density sits at another operating point
    sensitivity_ratio = area_sensitivity(committed, npn, resistors, "q1") / area_sensitivity(doubled, npn, resistors, "q1")
    print(f"sizing: q1 term {single_term:.4f} mV at 16 units, {double_term:.4f} mV at 32 units, "
          f"ratio {single_term / double_term:.4f}, sensitivity ratio {sensitivity_ratio:.4f}")
    assert single_term / double_term == pytest.approx(math.sqrt(2) * sensitivity_ratio, rel=1e-3)
    # Q1 at half the density gives a smaller ΔVBE, so its area moves VREF more, but never twice as much
    assert 0.5 < sensitivity_ratio < 1.0

    # compare the term with the sensitivity times 0.1 / sqrt(units)
    expected = 1e3 * area_sensitivity(committed, npn, resistors, "q1") * 0.10 / math.sqrt(committed.units["q1"])
    assert single_term == pytest.approx(expected, rel=1e-3)


# golden_minimum

SHRINK = ((math.sqrt(5) - 1) / 2) ** s.GOLDEN_STEPS


@pytest.mark.parametrize("low, high, minimum", ((0.0, 1.0, 0.3), (-5.0, 2.0, -1.7), (200e3, 260e3, 231.7e3)))
def test_golden_minimum_of_parabola(low, high, minimum):
    found = s.golden_minimum(lambda x: (x - minimum) ** 2 - 4.0, low, high)
    assert abs(found - minimum) <= 0.5 * SHRINK * (high - low)


@pytest.mark.parametrize("low, high", ((0.0, 1.0), (-5.0, 2.0)))
def test_golden_minimum_at_the_ends(low, high):
    width = high - low
    at_low = s.golden_minimum(lambda x: (x - low + 0.5 * width) ** 2, low, high)
    at_high = s.golden_minimum(lambda x: (x - high - 0.5 * width) ** 2, low, high)
    assert low <= at_low <= low + SHRINK * width
    assert high - SHRINK * width <= at_high <= high


def test_golden_minimum_steps():
    assert s.golden_minimum(lambda x: x, 2.0, 4.0, steps=0) == 3.0
    calls = []
    s.golden_minimum(lambda x: calls.append(x) or (x - 0.3) ** 2, 0.0, 1.0)
    assert len(calls) == 2 * s.GOLDEN_STEPS


# Q3's VCE under the cascode


class LinearMos:
    """A stand-in MOS table whose VGS is 0.7 V plus 0.1 times VSB, or fails past 2 V of VSB."""

    def __init__(self):
        self.calls = []

    def vgs(self, section, temp_c, current, vsb):
        self.calls.append((section, temp_c, current, vsb))
        if vsb > 2.0:
            raise CharacteriseError(f"VSB {vsb:g} V lies outside the table")
        return 0.7 + 0.1 * vsb


@pytest.mark.parametrize("corner, section", (("tt", "mos_tt"), ("ss_cold", "mos_ss"), ("ff_hot", "mos_ff"), ("bcs_wcs", "mos_tt")))
def test_cascode_vce_solves_body_effect(corner, section):
    print(f"sizing: Q3's VCE at {corner} is the tap less MN1's VGS at its own source voltage")
    mos = LinearMos()
    point = {"vt": 1.8, "ic3": 2.5e-6}
    vce = s.cascode_vce(mos, corner, point, 27)
    assert vce == pytest.approx((1.8 - 0.7) / 1.1, abs=1e-9)
    assert {call[:3] for call in mos.calls} == {(section, 27, 2.5e-6)}


def test_cascode_vce_outside_table_fails():
    with raises("MN1 at tt and 27 C: VSB .* outside the table"):
        s.cascode_vce(LinearMos(), "tt", {"vt": 4.0, "ic3": 2.5e-6}, 27)


def test_cascode_vce_against_kit_table(mos, npn, resistors, committed):
    print("sizing: Q3's VCE from the MOS table at tt and 27 C lies between the tap less 1 V and the tap less 0.5 V")
    point = s.Cell(committed, npn, resistors, "tt", 27).solve()
    vce = s.cascode_vce(mos, "tt", point, 27)
    vgs = mos.vgs("mos_tt", 27, point["ic3"], vce)
    assert vce == pytest.approx(point["vt"] - vgs, abs=1e-6)
    assert 0.5 < point["vt"] - vce < 1.0
