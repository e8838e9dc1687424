# Band-gap bench figure tests

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from cistern.bandgap import bench_figures as bench

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "bandgap_dc_tt"
SWEEP_TEMPS = [float(temp) for temp in range(-40, 126, 5)]
ROOM = 27.0
UNITS = 2

# Collector and emitter of every HBT, None for ground
DEVICE_NETS = {
    "q1": ("b0", None),
    "q5": ("a", "b0"),
    "q2": ("y", "e2"),
    "q4": ("x", "y"),
    "q3": ("c3", None),
    "q2r": ("cr", "er"),
}
RAMP_NETS = ("z", "b0", "a", "y", "e2", "x", "c3", "cr", "er")

# A live operating point: VCE of 0.65, 0.65, 0.56, 0.63, 0.90 and 0.80 V, 1.5 uA in each unit of Q3
NOMINAL = {
    "v(out)": 1.2,
    "i(vsupply)": -20e-6,
    "v(xdut.z)": 2.07,
    "v(xdut.b0)": 0.65,
    "v(xdut.a)": 1.30,
    "v(xdut.y)": 0.62,
    "v(xdut.e2)": 0.06,
    "v(xdut.x)": 1.25,
    "v(xdut.b4)": 1.30,
    "v(xdut.c3)": 0.90,
    "v(xdut.cr)": 0.85,
    "v(xdut.er)": 0.05,
}
NOMINAL_VCE = {"q1": 0.65, "q5": 0.65, "q2": 0.56, "q4": 0.63, "q3": 0.90, "q2r": 0.80}
UNIT_CURRENT = 1.5e-6


def ic_name(unit):
    return f"@q.xdut.xnpn.xq5_{unit}.qnpn13g2[ic]"


# tables in the wrdata format of the decks


def write_table(path, columns):
    """Write columns as wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    length = len(columns[names[0]])
    lines = ["".join(f" {name:<17}" for name in names)]
    for index in range(length):
        lines.append("".join(f"{float(columns[name][index]):17.10e} " for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_rows(path):
    """Return the rows of a wrdata table as dicts, parsed with nothing but split and float."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = lines[0]
    rows = []
    for fields in lines[1:]:
        assert len(fields) == len(header), f"{path}: a row of {len(fields)} fields under {len(header)} names"
        rows.append({name: float(text) for name, text in zip(header, fields)})
    return rows


def nominal_load(units=UNITS):
    """Return the columns of one load, the 34 sweep points followed by the room point."""
    count = len(SWEEP_TEMPS) + 1
    load = {"temp-sweep": SWEEP_TEMPS + [ROOM]}
    for name, value in NOMINAL.items():
        load[name] = [value] * count
    for unit in range(1, units + 1):
        load[ic_name(unit)] = [UNIT_CURRENT] * count
    return load


def index_of(temp):
    return len(SWEEP_TEMPS) if temp == ROOM else SWEEP_TEMPS.index(float(temp))


def set_value(load, name, temp, value):
    load[name][index_of(temp)] = value


def write_dc(folder, loads):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    count = len(SWEEP_TEMPS)
    for number, load in enumerate(loads):
        write_table(folder / f"sweep_{number}.txt", {name: values[:count] for name, values in load.items()})
        write_table(folder / f"room_{number}.txt", {name: values[count:] for name, values in load.items()})


def write_point(folder, vref, temp, scale="out"):
    """Write point.txt, whose first column is the op plot's scale (out in startup, supply in ac)."""
    columns = {scale: [vref if scale == "out" else 3.3], "v(out)": [vref], "v(celsius)": [temp], "v(xdut.z)": [2.07]}
    write_table(Path(folder) / "point.txt", columns)


def write_ripple(folder, frequencies, gains):
    write_table(Path(folder) / "ripple.txt", {"frequency": frequencies, "ripple_gain": gains})


def write_sweeps(folder, vref_at):
    """Write room.txt and sweep.txt of the ac and startup decks, VREF from vref_at(temp)."""
    write_table(Path(folder) / "room.txt", {"temp-sweep": [ROOM], "v(out)": [vref_at(ROOM)]})
    write_table(Path(folder) / "sweep.txt", {"temp-sweep": SWEEP_TEMPS, "v(out)": [vref_at(temp) for temp in SWEEP_TEMPS]})


def write_ac(folder, point_vref, temp, gain, sweep_vref=1.2, frequency=1e3):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_point(folder, point_vref, temp, scale="supply")
    write_sweeps(folder, lambda _: sweep_vref)
    write_ripple(folder, [frequency], [gain])


def ramp_columns(times, vref, peaks=None):
    """Return ramp.txt columns: the nominal HBT nets, with {net: (index, value)} peaks put in."""
    columns = {"time": list(times), "v(out)": list(vref), "v(supply)": [3.3] * len(times)}
    for name in RAMP_NETS:
        columns[f"v(xdut.{name})"] = [NOMINAL[f"v(xdut.{name})"]] * len(times)
    for name, (index, value) in (peaks or {}).items():
        columns[f"v(xdut.{name})"][index] = value
    return columns


def write_startup(folder, times, vref, point_vref=1.2, temp=125.0, sweep_vref=1.2, peaks=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_point(folder, point_vref, temp)
    write_sweeps(folder, lambda _: sweep_vref)
    write_table(folder / "ramp.txt", ramp_columns(times, vref, peaks))


# second computation of every figure


def vce(row, device):
    collector, emitter = DEVICE_NETS[device]
    low = 0.0 if emitter is None else row[f"v(xdut.{emitter})"]
    return row[f"v(xdut.{collector})"] - low


def expected_dc(folder, units):
    folder = Path(folder)
    loads = []
    for number in range(4):
        rows = read_rows(folder / f"sweep_{number}.txt") + read_rows(folder / f"room_{number}.txt")
        room = [row["v(out)"] for row in rows if row["temp-sweep"] == ROOM][0]
        vref = [row["v(out)"] for row in rows]
        figures = {
            "vref": room,
            "vref_cold": [row["v(out)"] for row in rows if row["temp-sweep"] == -40][0],
            "vref_hot": [row["v(out)"] for row in rows if row["temp-sweep"] == 125][0],
            "tc_ppm": 1e6 * (max(vref) - min(vref)) / (room * 165.0),
            "idd_max_ua": 1e6 * max(-row["i(vsupply)"] for row in rows),
            "vce_max": max(vce(row, device) for row in rows for device in DEVICE_NETS),
            "iq3_min_ua": 1e6 * min(sum(row[ic_name(unit)] for unit in range(1, units + 1)) for row in rows),
        }
        for device in DEVICE_NETS:
            figures[f"vce_min_{device}"] = min(vce(row, device) for row in rows)
        loads.append(figures)

    # pick the worst of the four loads, VREF of the 1 nA sink
    result = {name: loads[1][name] for name in ("vref", "vref_cold", "vref_hot")}
    for name in ("tc_ppm", "idd_max_ua", "vce_max"):
        result[name] = max(load[name] for load in loads)
    for name in ["iq3_min_ua"] + [f"vce_min_{device}" for device in DEVICE_NETS]:
        result[name] = min(load[name] for load in loads)
    return result


def expected_settling_us(path, target):
    rows = read_rows(path)
    last_outside = None
    for index, row in enumerate(rows):
        if abs(row["v(out)"] - target) > 1e-3:
            last_outside = index
    if last_outside is None:
        return 0.0
    if last_outside == len(rows) - 1:
        return 100.0
    before, after = rows[last_outside], rows[last_outside + 1]
    error_before = abs(before["v(out)"] - target)
    error_after = abs(after["v(out)"] - target)
    fraction = (error_before - 1e-3) / (error_before - error_after)
    return 1e6 * (before["time"] + fraction * (after["time"] - before["time"]))


def expected_peak(path):
    return max(vce(row, device) for row in read_rows(path) for device in DEVICE_NETS)


def assert_figures(printed, expected, rel=1e-9):
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=rel, abs=1e-12), name


# runs of main as signoff starts it


@pytest.fixture
def project(tmp_path, monkeypatch):
    """Start in a project folder whose design file gives Q3 two units, with SIGNOFF_DIR set."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bandgap_design.toml").write_text(f"[units]\nq3 = {UNITS}\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    return run


def run_main(bench_name, capsys):
    print(f"bench_figures: running main {bench_name}")
    capsys.readouterr()
    code = bench.main([bench_name])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


# against the second computation


def test_dc_matches_second_computation(tmp_path):
    print("bench_figures: dc figures of four random loads against a second computation")
    draw = random.Random(14)
    loads = []
    for _ in range(4):
        load = nominal_load()
        for name, values in load.items():
            if name == "temp-sweep":
                continue
            spread = 2e-3 if name == "v(out)" else 0.05
            load[name] = [value * (1 + spread * draw.uniform(-1, 1)) for value in values]
        loads.append(load)
    write_dc(tmp_path, loads)
    assert_figures(bench.dc_figures(tmp_path, UNITS), expected_dc(tmp_path, UNITS))


def test_dc_matches_second_computation_on_signoff_tables():
    print("bench_figures: dc figures of the tt signoff tables against a second computation")
    header = (FIXTURE / "room_0.txt").read_text().split("\n")[0].split()
    units = sum(1 for name in header if name.startswith("@q.xdut.xnpn.xq5_"))
    assert units == 16
    figures = bench.dc_figures(FIXTURE, units)
    assert_figures(figures, expected_dc(FIXTURE, units))
    print(f"bench_figures: tt tc_ppm {figures['tc_ppm']:.4f}, iq3_min_ua {figures['iq3_min_ua']:.4f}")


def test_startup_matches_second_computation(tmp_path):
    print("bench_figures: start-up time and VCE peak of a ringing waveform against a second computation")
    draw = random.Random(7)
    times = [index * 0.5e-6 for index in range(201)]
    vref = [1.2 + 8e-3 * math.exp(-time / 6e-6) * math.cos(time / 1.3e-6) + 2e-5 * draw.uniform(-1, 1) for time in times]
    peaks = {"a": (37, 1.42), "cr": (120, 1.38)}
    write_startup(tmp_path, times, vref, point_vref=1.2001, peaks=peaks)
    figures, dead = bench.startup_figures(tmp_path, 125.0)
    assert dead is None
    expected = {
        "t_start_us": expected_settling_us(tmp_path / "ramp.txt", 1.2001),
        "vce_peak": expected_peak(tmp_path / "ramp.txt"),
    }
    assert 10 < expected["t_start_us"] < 30
    assert_figures(figures, expected)


def test_psrr_matches_second_computation(tmp_path):
    print("bench_figures: PSRR of a random ripple gain against a second computation")
    gain = random.Random(3).uniform(1e-5, 1e-2)
    write_ac(tmp_path, 1.2, 27.0, gain)
    gain_read = read_rows(tmp_path / "ripple.txt")[0]["ripple_gain"]
    assert bench.psrr_db(tmp_path) == pytest.approx(-20 * math.log10(gain_read), rel=1e-12)


# hand calculations


def test_tc_hand_calculation(tmp_path):
    print("bench_figures: 1.98 mV over 165 C at 1.2000 V is 10 ppm/C")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[2], "v(out)", -40, 1.2 - 0.99e-3)
    set_value(loads[2], "v(out)", 125, 1.2 + 0.99e-3)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["tc_ppm"] == pytest.approx(10.0, abs=1e-6)


def test_tc_counts_the_room_point(tmp_path):
    print("bench_figures: a room point 1.98 mV above a flat sweep at 1.2000 V gives 1.98 mV / (1.20198 V x 165 C)")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[0], "v(out)", ROOM, 1.2 + 1.98e-3)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["tc_ppm"] == pytest.approx(1e6 * 1.98e-3 / (1.20198 * 165), abs=1e-6)


def test_vref_figures_are_the_sink_load(tmp_path):
    print("bench_figures: vref, vref_cold and vref_hot come from load 1 at 27, -40 and 125 C")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[1], "v(out)", ROOM, 1.2010)
    set_value(loads[1], "v(out)", -40, 1.2005)
    set_value(loads[1], "v(out)", 125, 1.2015)
    set_value(loads[0], "v(out)", ROOM, 1.1990)
    set_value(loads[2], "v(out)", -40, 1.1980)
    set_value(loads[3], "v(out)", 125, 1.2030)
    write_dc(tmp_path, loads)
    figures = bench.dc_figures(tmp_path, UNITS)
    assert figures["vref"] == pytest.approx(1.2010, abs=1e-9)
    assert figures["vref_cold"] == pytest.approx(1.2005, abs=1e-9)
    assert figures["vref_hot"] == pytest.approx(1.2015, abs=1e-9)


def test_idd_vce_and_iq3_hand_calculation(tmp_path):
    print("bench_figures: 23.5 uA supply, Q4 at 0.30 V, Q5 at 1.40 V and Q3 at 2 x 1.1 uA")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[0], "i(vsupply)", 125, -23.5e-6)
    set_value(loads[1], "v(xdut.x)", -40, 0.92)
    set_value(loads[2], "v(xdut.a)", 125, 2.05)
    for unit in (1, 2):
        set_value(loads[3], ic_name(unit), 85, 1.1e-6)
    write_dc(tmp_path, loads)
    figures = bench.dc_figures(tmp_path, UNITS)
    assert figures["idd_max_ua"] == pytest.approx(23.5, abs=1e-9)
    assert figures["vce_max"] == pytest.approx(1.40, abs=1e-9)
    assert figures["iq3_min_ua"] == pytest.approx(2.2, abs=1e-9)
    least = {**NOMINAL_VCE, "q4": 0.30}
    for device, value in least.items():
        assert figures[f"vce_min_{device}"] == pytest.approx(value, abs=1e-9), device


@pytest.mark.parametrize("sense, errors, expected_us", [
    ("from below", (-3e-3, -0.5e-3), 48.0),
    ("from above", (4e-3, 0.5e-3), 40 + 10 * 3 / 3.5),
])
def test_settling_hand_calculation(sense, errors, expected_us, tmp_path):
    print(f"bench_figures: VREF entering the 1 mV band {sense} between 40 and 50 us")
    times = [index * 10e-6 for index in range(11)]
    vref = [0.0, 0.6, 1.0, 1.19, 1.2 + errors[0], 1.2 + errors[1], 1.2002, 1.1998, 1.2001, 1.2, 1.2]
    write_startup(tmp_path, times, vref)
    figures, dead = bench.startup_figures(tmp_path, 125.0)
    assert dead is None
    assert figures["t_start_us"] == pytest.approx(expected_us, abs=1e-6)


def test_settling_takes_the_last_entry(tmp_path):
    print("bench_figures: VREF 3 mV off at 60 us and 2 mV off at 70 us settles at its second entry, 75 us")
    times = [index * 10e-6 for index in range(11)]
    vref = [0.0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.203, 1.198, 1.2, 1.2, 1.2]
    write_startup(tmp_path, times, vref)
    figures, _ = bench.startup_figures(tmp_path, 125.0)
    assert figures["t_start_us"] == pytest.approx(75.0, abs=1e-6)


def test_settling_inside_the_band_from_the_start(tmp_path):
    print("bench_figures: VREF within 1 mV at every sample settles at 0 us")
    times = [index * 10e-6 for index in range(11)]
    write_startup(tmp_path, times, [1.2009, 1.1991] + [1.2] * 9)
    figures, _ = bench.startup_figures(tmp_path, 125.0)
    assert figures["t_start_us"] == 0.0


def test_never_settled_on_a_longer_run(tmp_path):
    print("bench_figures: a 120 us run that ends outside the band gives 100 us, not its length")
    times = [index * 12e-6 for index in range(11)]
    write_startup(tmp_path, times, [0.0, 0.6, 1.0] + [1.2] * 7 + [1.1985])
    figures, _ = bench.startup_figures(tmp_path, 125.0)
    assert figures["t_start_us"] == 100.0


def test_vce_peak_hand_calculation(tmp_path):
    print("bench_figures: Q2R at 1.45 V during the ramp")
    times = [index * 10e-6 for index in range(11)]
    write_startup(tmp_path, times, [1.2] * 11, peaks={"cr": (3, 1.50)})
    figures, _ = bench.startup_figures(tmp_path, 125.0)
    assert figures["vce_peak"] == pytest.approx(1.50 - NOMINAL["v(xdut.er)"], abs=1e-9)


@pytest.mark.parametrize("gain, expected_db", [(1e-3, 60.0), (0.5, 20 * math.log10(2)), (3.16227766e-4, 70.0)])
def test_psrr_hand_calculation(gain, expected_db, tmp_path):
    print(f"bench_figures: a ripple gain of {gain:g} is {expected_db:.4f} dB")
    write_ac(tmp_path, 1.2, 27.0, gain)
    assert bench.psrr_db(tmp_path) == pytest.approx(expected_db, abs=1e-6)


# limits


@pytest.mark.parametrize("value, live", [(1.0999, False), (1.1001, True), (1.3499, True), (1.3501, False)])
def test_live_window_at_one_sweep_point(value, live, project, capsys):
    print(f"bench_figures: dc with VREF {value} V at 60 C of load 2")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[2], "v(out)", 60, value)
    write_dc(project, loads)
    code, figures, error = run_main("dc", capsys)
    if live:
        assert code == 0 and error == ""
        assert figures["vref"] == pytest.approx(1.2)
    else:
        assert code == 1 and figures == {}
        assert "load 2" in error and "60 C" in error and "live window" in error


@pytest.mark.parametrize("value, live", [(1.0999, False), (1.1001, True)])
def test_live_window_at_the_room_point(value, live, project, capsys):
    print(f"bench_figures: dc with VREF {value} V at 27 C of load 3")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[3], "v(out)", ROOM, value)
    write_dc(project, loads)
    code, _, error = run_main("dc", capsys)
    assert code == (0 if live else 1)
    assert ("load 3" in error and "27 C" in error) != live


@pytest.mark.parametrize("temp", ["27", "-40"])
@pytest.mark.parametrize("offset, live", [(4.9e-3, True), (-4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_ac_point_against_the_sweep(temp, offset, live, project, monkeypatch, capsys):
    print(f"bench_figures: ac at {temp} C with its operating point {1e3 * offset:+.1f} mV from the sweep")
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    write_ac(project, 1.2 + offset, float(temp), 1e-3)
    code, figures, error = run_main("ac", capsys)
    if live:
        assert code == 0 and figures == {"psrr_db": pytest.approx(60.0)}
    else:
        assert code == 1 and figures == {"psrr_db": 0.0}
        assert "5.1 mV" in error and "more than 5 mV" in error


@pytest.mark.parametrize("value", [1.0999, 1.3501])
def test_ac_dead_point(value, project, monkeypatch, capsys):
    print(f"bench_figures: ac with a dead operating point at {value} V that matches its sweep")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_ac(project, value, 27.0, 1e-3, sweep_vref=value)
    code, figures, error = run_main("ac", capsys)
    assert code == 1 and figures == {"psrr_db": 0.0}
    assert "live window" in error


@pytest.mark.parametrize("offset, live", [(4.9e-3, True), (5.1e-3, False)])
def test_startup_point_against_the_sweep(offset, live, project, capsys):
    print(f"bench_figures: startup with its operating point {1e3 * offset:.1f} mV from the sweep")
    times = [index * 10e-6 for index in range(11)]
    vref = [0.0, 0.6, 1.0, 1.19] + [1.2 + offset] * 7
    write_startup(project, times, vref, point_vref=1.2 + offset)
    code, figures, error = run_main("startup", capsys)
    if live:
        before = 1.2 + offset - 1.19
        assert code == 0 and figures["t_start_us"] == pytest.approx(30 + 10 * (before - 1e-3) / before, abs=1e-4)
    else:
        assert code == 1 and figures["t_start_us"] == 100.0
        assert "more than 5 mV" in error
    assert figures["vce_peak"] == pytest.approx(0.90)


@pytest.mark.parametrize("error_mv, expected_us", [(1.0001, 100.0), (0.9999, 90 + 10 * 2 / 2.0001)])
def test_settling_at_the_last_sample(error_mv, expected_us, project, capsys):
    print(f"bench_figures: startup whose last sample is {error_mv} mV off, 3 mV off at 90 us")
    times = [index * 10e-6 for index in range(11)]
    vref = [0.0, 0.6, 1.0, 1.19, 1.195, 1.196, 1.196, 1.196, 1.196, 1.197, 1.2 - 1e-3 * error_mv]
    write_startup(project, times, vref)
    code, figures, error = run_main("startup", capsys)
    assert code == 0 and error == ""
    assert figures["t_start_us"] == pytest.approx(expected_us, abs=1e-4)


@pytest.mark.parametrize("end_us, complete", [(99.9, False), (100.0, True)])
def test_run_that_stops_short(end_us, complete, project, capsys):
    print(f"bench_figures: startup whose run ends at {end_us} us")
    times = [index * 10e-6 for index in range(10)] + [end_us * 1e-6]
    vref = [0.0, 0.6, 1.0, 1.19] + [1.2] * 7
    write_startup(project, times, vref)
    code, figures, error = run_main("startup", capsys)
    if complete:
        assert code == 0 and figures["t_start_us"] == pytest.approx(30 + 10 * 9 / 10)
    else:
        assert code == 1 and "stops at 99.9 us" in error


@pytest.mark.parametrize("temp", [-40.0, 125.0, 60.0])
def test_dc_sweep_with_one_point_missing(temp, project, capsys):
    print(f"bench_figures: dc whose sweep of load 1 lacks {temp:g} C")
    loads = [nominal_load() for _ in range(4)]
    write_dc(project, loads)
    path = project / "sweep_1.txt"
    lines = path.read_text().splitlines(True)
    lines.pop(1 + SWEEP_TEMPS.index(temp))
    path.write_text("".join(lines))
    code, figures, error = run_main("dc", capsys)
    assert code == 1 and figures == {}
    assert "load 1" in error and "holds 33 points" in error


@pytest.mark.parametrize("bench_name", ["ac", "startup"])
def test_sweep_without_the_run_temperature(bench_name, project, capsys):
    print(f"bench_figures: {bench_name} whose sweep lacks the run's 125 C")
    times = [index * 10e-6 for index in range(11)]
    write_ac(project, 1.2, 125.0, 1e-3)
    write_startup(project, times, [1.2] * 11)
    keep_lines(project / "sweep.txt", len(SWEEP_TEMPS))
    code, _, error = run_main(bench_name, capsys)
    assert code == 1 and "no single point at 125 C" in error


def test_point_at_another_temperature(project, capsys):
    print("bench_figures: ac whose operating point ran at 27 C on a 125 C run")
    write_ac(project, 1.2, 27.0, 1e-3)
    code, figures, error = run_main("ac", capsys)
    assert code == 1 and figures == {"psrr_db": 0.0}
    assert "not at 125 C" in error


# worst, least and greatest in both orders


@pytest.mark.parametrize("worst", [0, 3])
def test_worst_tc_of_the_loads(worst, tmp_path):
    print(f"bench_figures: the worst TC is that of load {worst}")
    loads = [nominal_load() for _ in range(4)]
    for number, load in enumerate(loads):
        swing = 3.96e-3 if number == worst else 1.98e-3 * (1 + number) / 4
        set_value(load, "v(out)", 100, 1.2 + swing)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["tc_ppm"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("load_number, temp", [(0, -40), (3, 125), (2, ROOM)])
def test_largest_idd(load_number, temp, tmp_path):
    print(f"bench_figures: the largest supply current is at {temp:g} C of load {load_number}")
    loads = [nominal_load() for _ in range(4)]
    for load in loads:
        set_value(load, "i(vsupply)", temp, -21e-6)
    set_value(loads[load_number], "i(vsupply)", temp, -24e-6)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["idd_max_ua"] == pytest.approx(24.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_least_vce_of_two_devices(first, second, tmp_path):
    print(f"bench_figures: Q1 least in load {first}, Q3 least in load {second}")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[first], "v(xdut.b0)", -40, 0.55)
    set_value(loads[first], "v(xdut.a)", -40, 0.55 + 0.65)
    set_value(loads[second], "v(xdut.c3)", 125, 0.45)
    set_value(loads[second], "v(xdut.b0)", 125, 0.60)
    set_value(loads[second], "v(xdut.a)", 125, 0.60 + 0.65)
    write_dc(tmp_path, loads)
    figures = bench.dc_figures(tmp_path, UNITS)
    assert figures["vce_min_q1"] == pytest.approx(0.55, abs=1e-9)
    assert figures["vce_min_q3"] == pytest.approx(0.45, abs=1e-9)
    assert figures["vce_min_q5"] == pytest.approx(0.65, abs=1e-9)


@pytest.mark.parametrize("device, net, value, expected", [
    ("q5", "a", 2.00, 1.35),
    ("q2r", "cr", 1.45, 1.40),
])
def test_greatest_vce_of_the_devices(device, net, value, expected, tmp_path):
    print(f"bench_figures: the greatest VCE is that of {device.upper()}, {expected} V")
    loads = [nominal_load() for _ in range(4)]
    set_value(loads[1], "v(xdut.a)", 0, 1.95)
    set_value(loads[2], "v(xdut.cr)", 0, 1.35)
    set_value(loads[0 if device == "q5" else 3], f"v(xdut.{net})", 50, value)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["vce_max"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("least", [0, 3])
def test_least_q3_current(least, tmp_path):
    print(f"bench_figures: the least Q3 current is in load {least}")
    loads = [nominal_load() for _ in range(4)]
    for number, load in enumerate(loads):
        current = 1.0e-6 if number == least else 1.2e-6
        set_value(load, ic_name(1), -40, current)
        set_value(load, ic_name(2), -40, current + 0.2e-6)
    write_dc(tmp_path, loads)
    assert bench.dc_figures(tmp_path, UNITS)["iq3_min_ua"] == pytest.approx(2.2, abs=1e-9)


@pytest.mark.parametrize("peaks, expected", [
    ({"b0": (2, 1.30), "cr": (8, 1.20)}, 1.30),
    ({"b0": (2, 1.20), "cr": (8, 1.35)}, 1.30),
])
def test_vce_peak_of_two_devices(peaks, expected, tmp_path):
    print(f"bench_figures: the start-up VCE peak is {expected} V")
    times = [index * 10e-6 for index in range(11)]
    write_startup(tmp_path, times, [1.2] * 11, peaks=peaks)
    figures, _ = bench.startup_figures(tmp_path, 125.0)
    assert figures["vce_peak"] == pytest.approx(expected, abs=1e-9)


# missing, empty and garbled inputs


def garble_dc(project, change):
    write_dc(project, [nominal_load() for _ in range(4)])
    change(project)


def replace_text(path, name, replacement):
    path.write_text(path.read_text().replace(name, replacement, 1))


def keep_lines(path, count):
    path.write_text("".join(path.read_text().splitlines(True)[:count]))


def cut_last_field(path):
    path.write_text(path.read_text().rstrip().rsplit(" ", 1)[0] + "\n")


DC_FAULTS = {
    "missing table": (lambda folder: (folder / "sweep_2.txt").unlink(), "wrote no table"),
    "empty table": (lambda folder: (folder / "room_1.txt").write_text(""), "no data rows"),
    "header only": (lambda folder: keep_lines(folder / "room_1.txt", 1), "no data rows"),
    "header without v(out)": (lambda folder: replace_text(folder / "sweep_0.txt", "v(out)", "v(vref)"), "no column v(out)"),
    "non-number": (lambda folder: replace_text(folder / "sweep_3.txt", "1.2000000000e+00", "1.2000000000f+00"), "not a number"),
    "not finite": (lambda folder: replace_text(folder / "sweep_3.txt", "1.2000000000e+00", "nan"), "not finite"),
    "short row": (lambda folder: cut_last_field(folder / "room_0.txt"), "wrong width"),
}


@pytest.mark.parametrize("case", DC_FAULTS)
def test_dc_refuses_bad_table(case, project, capsys):
    print(f"bench_figures: dc refusing a {case}")
    change, message = DC_FAULTS[case]
    garble_dc(project, change)
    code, figures, error = run_main("dc", capsys)
    assert code == 1 and figures == {}
    assert error.startswith("bench_figures dc: ") and message in error


DESIGN_FAULTS = {
    "missing": (None, "cannot read Q3's unit count"),
    "garbled": ("[units\nq3 = 2\n", "cannot read Q3's unit count"),
    "without q3": ("[units]\nq1 = 16\n", "cannot read Q3's unit count"),
    "zero units": ("[units]\nq3 = 0\n", "not a positive whole number"),
    "text": ("[units]\nq3 = \"16\"\n", "not a positive whole number"),
    "fraction": ("[units]\nq3 = 2.0\n", "not a positive whole number"),
}


@pytest.mark.parametrize("case", DESIGN_FAULTS)
def test_dc_refuses_bad_design_file(case, project, capsys):
    print(f"bench_figures: dc refusing a design file that is {case}")
    text, message = DESIGN_FAULTS[case]
    design = Path("cells") / "bandgap_design.toml"
    if text is None:
        design.unlink()
    else:
        design.write_text(text)
    write_dc(project, [nominal_load() for _ in range(4)])
    code, figures, error = run_main("dc", capsys)
    assert code == 1 and figures == {}
    assert message in error


def test_dc_refuses_fewer_q3_columns_than_units(project, capsys):
    print("bench_figures: dc refusing tables that save one unit of a two-unit Q3")
    write_dc(project, [nominal_load(units=1) for _ in range(4)])
    code, _, error = run_main("dc", capsys)
    assert code == 1 and f"no column {ic_name(2)}" in error


@pytest.mark.parametrize("bench_name", ["dc", "ac", "startup"])
def test_refuses_unset_folder(bench_name, project, monkeypatch, capsys):
    print(f"bench_figures: {bench_name} refusing an unset SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR")
    code, figures, error = run_main(bench_name, capsys)
    assert code == 1 and figures == {}
    assert "SIGNOFF_DIR is not set" in error


@pytest.mark.parametrize("bench_name", ["ac", "startup"])
@pytest.mark.parametrize("temp, message", [(None, "SIGNOFF_TEMP is not set"), ("hot", "is not a number")])
def test_refuses_bad_temperature(bench_name, temp, message, project, monkeypatch, capsys):
    print(f"bench_figures: {bench_name} refusing SIGNOFF_TEMP {temp!r}")
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP")
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    times = [index * 10e-6 for index in range(11)]
    write_ac(project, 1.2, 125.0, 1e-3)
    write_startup(project, times, [1.2] * 11)
    code, figures, error = run_main(bench_name, capsys)
    assert code == 1 and message in error
    assert "t_start_us" not in figures and figures.get("psrr_db", 0.0) == 0.0


AC_FAULTS = {
    "missing ripple table": (lambda folder: (folder / "ripple.txt").unlink(), "wrote no table"),
    "ripple at 2 kHz": (lambda folder: write_ripple(folder, [2e3], [1e-3]), "no single point at 1 kHz"),
    "ripple at two frequencies": (lambda folder: write_ripple(folder, [1e3, 1e3], [1e-3, 1e-3]), "no single point at 1 kHz"),
    "zero ripple gain": (lambda folder: write_ripple(folder, [1e3], [0.0]), "not positive"),
    "ripple without its gain": (lambda folder: replace_text(folder / "ripple.txt", "ripple_gain", "v(out)"), "no column ripple_gain"),
    "missing point table": (lambda folder: (folder / "point.txt").unlink(), "wrote no table"),
    "point without v(celsius)": (lambda folder: replace_text(folder / "point.txt", "v(celsius)", "v(temper)"), "no column v(celsius)"),
    "missing sweep table": (lambda folder: (folder / "sweep.txt").unlink(), "wrote no table"),
}


@pytest.mark.parametrize("case", AC_FAULTS)
def test_ac_refuses_bad_table(case, project, capsys):
    print(f"bench_figures: ac refusing a {case}")
    change, message = AC_FAULTS[case]
    write_ac(project, 1.2, 125.0, 1e-3)
    change(project)
    code, figures, error = run_main("ac", capsys)
    assert code == 1 and figures.get("psrr_db", 0.0) == 0.0
    assert error.startswith("bench_figures ac: ") and message in error


STARTUP_FAULTS = {
    "missing ramp": (lambda folder: (folder / "ramp.txt").unlink(), "wrote no table"),
    "empty ramp": (lambda folder: (folder / "ramp.txt").write_text(""), "no data rows"),
    "ramp without v(out)": (lambda folder: replace_text(folder / "ramp.txt", "v(out)", "v(ref)"), "no column v(out)"),
    "ramp without an HBT net": (lambda folder: replace_text(folder / "ramp.txt", "v(xdut.er)", "v(xdut.eq)"), "no column v(xdut.er)"),
    "non-number in the ramp": (lambda folder: replace_text(folder / "ramp.txt", "3.3000000000e+00", "3.3V"), "not a number"),
    "ramp whose time falls": (lambda folder: replace_text(folder / "ramp.txt", " 2.0000000000e-05", " 1.0000000000e-05"), "does not rise"),
    "ramp of one point": (lambda folder: keep_lines(folder / "ramp.txt", 2), "fewer than two points"),
}


@pytest.mark.parametrize("case", STARTUP_FAULTS)
def test_startup_refuses_bad_table(case, project, capsys):
    print(f"bench_figures: startup refusing a {case}")
    change, message = STARTUP_FAULTS[case]
    times = [index * 10e-6 for index in range(11)]
    write_startup(project, times, [0.0, 0.6, 1.0] + [1.2] * 8)
    change(project)
    code, figures, error = run_main("startup", capsys)
    assert code == 1 and "t_start_us" not in figures
    assert error.startswith("bench_figures startup: ") and message in error


def test_refuses_unknown_bench(capsys):
    print("bench_figures: refusing a bench name other than dc, ac or startup")
    assert bench.main(["noise"]) == 2
    assert bench.main([]) == 2
    assert "usage" in capsys.readouterr().err


# the command as signoff runs it


@pytest.mark.parametrize("bench_name, expected_code", [("dc", 0), ("ac", 0), ("startup", 0), ("ac", 1)])
def test_command_line(bench_name, expected_code, tmp_path):
    print(f"bench_figures: python -m cistern.bandgap.bench_figures {bench_name}, expecting exit {expected_code}")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bandgap_design.toml").write_text(f"[units]\nq3 = {UNITS}\n")
    run = tmp_path / "run"
    write_dc(run, [nominal_load() for _ in range(4)])
    write_ac(run, 1.2 if expected_code == 0 else 1.21, 27.0, 1e-3)
    times = [index * 10e-6 for index in range(11)]
    write_table(run / "ramp.txt", ramp_columns(times, [0.0, 0.6, 1.0, 1.19] + [1.2] * 7))
    environment = {**os.environ, "SIGNOFF_DIR": str(run), "SIGNOFF_TEMP": "27", "PYTHONPATH": str(ROOT)}
    result = subprocess.run(
        [sys.executable, "-m", "cistern.bandgap.bench_figures", bench_name],
        cwd=tmp_path, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == expected_code, result.stderr
    names = {"dc": 13, "ac": 1, "startup": 2}[bench_name]
    lines = result.stdout.splitlines()
    assert len(lines) == names and all(" = " in line for line in lines)
    if expected_code:
        assert lines == ["psrr_db = 0"] and "10.0 mV" in result.stderr
