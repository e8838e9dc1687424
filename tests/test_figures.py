# Figure reader tests

import pytest

from cistern.figures import FigureError, diode_dvbe_mv, read_figures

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
