# Schematic study tests

import math
from pathlib import Path

import numpy as np
import pytest

from cistern.bandgap import schematic_study as study
from cistern.bandgap.sizing import read_design
from cistern.figures import thermal_voltage

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SMALL = (CASES / "schematic_study_bandgap.spice").read_text()
DEVICES = study.hbt_nets(SMALL)
TEMPS = [float(temp) for temp in study.SWEEP]


def sweep_tables(vref=None, room_vref=1.2220, iq3=None, devices=DEVICES):
    """Return a live sweep and room point over -40 to 125 C with every net the figures read."""
    count = len(TEMPS)
    vref = np.full(count, 1.2220) if vref is None else np.asarray(vref, dtype=float)
    iq3 = np.full(count, 3e-6) if iq3 is None else np.asarray(iq3, dtype=float)
    units = devices["q3"][1]
    sweep = {"temp-sweep": np.array(TEMPS), "v(vref)": vref}
    room = {"temp-sweep": np.array([27.0]), "v(vref)": np.array([room_vref])}
    levels = {"b0": 0.65, "a": 1.30, "y": 0.62, "e2": 0.09, "x": 1.24, "b4": 1.24, "c3": 0.88, "cr": 0.92, "er": 0.04, "z": 2.07, "mi": 2.2}
    for net, level in levels.items():
        sweep[f"v(xdut.{net})"] = np.full(count, level)
        room[f"v(xdut.{net})"] = np.array([level])
    for name in study.q3_vectors(devices):
        sweep[name] = iq3 / units
        room[name] = np.array([3e-6 / units])
    return sweep, room


def forced_grid(vz=2.07):
    forced = np.round(np.arange(220, -1, -1) * 0.01, 6)
    current = np.where(forced < vz, 2e-6, -2e-6)
    switch = np.where(forced < 1.5, 1e-6, 0.0)
    return forced, current, switch


# box TC, live points and least values over a sweep


def test_box_tc_and_room_values():
    print("sweep figures: box TC against a hand value")
    vref = np.full(len(TEMPS), 1.2220)
    vref[0], vref[-1] = 1.2210, 1.2235
    figures = study.sweep_figures(*sweep_tables(vref), DEVICES, "case")
    assert figures["tc_ppm"] == pytest.approx(1e6 * (1.2235 - 1.2210) / (1.2220 * 165), rel=1e-9)
    assert figures["vref"] == pytest.approx(1.2220)
    assert figures["vref_cold"] == pytest.approx(1.2210)
    assert figures["vref_hot"] == pytest.approx(1.2235)


def test_box_tc_takes_the_room_point_as_an_extreme():
    print("sweep figures: the 27 C point counts among the extremes")
    figures = study.sweep_figures(*sweep_tables(room_vref=1.2250), DEVICES, "case")
    assert figures["tc_ppm"] == pytest.approx(1e6 * (1.2250 - 1.2220) / (1.2250 * 165), rel=1e-9)


@pytest.mark.parametrize("value, live", [(1.3499, True), (1.3501, False), (1.1001, True), (1.0999, False)])
def test_dead_point_just_past_the_window(value, live):
    print(f"sweep figures: VREF {value} V at 60 C")
    vref = np.full(len(TEMPS), 1.2220)
    vref[20] = value
    tables = sweep_tables(vref)
    if live:
        study.sweep_figures(*tables, DEVICES, "case")
    else:
        with pytest.raises(study.StudyError, match="dead point"):
            study.sweep_figures(*tables, DEVICES, "case")


def test_dead_room_point_fails():
    print("sweep figures: a dead 27 C point")
    with pytest.raises(study.StudyError, match="dead point"):
        study.sweep_figures(*sweep_tables(room_vref=0.002), DEVICES, "case")


def test_partial_sweep_fails():
    print("sweep figures: a sweep without 125 C")
    sweep, room = sweep_tables()
    sweep = {name: values[:-1] for name, values in sweep.items()}
    with pytest.raises(study.StudyError, match="not -40 to 125 C"):
        study.sweep_figures(sweep, room, DEVICES, "case")


def test_room_run_of_two_points_fails():
    print("sweep figures: a room run of two points")
    sweep, room = sweep_tables()
    room = {name: np.concatenate([values, values]) for name, values in room.items()}
    with pytest.raises(study.StudyError, match="room run"):
        study.sweep_figures(sweep, room, DEVICES, "case")


def test_missing_column_fails():
    print("sweep figures: no column of Q3's units")
    sweep, room = sweep_tables()
    name = study.q3_vectors(DEVICES)[0]
    del sweep[name], room[name]
    with pytest.raises(KeyError):
        study.sweep_figures(sweep, room, DEVICES, "case")


@pytest.mark.parametrize("low_at", [0, -1])
def test_least_q3_current_in_both_orders(low_at):
    print(f"sweep figures: least Q3 current at index {low_at}")
    iq3 = np.full(len(TEMPS), 3e-6)
    iq3[low_at] = 2.1e-6
    iq3[5] = 2.2e-6
    least, temp = study.sweep_figures(*sweep_tables(iq3=iq3), DEVICES, "case")["iq3_min"]
    assert least == pytest.approx(2.1e-6)
    assert temp == TEMPS[low_at]


def test_least_vce_reads_each_device_from_its_nets():
    print("sweep figures: least VCE of Q2 and Q3")
    sweep, room = sweep_tables()
    sweep["v(xdut.y)"] = np.linspace(0.80, 0.44, len(TEMPS))
    figures = study.sweep_figures(sweep, room, DEVICES, "case")
    assert figures["vce_min"]["q2"] == (pytest.approx(0.44 - 0.09), 125.0)
    assert figures["vce_min"]["q3"][0] == pytest.approx(0.88)


@pytest.mark.parametrize("values, where, least", [
    ([3.0, 2.0, 2.5], ["a", "b", "c"], (2.0, "b")),
    ([2.0, 3.0, 2.5], ["a", "b", "c"], (2.0, "a")),
    ([2.5, 3.0, 2.0], ["a", "b", "c"], (2.0, "c")),
])
def test_least_of_in_every_order(values, where, least):
    assert study.least_of(values, where) == least


@pytest.mark.parametrize("values, where", [([], []), ([1.0, math.nan], ["a", "b"]), ([1.0, 2.0], ["a"])])
def test_least_of_garbled_input_fails(values, where):
    with pytest.raises(study.StudyError):
        study.least_of(values, where)


def test_spread_divides_by_n_minus_one():
    mean, sigma = study.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.inf], []])
def test_spread_needs_two_finite_values(values):
    with pytest.raises(study.StudyError):
        study.spread(values)


# trap


def test_trap_positive_everywhere():
    print("trap: a current of 2 uA below the live point")
    figures = study.trap_figures(*forced_grid(), 2.07)
    assert figures["positive"]
    assert figures["least_a"] == pytest.approx(2e-6)
    assert figures["switch_top_v"] == pytest.approx(1.49)


@pytest.mark.parametrize("at, counted", [(2.01, True), (2.02, True), (2.03, False)])
def test_trap_negative_current_at_the_range_edge(at, counted):
    print(f"trap: a negative current at {at} V with the live point at 2.07 V")
    forced, current, switch = forced_grid()
    current[np.isclose(forced, at)] = -1e-12
    figures = study.trap_figures(forced, current, switch, 2.07)
    assert figures["positive"] is not counted
    if counted:
        assert figures["least_a"] == pytest.approx(-1e-12)
        assert figures["least_at_v"] == pytest.approx(at)


def test_trap_zero_current_is_not_positive():
    forced, current, switch = forced_grid()
    current[np.isclose(forced, 0.0)] = 0.0
    assert not study.trap_figures(forced, current, switch, 2.07)["positive"]


@pytest.mark.parametrize("low_at", [0.30, 1.80])
def test_trap_least_current_in_both_orders(low_at):
    forced, current, switch = forced_grid()
    current[np.isclose(forced, low_at)] = 0.5e-6
    current[np.isclose(forced, 1.00)] = 0.7e-6
    figures = study.trap_figures(forced, current, switch, 2.07)
    assert figures["least_a"] == pytest.approx(0.5e-6)
    assert figures["least_at_v"] == pytest.approx(low_at)


@pytest.mark.parametrize("level, top", [(10e-9, None), (10.01e-9, 1.49)])
def test_trap_switch_just_past_10_na(level, top):
    forced, current, switch = forced_grid()
    switch = np.where(forced < 1.5, level, 0.0)
    assert study.trap_figures(forced, current, switch, 2.07)["switch_top_v"] == (None if top is None else pytest.approx(top))


def test_trap_sweep_in_either_direction():
    forced, current, switch = forced_grid()
    upward = study.trap_figures(forced[::-1], current[::-1], switch[::-1], 2.07)
    assert upward == study.trap_figures(forced, current, switch, 2.07)


def test_trap_sweep_that_stops_short_of_zero_fails():
    forced, current, switch = forced_grid()
    with pytest.raises(study.StudyError, match="not over 0"):
        study.trap_figures(forced[:-2], current[:-2], switch[:-2], 2.07)


def test_trap_sweep_below_the_range_top_fails():
    forced, current, switch = forced_grid()
    keep = forced <= 2.0
    with pytest.raises(study.StudyError, match="not over 0"):
        study.trap_figures(forced[keep], current[keep], switch[keep], 2.07)


def test_trap_step_wider_than_10_mv_fails():
    forced, current, switch = forced_grid()
    keep = ~np.isclose(forced, 1.00)
    with pytest.raises(study.StudyError, match="step wider"):
        study.trap_figures(forced[keep], current[keep], switch[keep], 2.07)


@pytest.mark.parametrize("change", ["short", "nan", "live"])
def test_trap_garbled_input_fails(change):
    forced, current, switch = forced_grid()
    vz = 2.07
    if change == "short":
        current = current[:-1]
    elif change == "nan":
        current[3] = math.nan
    else:
        vz = math.nan
    with pytest.raises(study.StudyError):
        study.trap_figures(forced, current, switch, vz)


# start-up off and the hand figure of V5


def test_hand_shift_against_a_hand_value():
    print("hand figure: 1 nA left in the mirror input at 27 C")
    # VT at 300.15 K is 25.865 mV, so Z is 1.65 x 25.865 mV / 3 uA = 14.226 kohm
    assert 1.65 * thermal_voltage(27) / 3e-6 == pytest.approx(14.226e3, rel=1e-4)
    assert study.hand_shift_mv(1e-9, 14, 0.59, 3e-6, 27) == pytest.approx(0.59 * 14 * 1e-9 * 14.226e3 * 1e3, rel=1e-4)


def test_hand_shift_scales_with_k_and_inversely_with_iq3():
    base = study.hand_shift_mv(1e-9, 14, 0.59, 3e-6, 27)
    assert study.hand_shift_mv(1e-9, 28, 0.59, 3e-6, 27) == pytest.approx(2 * base)
    assert study.hand_shift_mv(1e-9, 14, 0.59, 6e-6, 27) == pytest.approx(base / 2)
    assert study.hand_shift_mv(-1e-9, 14, 0.59, 3e-6, 27) == pytest.approx(-base)


@pytest.mark.parametrize("arguments", [
    (1e-9, 14, 0.59, 0.0, 27),
    (1e-9, 14, 1.0, 3e-6, 27),
    (1e-9, 0, 0.59, 3e-6, 27),
    (math.nan, 14, 0.59, 3e-6, 27),
    (1e-9, 14, 0.59, 3e-6, -300),
    (1e-9, True, 0.59, 3e-6, 27),
    ("1n", 14, 0.59, 3e-6, 27),
])
def test_hand_shift_garbled_input_fails(arguments):
    with pytest.raises(study.StudyError):
        study.hand_shift_mv(*arguments)


def test_divider_ratio_of_the_design():
    design = read_design(ROOT / "cells" / "bandgap_design.toml")
    upper, lower = design.upper.segments, design.lower.segments
    assert study.divider_ratio(design) == pytest.approx(lower / (upper + lower))


@pytest.mark.parametrize("shift_mv, met", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_startup_shift_just_past_the_limit(shift_mv, met):
    shift, within = study.startup_shift(1.2 + 1e-3 * shift_mv, 1.2)
    assert shift == pytest.approx(shift_mv, rel=1e-6)
    assert within is met


@pytest.mark.parametrize("values", [(math.nan, 1.2), (1.2, None)])
def test_startup_shift_garbled_input_fails(values):
    with pytest.raises(study.StudyError):
        study.startup_shift(*values)


def test_settled_transient():
    times = np.linspace(0, 200e-6, 201)
    values = 1.222 + 0.9e-6 * (times > 160e-6)
    value, drift = study.settled(times, values)
    assert value == pytest.approx(1.222 + 0.9e-6)
    assert drift == pytest.approx(0.9e-6)


def test_transient_that_drifts_just_past_1_uv_fails():
    times = np.linspace(0, 200e-6, 201)
    values = 1.222 + 1.1e-6 * (times > 160e-6)
    with pytest.raises(study.StudyError, match="moves by"):
        study.settled(times, values)


def test_transient_that_stops_short_fails():
    times = np.linspace(0, 150e-6, 151)
    with pytest.raises(study.StudyError, match="short of"):
        study.settled(times, np.full(151, 1.222))


def test_nodeset_keeps_plain_nets_outside_the_start_up():
    nodes = study.nodeset_of(CASES / "schematic_study_nodes.txt")
    assert nodes == {"xdut.z": pytest.approx(2.07265897), "xdut.mi": pytest.approx(2.2091475)}


def test_nodeset_of_a_garbled_file_fails():
    with pytest.raises(study.StudyError, match="holds 'two'"):
        study.nodeset_of(CASES / "schematic_study_nodes_garbled.txt")


def test_nodeset_of_a_missing_file_fails():
    with pytest.raises(OSError):
        study.nodeset_of(CASES / "schematic_study_no_such_file.txt")


# netlist edits


def top_lines(text):
    lines = text.splitlines()
    start, end = study.subcircuit_span(lines, "bandgap")
    return lines[start + 1:end]


def test_devices_found_by_their_nets():
    assert DEVICES["q2"] == (3, 2, ("y", "b0", "e2"))
    assert DEVICES["q3"] == (5, 3, ("c3", "y", "vss"))
    assert study.q3_vectors(DEVICES) == [f"@q.xdut.xnpn.xq5_{unit}.qnpn13g2[ic]" for unit in (1, 2, 3)]


def test_devices_of_the_schematic():
    print("netlist: the devices of cells/bandgap.spice")
    devices = study.hbt_nets((ROOT / "cells" / "bandgap.spice").read_text())
    assert {device: units for device, (_, units, _) in devices.items()} == {"q1": 16, "q5": 16, "q2": 128, "q4": 16, "q3": 16, "q2r": 8}


def test_device_on_other_nets_fails():
    text = SMALL.replace("xnpn b0 b0 vss a a b0 y b0 e2", "xnpn b0 b0 vss a a b0 y b0 e3")
    with pytest.raises(study.StudyError, match="the nets of q2"):
        study.hbt_nets(text)


def test_npn_line_with_a_missing_net_fails():
    text = SMALL.replace("xnpn b0 b0 vss a a b0", "xnpn b0 b0 vss a a")
    with pytest.raises(study.StudyError, match="ties"):
        study.hbt_nets(text)


def test_q2_lift():
    lifted = study.with_q2_lift(SMALL)
    lines = top_lines(lifted)
    assert "xnpn b0 b0 vss a a b0 y2 b0 e2 x b4 y c3 y vss cr b0 er vss bandgap_npn" in lines
    assert lines[-1] == "vlift y2 y dc 0.2"
    assert study.hbt_nets(lifted, {**study.HBT_ROLES, "q2": ("y2", "b0", "e2")})["q2"] == (3, 2, ("y2", "b0", "e2"))
    assert lifted.count("y2") == 2


def test_q2_lift_of_the_schematic():
    print("netlist: Q2's collectors lifted in cells/bandgap.spice")
    lifted = study.with_q2_lift((ROOT / "cells" / "bandgap.spice").read_text())
    assert top_lines(lifted)[-1] == "vlift y2 y dc 0.2"


@pytest.mark.parametrize("change, message", [
    (("xnpn b0", "xnpq b0"), "instance lines xnpn"),
    ((".ends bandgap\n", "\n"), "no .ends"),
    (("\nxmirror", "\nxnpn b0 b0 vss a a b0 y b0 e2 x b4 y c3 y vss cr b0 er vss bandgap_npn\nxmirror"), "instance lines xnpn"),
    (("XQ3_1 ", "XR3_1 "), None),
])
def test_q2_lift_fails_when_its_line_is_not_found(change, message):
    text = SMALL.replace(*change)
    if message is None:
        # one of Q2's two units remains, so the edit still holds
        study.with_q2_lift(text)
        return
    with pytest.raises(study.StudyError, match=message):
        study.with_q2_lift(text)


def test_q2_lift_fails_when_q2_has_no_units():
    text = SMALL.replace("XQ3_1 ", "XR3_1 ").replace("XQ3_2 ", "XR3_2 ")
    with pytest.raises(study.StudyError, match="no unit XQ3_"):
        study.with_q2_lift(text)


def test_mirror_width():
    edited = study.with_mirror_width(SMALL, 3.2, 2)
    lines = [line for line in edited.splitlines() if line.startswith("XM")]
    assert lines == [
        "XMI_1 mi mi vdd vdd sg13_hv_pmos w=4u l=10u ng=1",
        "XMO_1 mo mi vdd vdd sg13_hv_pmos w=3.2u l=10u ng=1",
        "XMO_2 mo mi vdd vdd sg13_hv_pmos w=3.2u l=10u ng=1",
        "XMSWITCH_1 mi sn sw_1 vss sg13_hv_nmos w=0.3u l=10u ng=1",
        "XMSWITCH_2 sw_1 sn vss vss sg13_hv_nmos w=0.3u l=10u ng=1",
    ]


def test_mirror_width_of_the_schematic():
    print("netlist: 14 output units at 4.8 um in cells/bandgap.spice")
    edited = study.with_mirror_width((ROOT / "cells" / "bandgap.spice").read_text(), 4.8, 14)
    assert sum("sg13_hv_pmos w=4.8u" in line for line in edited.splitlines()) == 14


@pytest.mark.parametrize("text, ratio, message", [
    (SMALL, 3, "not 1 to 3"),
    (SMALL.replace("XMO_2 mo mi vdd vdd sg13_hv_pmos w=4u", "XMO_2 mo mi vdd vdd sg13_hv_pmos w=5u"), 2, "no single w=4u"),
    (SMALL.replace(".subckt hvp_mirror", ".subckt hvp_mirror2"), 2, "hvp_mirror, not one"),
    (SMALL.replace("XMI_1 ", "XMA_1 "), 2, "0 input"),
])
def test_mirror_width_fails_when_its_lines_are_not_found(text, ratio, message):
    with pytest.raises(study.StudyError, match=message):
        study.with_mirror_width(text, 3.2, ratio)


def test_decoupling_groups():
    lines = top_lines(study.with_decoupling(SMALL, ("mi", "z")))
    assert lines[-8:] == [f"XCMI_{unit} mi vdd cap_cmim w=18u l=18u" for unit in range(1, 5)] + [
        f"XCZ_{unit} z vss cap_cmim w=18u l=18u" for unit in range(1, 5)
    ]
    assert top_lines(study.with_decoupling(SMALL, ("z",)))[-4:] == [f"XCZ_{unit} z vss cap_cmim w=18u l=18u" for unit in range(1, 5)]


@pytest.mark.parametrize("text, groups, message", [
    (SMALL.replace(".ends bandgap\n", "\n"), ("mi",), "no .ends"),
    (study.with_decoupling(SMALL, ("mi",)), ("z",), "already holds"),
    (SMALL, ("vref",), "unknown decoupling group"),
    (SMALL.replace(".subckt bandgap vdd", ".subckt bandgap_top vdd"), ("mi",), "bandgap, not one"),
])
def test_decoupling_fails_when_its_line_is_not_found(text, groups, message):
    with pytest.raises(study.StudyError, match=message):
        study.with_decoupling(text, groups)


def test_without_decoupling_counts_what_it_removes():
    text, removed = study.without_decoupling(study.with_decoupling(SMALL, ("mi", "z")))
    assert removed == 8
    assert text == SMALL


def test_without_startup():
    lines = top_lines(study.without_startup(SMALL))
    assert not any(line.startswith("xstartup") for line in lines)
    assert len(lines) == 2


@pytest.mark.parametrize("change", [("xstartup vdd", "xstart vdd"), ("\nxmirror", "\nxstartup vdd z mi vss bandgap_startup\nxmirror")])
def test_without_startup_fails_without_one_instance(change):
    with pytest.raises(study.StudyError, match="instance lines xstartup"):
        study.without_startup(SMALL.replace(*change))


def test_continued_instance_line_fails():
    text = SMALL.replace("xstartup vdd z mi vss bandgap_startup", "xstartup vdd z\n+ mi vss bandgap_startup")
    with pytest.raises(study.StudyError, match="continued"):
        study.without_startup(text)


# supply rejection


def psrr_curve():
    frequency = 10.0 * 10 ** (np.arange(61) / 10)
    gain = np.full(61, 1e-4)
    return frequency, gain


def test_psrr_at_1_khz():
    frequency, gain = psrr_curve()
    gain[20] = 10 ** (-75.37 / 20)
    figures = study.psrr_figures(frequency, gain)
    assert figures["spot_db"] == pytest.approx(75.37)
    assert figures["least_db"] == pytest.approx(75.37)


@pytest.mark.parametrize("low_at", [5, 55])
def test_psrr_least_in_both_orders(low_at):
    frequency, gain = psrr_curve()
    gain[low_at] = 10 ** (-46.3 / 20)
    gain[30] = 10 ** (-50 / 20)
    figures = study.psrr_figures(frequency, gain)
    assert figures["least_db"] == pytest.approx(46.3)
    assert figures["least_hz"] == pytest.approx(frequency[low_at])


@pytest.mark.parametrize("change", ["no_spot", "zero", "nan", "short"])
def test_psrr_garbled_input_fails(change):
    frequency, gain = psrr_curve()
    if change == "no_spot":
        frequency = frequency * 1.01
    elif change == "zero":
        gain[3] = 0.0
    elif change == "nan":
        gain[3] = math.nan
    else:
        gain = gain[:-1]
    with pytest.raises(study.StudyError):
        study.psrr_figures(frequency, gain)


# command line


@pytest.mark.parametrize("arguments", [
    ["trap", "--count", "40"],
    ["mismatch", "--seed", "15"],
    ["trap", "--seed", "14", "--count", "1"],
    ["trap", "--seed", "30000", "--count", "40"],
    ["psrr", "--seed", "15"],
    ["feed", "--jobs", "0"],
    ["sweep_all"],
])
def test_command_line_refuses_bad_arguments(arguments):
    with pytest.raises(SystemExit) as error:
        study.main(arguments)
    assert error.value.code == 2


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert study.main(["psrr", "--netlist", str(tmp_path / "missing.spice"), "--runs", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_sample_seeds():
    conditions = study.sample_conditions("s", 14, 40, -40)
    assert [condition.seed for condition in conditions[:2]] == [1400001, 1400002]
    assert conditions[-1].seed == 1400040
    assert conditions[0].libraries == ("mos_ss_mismatch", "hbt_wcs_mismatch", "res_wcs_mismatch", "cap_wcs")
    assert conditions[0].vdd == 3.0
