# Figure reader tests

import math

import pytest

from cistern.figures import FigureError, box_tc_ppm, diode_dvbe_mv, read_figures

NAMES = ["vb1_v", "vb2_v", "dvbe_mv"]

LOG = """
Circuit: npn_1to8 pair bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
vb1_v = 6.653462e-01
vb2_v = 6.102836e-01
dvbe_mv = 5.506261e+01
Note: Simulation executed from .control section
"""


def test_reads_figures_among_ngspice_output():
    print("figures: reading a clean log")
    assert read_figures(LOG, NAMES) == {
        "vb1_v": 0.6653462,
        "vb2_v": 0.6102836,
        "dvbe_mv": 55.06261,
    }


@pytest.mark.parametrize("garbled", ["dvbe_mv = failed", "dvbe_mv = nan", "dvbe_mv =", "dvbe_mv: no such vector"])
def test_refuses_garbled_value(garbled):
    print(f"figures: refusing {garbled!r}")
    text = LOG.replace("dvbe_mv = 5.506261e+01", garbled)
    with pytest.raises(FigureError, match="dvbe_mv has no readable number"):
        read_figures(text, NAMES)


def test_refuses_missing_figure():
    print("figures: refusing a log without vb2_v")
    text = LOG.replace("vb2_v = 6.102836e-01\n", "")
    with pytest.raises(FigureError, match="not printed: vb2_v"):
        read_figures(text, NAMES)


def test_refuses_repeated_figure():
    print("figures: refusing a figure printed twice")
    with pytest.raises(FigureError, match="more than once"):
        read_figures(LOG + "vb1_v = 0.7\n", NAMES)


def test_diode_dvbe():
    print("figures: n VT ln 8 at 27 C")
    assert diode_dvbe_mv(8, 1.018, 27) == pytest.approx(54.7527, abs=1e-4)
    assert diode_dvbe_mv(8, 1.0, 27) == pytest.approx(53.7846, abs=1e-4)
    assert diode_dvbe_mv(1, 1.018, 27) == 0


# box TC

BOX_TEMPS = [-40, 27, 42.5, 125]


def test_box_tc_of_a_hand_sweep():
    print("figures: box TC of a four-point sweep")
    values = [1.2200, 1.2210, 1.2215, 1.2195]
    expected = 1e6 * (1.2215 - 1.2195) / (1.2210 * 165)
    assert box_tc_ppm(BOX_TEMPS, values) == pytest.approx(expected, rel=1e-12)


def test_box_tc_does_not_depend_on_the_order():
    print("figures: box TC of the same sweep in reversed order")
    values = [1.2200, 1.2210, 1.2215, 1.2195]
    assert box_tc_ppm(BOX_TEMPS[::-1], values[::-1]) == pytest.approx(box_tc_ppm(BOX_TEMPS, values), rel=1e-12)


@pytest.mark.parametrize("low, high", [(1.2, 1.2 * (1 + 50.01e-6 * 165)), (1.2 * (1 + 50.01e-6 * 165), 1.2)])
def test_box_tc_just_past_fifty_ppm(low, high):
    print("figures: box TC just past 50 ppm/C, extremes in both orders")
    values = [low, 1.2, 1.2, high]
    assert box_tc_ppm(BOX_TEMPS, values) > 50
    just_inside = [1.2, 1.2, 1.2, 1.2 * (1 + 49.99e-6 * 165)]
    assert box_tc_ppm(BOX_TEMPS, just_inside) < 50


@pytest.mark.parametrize(
    "temps, values, message",
    [
        ([-40, 125], [1.2, 1.21], "no point at 27"),
        ([27, 27], [1.2, 1.2], "two or more distinct"),
        ([-40, 27, 27], [1.2, 1.2, 1.2], "twice"),
        ([-40, 27, 125], [1.2, math.nan, 1.2], "not finite"),
        ([-40, 27, 125], [1.2, -0.001, 1.2], "not positive"),
        ([-40, 27, 125], [1.2, 1.2], "3 temperatures and 2 values"),
    ],
)
def test_box_tc_refuses_a_bad_sweep(temps, values, message):
    print(f"figures: box TC refuses a bad sweep ({message})")
    with pytest.raises(FigureError, match=message):
        box_tc_ppm(temps, values)
