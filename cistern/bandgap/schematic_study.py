# Band-gap schematic studies

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cistern.bandgap.core_bench import MAX_SAMPLES, SEED_LIMIT, sample_seed, segment_lengths
from cistern.bandgap.nets import HBT_NETS
from cistern.bandgap.sizing import SizingError, read_design
from cistern.figures import FigureError, box_tc_ppm, thermal_voltage
from cistern.spice import SpiceError, read_table, run_deck

NETLIST = Path("cells") / "bandgap.spice"
DESIGN = Path("cells") / "bandgap_design.toml"
RUNS = Path("build") / "schematic_study"
TOP = "bandgap"
NPN = "bandgap_npn"
MIRROR = "hvp_mirror"

# Solver options of the project's benches
OPTIONS = "gmin=1e-12 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500 rshunt=1e12"
# MOS, HBT, resistor and capacitor sections, and the supply
CORNERS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 3.3),
    "ss_cold": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 3.0),
    "ff_hot": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 3.6),
}
MISMATCH = ("mos_ss_mismatch", "hbt_wcs_mismatch", "res_wcs_mismatch", "cap_wcs", 3.0)
CORNER_TEMPERATURES = (-40, 27, 125)
SWEEP = tuple(range(-40, 126, 5))
ROOM = 27.0
LIVE_WINDOW = (1.10, 1.35)

# Forced z of the trap study, swept downwards because an upward sweep did not converge
FORCE_TOP = 2.2
FORCE_STEP = 0.01
TRAP_MARGIN = 0.05
SWITCH_ON = 10e-9
# The trap deck first forces z at the free run's VZ, where the circuit must deliver no current.
# A larger current means the two decks did not solve the same circuit.
LIVE_CURRENT_LIMIT = 10e-9

STARTUP_LIMIT_MV = 0.1
# Transient that holds the live point without the start-up, and the drift allowed over its last part
HOLD_STEP = 20e-9
HOLD_TIME = 200e-6
HOLD_WINDOW = 50e-6
HOLD_DRIFT = 1e-6
# Impedance at z over VT / IQ3
Z_FACTOR = 1.65
LIFT_V = 0.2
FEED_SCALES = (0.8, 1.0, 1.2)
DECOUPLING = {"mi": ("XCMI", "mi", "vdd"), "z": ("XCZ", "z", "vss")}
DECOUPLING_UNITS = 4
DECOUPLING_SIZE = "w=18u l=18u"
PSRR_VARIANTS = {"none": (), "mi": ("mi",), "z": ("z",), "both": ("mi", "z")}
PSRR_CONDITIONS = (("tt", 27), ("ss_cold", -40))
PSRR_BAND = (10.0, 10e6)
PSRR_POINTS = 10
PSRR_SPOT = 1e3

# Collector, base and emitter nets of every HBT in the schematic
HBT_ROLES = HBT_NETS
SWITCH = "@n.xdut.xstartup.xmswitch_1.nsg13_hv_nmos[ids]"
NODE_NAME = re.compile(r"^xdut\.[\w.]+$")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    libraries: tuple
    vdd: float
    temp_c: float
    seed: int | None = None


# netlist edits


def subcircuit_span(lines, name):
    """Return the indices of the .subckt line and the .ends line of one subcircuit."""
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise StudyError(f"the netlist holds {len(starts)} .subckt lines of {name}, not one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words[:1] == [".ends"]:
            if words[1:2] not in ([], [name]):
                raise StudyError(f"the subcircuit {name} ends with {lines[index]!r}")
            return starts[0], index
        if words[:1] == [".subckt"]:
            break
    raise StudyError(f"the subcircuit {name} has no .ends line")


def instance_index(lines, span, prefix):
    """Return the index of the one instance line in span whose name is prefix."""
    start, end = span
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [prefix]]
    if len(found) != 1:
        raise StudyError(f"the netlist holds {len(found)} instance lines {prefix}, not one")
    if found[0] + 1 < len(lines) and lines[found[0] + 1].startswith("+"):
        raise StudyError(f"the instance line {prefix} is continued, which the study does not edit")
    return found[0]


def without_decoupling(text):
    """Return the netlist without its cap_cmim lines and the count removed."""
    lines = text.splitlines()
    kept = [line for line in lines if "cap_cmim" not in line.lower().split()]
    return "\n".join(kept) + "\n", len(lines) - len(kept)


def without_startup(text):
    """Return the netlist with the start-up instance removed from the top cell."""
    lines = text.splitlines()
    index = instance_index(lines, subcircuit_span(lines, TOP), "xstartup")
    return "\n".join(lines[:index] + lines[index + 1:]) + "\n"


def npn_triples(text):
    """Return {device number: (collector, base, emitter)} of the npn array's instance line, and the lines."""
    lines = text.splitlines()
    ports = lines[subcircuit_span(lines, NPN)[0]].split()[2:]
    words = lines[instance_index(lines, subcircuit_span(lines, TOP), "xnpn")].split()
    if words[-1] != NPN or len(words) != len(ports) + 2:
        raise StudyError(f"the xnpn line ties {len(words) - 2} nets to {words[-1]}, which has {len(ports)} ports")
    nets = dict(zip(ports, words[1:-1]))
    triples = {}
    number = 1
    while f"c{number}" in nets:
        try:
            triples[number] = tuple(nets[f"{terminal}{number}"] for terminal in "cbe")
        except KeyError:
            raise StudyError(f"the npn array has no port b{number} or e{number}") from None
        number += 1
    return triples, lines


def hbt_nets(text, roles=HBT_ROLES):
    """Return {device: (number, units, (collector, base, emitter))}, each device found by its three nets."""
    triples, lines = npn_triples(text)
    start, end = subcircuit_span(lines, NPN)
    devices = {}
    for device, triple in roles.items():
        matches = [number for number, found in triples.items() if found == triple]
        if len(matches) != 1:
            raise StudyError(f"{len(matches)} devices of the npn array sit at {' '.join(triple)}, the nets of {device}")
        units = sum(1 for line in lines[start + 1:end] if re.match(rf"XQ{matches[0]}_\d+\s", line))
        if units < 1:
            raise StudyError(f"the npn array holds no unit XQ{matches[0]}_ of {device}")
        devices[device] = (matches[0], units, triple)
    return devices


def with_q2_lift(text, lift=LIFT_V):
    """Return the netlist with Q2's collectors on y2 and a source of lift volts from y2 (plus) to y."""
    index = hbt_nets(text)["q2"][0]
    lines = text.splitlines()
    top = subcircuit_span(lines, TOP)
    ports = lines[subcircuit_span(lines, NPN)[0]].split()[2:]
    line = instance_index(lines, top, "xnpn")
    words = lines[line].split()
    position = ports.index(f"c{index}") + 1
    if words[position] != "y":
        raise StudyError(f"Q2's collector is on {words[position]}, not on y")
    words[position] = "y2"
    lines[line] = " ".join(words)
    lines.insert(top[1], f"vlift y2 y dc {lift:g}")
    return "\n".join(lines) + "\n"


def with_mirror_width(text, width_um, feed_ratio, unit_width="4u"):
    """Return the netlist with every output unit of the feed mirror at width_um."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines, MIRROR)
    inputs = [index for index in range(start + 1, end) if re.match(r"XMI_\d+\s", lines[index])]
    outputs = [index for index in range(start + 1, end) if re.match(r"XMO_\d+\s", lines[index])]
    if not inputs or len(outputs) != feed_ratio * len(inputs):
        raise StudyError(f"the mirror holds {len(inputs)} input and {len(outputs)} output units, not 1 to {feed_ratio}")
    for index in outputs:
        words = lines[index].split()
        widths = [position for position, word in enumerate(words) if word.lower().startswith("w=")]
        if len(widths) != 1 or words[widths[0]].lower() != f"w={unit_width}":
            raise StudyError(f"the mirror line {lines[index]!r} has no single w={unit_width}")
        words[widths[0]] = f"w={width_um:g}u"
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def with_decoupling(text, groups):
    """Return the netlist with DECOUPLING_UNITS cap_cmim units of each group in the top cell."""
    if "cap_cmim" in text.lower():
        raise StudyError("the netlist already holds cap_cmim units")
    lines = text.splitlines()
    end = subcircuit_span(lines, TOP)[1]
    added = []
    for group in groups:
        if group not in DECOUPLING:
            raise StudyError(f"unknown decoupling group {group!r}, the groups are {', '.join(DECOUPLING)}")
        prefix, plus, minus = DECOUPLING[group]
        added += [f"{prefix}_{unit} {plus} {minus} cap_cmim {DECOUPLING_SIZE}" for unit in range(1, DECOUPLING_UNITS + 1)]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# figures


def check_live(vref, where):
    low, high = LIVE_WINDOW
    values = np.atleast_1d(np.asarray(vref, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError(f"{where}: VREF is missing or not finite")
    dead = [value for value in values if not low <= value <= high]
    if dead:
        raise StudyError(f"{where}: dead point, VREF {dead[0]:.4f} V lies outside {low} to {high} V")


def trap_figures(forced, current, switch, vz_live, margin=TRAP_MARGIN, switch_on=SWITCH_ON, step=FORCE_STEP):
    """Return the least net current into z from 0 V to vz_live - margin, where it occurs, and the switch's top.

    Every forced z of that range must get a current above zero. The switch's top is the highest
    forced z at which the switch carries more than switch_on, None when it never does.
    """
    forced, current, switch = (np.asarray(values, dtype=float) for values in (forced, current, switch))
    if not len(forced) == len(current) == len(switch) or len(forced) < 2:
        raise StudyError("the forced sweep holds fewer than two points or columns of unequal length")
    if not all(np.all(np.isfinite(values)) for values in (forced, current, switch)):
        raise StudyError("the forced sweep holds a value that is not finite")
    if not math.isfinite(vz_live) or vz_live - margin <= 0:
        raise StudyError(f"the live VZ {vz_live!r} leaves no range to check")

    # the range must be covered in steps of at most step
    order = np.argsort(forced)
    forced, current, switch = forced[order], current[order], switch[order]
    top = vz_live - margin
    if forced[0] > 1e-6 or forced[-1] < top:
        raise StudyError(f"the forced sweep runs from {forced[0]:g} to {forced[-1]:g} V, not over 0 to {top:.3f} V")
    if np.any(np.diff(forced) > step * (1 + 1e-6)):
        raise StudyError(f"the forced sweep has a step wider than {1e3 * step:g} mV")

    inside = forced <= top + 1e-9
    least = int(np.argmin(np.where(inside, current, np.inf)))
    on = np.nonzero(switch > switch_on)[0]
    return {
        "least_a": float(current[least]),
        "least_at_v": float(forced[least]),
        "positive": bool(np.all(current[inside] > 0)),
        "switch_top_v": float(forced[on[-1]]) if len(on) else None,
    }


def divider_ratio(design):
    upper = sum(segment_lengths(design.upper))
    lower = sum(segment_lengths(design.lower))
    return lower / (upper + lower)


def hand_shift_mv(current, feed_ratio, ratio, iq3, temp_c, factor=Z_FACTOR):
    """Return the VREF shift of a current left in the mirror input, ratio x k x I x Z with Z = factor VT / IQ3, in mV."""
    values = (current, feed_ratio, ratio, iq3, temp_c)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise StudyError(f"the hand figure needs finite numbers, got {values!r}")
    if feed_ratio <= 0 or not 0 < ratio < 1 or iq3 <= 0 or temp_c <= -273.15:
        raise StudyError(f"the hand figure needs k > 0, a ratio in 0 to 1, IQ3 > 0 and a real temperature, got {values!r}")
    impedance = factor * thermal_voltage(temp_c) / iq3
    return 1e3 * ratio * feed_ratio * current * impedance


def startup_shift(vref_with, vref_without, limit_mv=STARTUP_LIMIT_MV):
    """Return the VREF difference with the start-up minus without, in mV, and whether it lies under the limit."""
    for value in (vref_with, vref_without):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"VREF {value!r} is not a finite number")
    shift = 1e3 * (vref_with - vref_without)
    return shift, abs(shift) < limit_mv


def least_of(values, where):
    """Return the least value and its place, from two lists of equal length."""
    values = [float(value) for value in values]
    if not values or len(values) != len(where):
        raise StudyError("the least value needs one place per value and at least one value")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a value to compare is not finite")
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], where[index]


def sweep_figures(sweep, room, devices, where):
    """Return VREF at 27, -40 and 125 C, the box TC, the least Q3 current and each HBT's least VCE.

    sweep and room are the tables of the temperature sweep and the 27 C point. Every point must be
    live, and the sweep must hold -40 to 125 C in 5 C steps.
    """
    temps = sorted(round(float(value), 6) for value in sweep["temp-sweep"])
    if temps != [float(value) for value in SWEEP]:
        raise StudyError(f"{where}: the sweep holds {len(temps)} points, not -40 to 125 C in 5 C steps")
    if len(room["temp-sweep"]) != 1 or abs(room["temp-sweep"][0] - ROOM) > 1e-6:
        raise StudyError(f"{where}: the room run is not one point at {ROOM:g} C")
    check_live(room["v(vref)"], f"{where} at 27 C")
    for temp, value in zip(sweep["temp-sweep"], sweep["v(vref)"]):
        check_live(value, f"{where} at {temp:g} C")

    # join the sweep and the room point
    temps = [*map(float, sweep["temp-sweep"]), ROOM]
    joined = {name: np.concatenate([np.asarray(sweep[name], dtype=float), np.asarray(room[name], dtype=float)]) for name in room}
    vref = joined["v(vref)"]
    cold = temps.index(-40.0)
    hot = temps.index(125.0)
    try:
        tc = box_tc_ppm(temps, vref, ROOM)
    except FigureError as error:
        raise StudyError(f"{where}: {error}") from None
    iq3 = sum(joined[name] for name in q3_vectors(devices))
    vce = {}
    for device, (_, _, (collector, _, emitter)) in devices.items():
        values = joined[node(collector)] - (0.0 if emitter == "vss" else joined[node(emitter)])
        vce[device] = least_of(values, temps)
    return {
        "vref": float(vref[-1]),
        "vref_cold": float(vref[cold]),
        "vref_hot": float(vref[hot]),
        "tc_ppm": tc,
        "iq3_min": least_of(iq3, temps),
        "vce_min": vce,
        "sweep": dict(zip(temps[:-1], map(float, vref[:-1]))),
    }


def spread(values):
    """Return the mean and the 1-sigma (N - 1) of a list of two or more finite numbers."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise StudyError(f"a sigma needs two or more finite values, got {values!r}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def psrr_figures(frequency, gain, spot=PSRR_SPOT):
    """Return the PSRR in dB at every frequency, at spot, and the least PSRR with its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise StudyError("the ac run holds fewer than two points or columns of unequal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise StudyError("the ac run holds a gain that is not a positive finite number")
    rejection = -20 * np.log10(gain)
    at_spot = np.nonzero(np.abs(frequency / spot - 1) < 1e-6)[0]
    if len(at_spot) != 1:
        raise StudyError(f"the ac run holds no single point at {spot:g} Hz")
    least = int(np.argmin(rejection))
    return {
        "psrr_db": rejection,
        "spot_db": float(rejection[at_spot[0]]),
        "least_db": float(rejection[least]),
        "least_hz": float(frequency[least]),
    }


# decks


def node(net):
    return "0" if net == "vss" else f"v(xdut.{net})"


def q3_vectors(devices):
    index, units, _ = devices["q3"]
    return [f"@q.xdut.xnpn.xq{index}_{unit}.qnpn13g2[ic]" for unit in range(1, units + 1)]


def net_vectors(devices):
    nets = {net for _, _, triple in devices.values() for net in triple if net != "vss"}
    return ["v(vref)", *sorted(node(net) for net in nets | {"z", "mi"})]


def deck(title, condition, body, netlist="bandgap.spice", ac=False):
    mos, hbt, res, cap = condition.libraries
    lines = [
        title,
        "",
        "* models",
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".include {netlist}",
        "",
        "* options",
        f".temp {condition.temp_c:g}",
        f".options {OPTIONS}",
        *([f".options seed={condition.seed}"] if condition.seed is not None else []),
        "",
        "* sources and the load on VREF: 1 pF and a 1 nA sink",
        f"vsupply vdd 0 dc {condition.vdd:g}" + (" ac 1" if ac else ""),
        "cload vref 0 1p",
        "iload vref 0 dc 1n",
        "",
        "* device under test",
        "xdut vdd 0 vref bandgap",
        *body,
        ".end",
        "",
    ]
    return "\n".join(lines)


def saves(vectors):
    return [f".save {' '.join(vectors[start:start + 6])}" for start in range(0, len(vectors), 6)]


def control(*steps):
    return [".control", "set wr_vecnames", "set wr_singlescale", *steps, ".endc"]


def fresh(folder, netlist):
    """Make the run folder, remove the tables of an earlier run and write the netlist copy."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for table in folder.glob("*.txt"):
        table.unlink()
    (folder / "bandgap.spice").write_text(netlist)
    return folder


def read(path, names):
    try:
        return read_table(path, names)
    except SpiceError as error:
        raise StudyError(str(error)) from None


def point(path, names):
    table = read(path, names)
    if any(len(values) != 1 for values in table.values()):
        raise StudyError(f"{path} holds more than one row")
    return {name: float(values[0]) for name, values in table.items()}


def run(text, folder, name):
    """Run a deck, failing with the first lines of the log that say why it failed."""
    try:
        run_deck(text, folder, name)
    except SpiceError as error:
        log = Path(folder) / (Path(name).stem + ".log")
        lines = log.read_text().splitlines() if log.is_file() else []
        reasons = [line.strip() for line in lines if line.startswith(("doAnalyses", "Error"))]
        raise StudyError("; ".join([str(error).splitlines()[0].rstrip(":"), *reasons[:2]])) from None


def free_point(condition, folder, vectors, steps=()):
    """Run an operating point of the circuit alone, without nodeset, and return the requested vectors."""
    body = control("op", f"wrdata live.txt {' '.join(vectors)}", *steps)
    run(deck(f"bandgap at its free operating point, {condition.name}", condition, body), folder, "live.sp")
    return point(Path(folder) / "live.txt", vectors)


def sweep_run(condition, netlist, folder, devices, start_c=-40):
    """Run the operating point, the temperature sweep from start_c and the 27 C point; return the figures."""
    folder = fresh(folder, netlist)
    vectors = [*net_vectors(devices), *q3_vectors(devices)]
    stop, step = (125, 5) if start_c == -40 else (-40, -5)
    body = [
        *saves(vectors),
        *control(
            "op",
            "wrdata op.txt v(vref)",
            f"dc temp {start_c} {stop} {step}",
            f"wrdata sweep.txt {' '.join(vectors)}",
            "dc temp 27 27 1",
            f"wrdata room.txt {' '.join(vectors)}",
        ),
    ]
    title = f"bandgap over temperature from {start_c} C, {condition.name}"
    run(deck(title, condition, body), folder, "sweep.sp")
    check_live(point(folder / "op.txt", ["v(vref)"])["v(vref)"], f"{condition.name}, operating point at {condition.temp_c:g} C")
    names = ["temp-sweep", *vectors]
    return sweep_figures(read(folder / "sweep.txt", names), read(folder / "room.txt", names), devices, condition.name)


# runs of each study


def trap_run(condition, netlist, folder):
    folder = fresh(folder, netlist)
    live = free_point(condition, folder, ["v(vref)", "v(xdut.z)"])
    check_live(live["v(vref)"], f"{condition.name}, free operating point")
    vz = live["v(xdut.z)"]

    # force z, first at the free point, then downwards from FORCE_TOP
    vectors = ["v(xdut.z)", "i(vforce)", "v(vref)", "v(xdut.mi)", SWITCH]
    body = [
        f"vforce xdut.z 0 dc {vz:.9f}",
        *saves(vectors),
        *control(
            "op",
            "wrdata check.txt i(vforce)",
            f"dc vforce {FORCE_TOP:g} 0 {-FORCE_STEP:g}",
            f"wrdata trap.txt {' '.join(vectors)}",
        ),
    ]
    run(deck(f"bandgap with z forced, {condition.name}", condition, body), folder, "trap.sp")
    check = point(folder / "check.txt", ["i(vforce)"])["i(vforce)"]
    if abs(check) > LIVE_CURRENT_LIMIT:
        raise StudyError(
            f"{condition.name}: z forced at the free point's {vz:.6f} V takes {1e9 * check:.3f} nA, "
            f"more than {1e9 * LIVE_CURRENT_LIMIT:g} nA, so the two decks differ"
        )
    table = read(folder / "trap.txt", ["v-sweep", *vectors])
    figures = trap_figures(table["v-sweep"], table["i(vforce)"], table[SWITCH], vz)
    return {"vz": vz, "vref": live["v(vref)"], "check_a": check, **figures}


def startup_run(condition, netlist, folder, devices):
    folder = fresh(folder, netlist)
    vectors = ["v(vref)", "v(xdut.z)", SWITCH, *q3_vectors(devices)]
    live = free_point(condition, folder, vectors, ["wrdata nodes.txt all"])
    check_live(live["v(vref)"], f"{condition.name} with the start-up")
    nodes = nodeset_of(folder / "nodes.txt")
    settings = [f"v({name})={value:.9g}" for name, value in nodes.items()]
    bare = without_startup(netlist)

    # the same circuit without the start-up, from a nodeset of the live point
    held = fresh(Path(folder) / "nodeset", bare)
    body = [*(f".nodeset {' '.join(part)}" for part in groups(settings, 6)), *control("op", "wrdata bare.txt v(vref) v(xdut.z)")]
    run(deck(f"bandgap without its start-up from a nodeset of the live point, {condition.name}", condition, body), held, "bare.sp")
    nodeset_vref = point(held / "bare.txt", ["v(vref)"])["v(vref)"]

    # and in a transient from the same node voltages, which the nodeset does not always hold
    started = fresh(Path(folder) / "transient", bare)
    body = [
        *(f".ic {' '.join(part)}" for part in groups(settings, 6)),
        *control(f"tran {HOLD_STEP:g} {HOLD_TIME:g} uic", "wrdata hold.txt v(vref) v(xdut.z)"),
    ]
    run(deck(f"bandgap without its start-up in a transient from the live point, {condition.name}", condition, body), started, "hold.sp")
    table = read(started / "hold.txt", ["time", "v(vref)"])
    held_vref, drift = settled(table["time"], table["v(vref)"])
    check_live(held_vref, f"{condition.name} without the start-up, transient")
    return {
        "vref": live["v(vref)"],
        "vref_nodeset": nodeset_vref,
        "vref_transient": held_vref,
        "drift_v": drift,
        "switch_a": live[SWITCH],
        "iq3_a": sum(live[name] for name in q3_vectors(devices)),
        "nodes": len(nodes),
    }


def settled(times, values, length=HOLD_TIME, window=HOLD_WINDOW, limit=HOLD_DRIFT):
    """Return the last value of a transient and its largest departure over the last window, failing when it drifts."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 2 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise StudyError("the transient holds fewer than two points, unequal columns or a value that is not finite")
    if times[-1] < length * (1 - 1e-9):
        raise StudyError(f"the transient stops at {1e6 * times[-1]:g} us, short of {1e6 * length:g} us")
    tail = values[times >= times[-1] - window]
    drift = float(np.max(np.abs(tail - values[-1])))
    if drift > limit:
        raise StudyError(f"VREF moves by {1e6 * drift:.2f} uV over the last {1e6 * window:g} us, more than {1e6 * limit:g} uV")
    return float(values[-1]), drift


def groups(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def nodeset_of(path):
    """Return {node: volts} of a wrdata file of every vector, keeping the plain nets outside the start-up."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise StudyError(f"{path} is not one row of named vectors")
    nodes = {}
    for name, text in zip(lines[0][1:], lines[1][1:]):
        if not NODE_NAME.match(name) or name.startswith("xdut.xstartup."):
            continue
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}: {name} holds {text!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}: {name} is not finite")
        nodes[name] = value
    if "xdut.z" not in nodes:
        raise StudyError(f"{path} holds no voltage of z")
    return nodes


def psrr_run(condition, netlist, folder):
    folder = fresh(folder, netlist)
    start, stop = PSRR_BAND
    body = control(
        "op",
        "wrdata op.txt v(vref)",
        f"ac dec {PSRR_POINTS} {start:g} {stop:g}",
        "let gain = mag(v(vref)) / mag(v(vdd))",
        "wrdata ac.txt gain",
    )
    run(deck(f"bandgap supply rejection, {condition.name}", condition, body, ac=True), folder, "ac.sp")
    check_live(point(folder / "op.txt", ["v(vref)"])["v(vref)"], f"{condition.name}, operating point")
    table = read(folder / "ac.txt", ["frequency", "gain"])
    return {"frequency": table["frequency"], **psrr_figures(table["frequency"], table["gain"])}


def guarded(function, *arguments):
    """Run one study run and return its figures or its error, so that a pool reports every run."""
    try:
        return {"figures": function(*arguments), "error": None}
    except (StudyError, SpiceError, FigureError, OSError) as error:
        return {"figures": None, "error": str(error)}


def run_all(tasks, jobs, study):
    """Run {label: (function, arguments)} with jobs worker processes; return {label: result}."""
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(guarded, function, *arguments): label for label, (function, arguments) in tasks.items()}
        for future in as_completed(futures):
            label = futures[future]
            results[label] = result = future.result()
            state = f"failed: {result['error'].splitlines()[0]}" if result["error"] else "done"
            print(f"{study}: {label} {state}", flush=True)
    return {label: results[label] for label in tasks}


def corner_conditions(temperatures=CORNER_TEMPERATURES):
    conditions = []
    for corner, (*libraries, vdd) in CORNERS.items():
        for temp_c in temperatures:
            conditions.append(Condition(f"{corner}_t{temp_c:+04d}", tuple(libraries), vdd, temp_c))
    return conditions


def sample_conditions(prefix, seed, count, temp_c):
    *libraries, vdd = MISMATCH
    return [
        Condition(f"{prefix}{index:03d}", tuple(libraries), vdd, temp_c, sample_seed(seed, index))
        for index in range(count)
    ]


# reports


def fmt_z(value):
    return "none" if value is None else f"{value:.2f} V"


def report_failures(results, study):
    failed = {label: result["error"] for label, result in results.items() if result["error"]}
    for label, error in failed.items():
        print(f"{study}: FAILED {label}: {error}")
    return bool(failed)


def trap_study(netlist, devices, design, options):
    conditions = corner_conditions()
    conditions += sample_conditions("ss_cold_mismatch_", options.seed, options.count, -40)
    folder = options.runs / "trap"
    print(f"trap: {len(conditions)} runs in {folder}, z forced from {FORCE_TOP:g} V down to 0 in {1e3 * FORCE_STEP:g} mV steps", flush=True)
    tasks = {condition.name: (trap_run, (condition, netlist, folder / condition.name)) for condition in conditions}
    results = run_all(tasks, options.jobs, "trap")

    # table
    print(f"trap: least net current into z over 0 V to VZ - {1e3 * TRAP_MARGIN:g} mV must be positive")
    print(f"{'run':<26} {'seed':>8} {'VZ V':>8} {'VREF V':>8} {'least uA':>9} {'at V':>6} {'switch on to':>13} {'check pA':>9}")
    missed = []
    for condition in conditions:
        figures = results[condition.name]["figures"]
        if figures is None:
            continue
        seed = condition.seed if condition.seed is not None else "-"
        print(
            f"{condition.name:<26} {seed:>8} {figures['vz']:8.4f} {figures['vref']:8.4f} {1e6 * figures['least_a']:9.3f} "
            f"{figures['least_at_v']:6.2f} {fmt_z(figures['switch_top_v']):>13} {1e12 * figures['check_a']:9.3f}"
        )
        if not figures["positive"]:
            missed.append(condition.name)
    done = [result["figures"] for result in results.values() if result["figures"]]
    if done:
        least = min(done, key=lambda figures: figures["least_a"])
        print(f"trap: least over every run {1e6 * least['least_a']:.3f} uA at {least['least_at_v']:.2f} V")
    if missed:
        print(f"trap: MISSED, the net current into z is not positive in {', '.join(missed)}")
    failed = report_failures(results, "trap")
    return 1 if failed or missed else 0


def startup_study(netlist, devices, design, options):
    conditions = corner_conditions()
    folder = options.runs / "startup_off"
    ratio = divider_ratio(design)
    print(
        f"startup_off: {len(conditions)} runs in {folder}; without the start-up from a nodeset of the live point, and in a "
        f"{1e6 * HOLD_TIME:g} us transient from the same node voltages (.ic, uic); hand figure {ratio:.4f} x k x I x "
        f"{Z_FACTOR} VT / IQ3 with k = {design.feed_ratio}",
        flush=True,
    )
    tasks = {condition.name: (startup_run, (condition, netlist, folder / condition.name, devices)) for condition in conditions}
    results = run_all(tasks, options.jobs, "startup_off")

    print(
        f"{'run':<14} {'VREF V':>10} {'nodeset V':>10} {'shift mV':>10} {'transient V':>11} {'shift mV':>10} {'drift uV':>8} "
        f"{'switch A':>10} {'IQ3 uA':>7} {'Z kohm':>7} {'hand mV':>10}"
    )
    missed = []
    dead = []
    for condition in conditions:
        figures = results[condition.name]["figures"]
        if figures is None:
            continue
        low, high = LIVE_WINDOW
        live = low <= figures["vref_nodeset"] <= high
        shifts = []
        if live:
            shifts.append(startup_shift(figures["vref"], figures["vref_nodeset"]))
        else:
            dead.append(f"{condition.name} ({figures['vref_nodeset']:.4f} V)")
        shifts.append(startup_shift(figures["vref"], figures["vref_transient"]))
        hand = hand_shift_mv(figures["switch_a"], design.feed_ratio, ratio, figures["iq3_a"], condition.temp_c)
        impedance = Z_FACTOR * thermal_voltage(condition.temp_c) / figures["iq3_a"]
        nodeset_shift = f"{shifts[0][0]:10.6f}" if live else f"{'dead':>10}"
        print(
            f"{condition.name:<14} {figures['vref']:10.6f} {figures['vref_nodeset']:10.6f} {nodeset_shift} "
            f"{figures['vref_transient']:11.6f} {shifts[-1][0]:10.6f} {1e6 * figures['drift_v']:8.4f} "
            f"{figures['switch_a']:10.3e} {1e6 * figures['iq3_a']:7.3f} {1e-3 * impedance:7.2f} {hand:10.3e}"
        )
        if not all(met for _, met in shifts):
            missed.append(f"{condition.name} ({', '.join(f'{shift:.4f}' for shift, _ in shifts)} mV)")
    print(f"startup_off: shift is VREF with the start-up minus VREF without it; the nodeset held {len(tasks) - len(dead) - sum(bool(result['error']) for result in results.values())} of {len(tasks)} points")
    if dead:
        print(f"startup_off: DEAD, the nodeset run without the start-up fell off the live point in {', '.join(dead)}")
    if missed:
        print(f"startup_off: MISSED, VREF moves by {STARTUP_LIMIT_MV:g} mV or more in {', '.join(missed)}")
    failed = report_failures(results, "startup_off")
    return 1 if failed or missed or dead else 0


def vce_text(vce):
    return " ".join(f"{device} {value:.3f}@{temp:g}" for device, (value, temp) in vce.items())


def q2_study(netlist, devices, design, options):
    lifted = with_q2_lift(netlist)
    base, emitter = HBT_ROLES["q2"][1:]
    folder = options.runs / "q2_collector"
    variants = {"base": (netlist, devices), "lift": (lifted, hbt_nets(lifted, {**HBT_ROLES, "q2": ("y2", base, emitter)}))}
    tasks = {}
    for corner, (*libraries, vdd) in CORNERS.items():
        condition = Condition(corner, tuple(libraries), vdd, -40)
        for variant, (text, nets) in variants.items():
            tasks[f"{corner}_{variant}"] = (sweep_run, (condition, text, folder / f"{corner}_{variant}", nets))
    print(f"q2_collector: {len(tasks)} sweeps in {folder}; lift: Q2's collectors on y2, {LIFT_V:g} V from y2 (plus) to y", flush=True)
    results = run_all(tasks, options.jobs, "q2_collector")

    print(f"{'corner':<8} {'variant':<7} {'VREF 27 C':>10} {'TC ppm/C':>9} {'Q2 VCE V@C':>14}  least VCE of every HBT (V@C)")
    for label in tasks:
        figures = results[label]["figures"]
        if figures is None:
            continue
        corner, variant = label.rsplit("_", 1)
        value, temp = figures["vce_min"]["q2"]
        print(f"{corner:<8} {variant:<7} {figures['vref']:10.6f} {figures['tc_ppm']:9.3f} {value:8.3f}@{temp:<5g}  {vce_text(figures['vce_min'])}")
    return 1 if report_failures(results, "q2_collector") else 0


def mismatch_study(netlist, devices, design, options):
    folder = options.runs / "mismatch"
    sets = {
        "cold": (sample_conditions("cold_", options.seed, options.count, -40), -40),
        "hot": (sample_conditions("hot_", options.seed, options.count, 125), 125),
    }
    tasks = {}
    for name, (conditions, start_c) in sets.items():
        for condition in conditions:
            tasks[condition.name] = (sweep_run, (condition, netlist, folder / name / condition.name, devices, start_c))
    print(
        f"mismatch: {len(tasks)} samples in {folder} on {', '.join(MISMATCH[:3])} at {MISMATCH[4]:g} V, seed {options.seed}; "
        "the cold set starts at -40 C and sweeps up, the hot set starts at 125 C and sweeps down, and both draw the same circuits",
        flush=True,
    )
    results = run_all(tasks, options.jobs, "mismatch")

    print(f"{'set':<5} {'n':>3} {'27 C mean V':>11} {'sigma mV':>8} {'-40 C mean':>10} {'sigma':>6} {'125 C mean':>10} {'sigma':>6} {'worst TC':>8} {'least IQ3 uA':>14}  least VCE of every HBT (V, sample)")
    sweeps = {}
    for name, (conditions, _) in sets.items():
        figures = [(condition, results[condition.name]["figures"]) for condition in conditions if results[condition.name]["figures"]]
        if len(figures) < 2:
            print(f"{name:<5} {len(figures):>3} too few samples finished")
            continue
        sweeps[name] = {condition.name.split("_", 1)[1]: item["sweep"] for condition, item in figures}
        room, cold, hot = (spread([item[key] for _, item in figures]) for key in ("vref", "vref_cold", "vref_hot"))
        worst = max(figures, key=lambda pair: pair[1]["tc_ppm"])
        names = [condition.name for condition, _ in figures]
        iq3, at = least_of([item["iq3_min"][0] for _, item in figures], names)
        vce = [f"{device} {value:.3f} ({where})" for device in devices
               for value, where in [least_of([item["vce_min"][device][0] for _, item in figures], names)]]
        print(
            f"{name:<5} {len(figures):>3} {room[0]:11.5f} {1e3 * room[1]:8.3f} {cold[0]:10.5f} {1e3 * cold[1]:6.3f} "
            f"{hot[0]:10.5f} {1e3 * hot[1]:6.3f} {worst[1]['tc_ppm']:8.2f} {1e6 * iq3:7.3f} {at}  {', '.join(vce)}"
        )
        print(f"mismatch: {name} worst TC in {worst[0].name}")

    # the same circuit reached from either end of the sweep
    if len(sweeps) == 2:
        common = sorted(set(sweeps["cold"]) & set(sweeps["hot"]))
        if common:
            gaps = {key: max(abs(sweeps["cold"][key][temp] - sweeps["hot"][key][temp]) for temp in sweeps["cold"][key]) for key in common}
            largest = max(gaps, key=gaps.get)
            print(f"mismatch: the sweeps up and down of the same sample differ by at most {1e3 * gaps[largest]:.4f} mV in VREF (sample {largest}, {len(common)} samples compared)")
    print("mismatch: every sample that finished is live at every point of its sweep and at 27 C")
    return 1 if report_failures(results, "mismatch") else 0


def feed_study(netlist, devices, design, options):
    folder = options.runs / "feed"
    tasks = {}
    for corner, (*libraries, vdd) in CORNERS.items():
        condition = Condition(corner, tuple(libraries), vdd, -40)
        for scale in FEED_SCALES:
            text = netlist if scale == 1.0 else with_mirror_width(netlist, round(4 * scale, 6), design.feed_ratio)
            tasks[f"{corner}_x{scale:g}"] = (sweep_run, (condition, text, folder / f"{corner}_x{scale:g}", devices))
    widths = ", ".join(f"{4 * scale:g} um" for scale in FEED_SCALES)
    print(f"feed: {len(tasks)} sweeps in {folder}; the {design.feed_ratio} output units XMO_* of the mirror at w = {widths} (input 4 um)", flush=True)
    results = run_all(tasks, options.jobs, "feed")

    print(f"{'corner':<8} {'scale':>5} {'w um':>5} {'VREF 27 C':>10} {'TC ppm/C':>9} {'least IQ3 uA':>14}")
    for label in tasks:
        figures = results[label]["figures"]
        if figures is None:
            continue
        corner, scale = label.rsplit("_x", 1)
        iq3, temp = figures["iq3_min"]
        print(f"{corner:<8} {float(scale):5.1f} {4 * float(scale):5.1f} {figures['vref']:10.6f} {figures['tc_ppm']:9.3f} {1e6 * iq3:7.3f}@{temp:g}")
    return 1 if report_failures(results, "feed") else 0


def psrr_study(netlist, devices, design, options):
    folder = options.runs / "psrr"
    tasks = {}
    for corner, temp_c in PSRR_CONDITIONS:
        *libraries, vdd = CORNERS[corner]
        condition = Condition(f"{corner}_t{temp_c:+04d}", tuple(libraries), vdd, temp_c)
        for variant, groups_ in PSRR_VARIANTS.items():
            text = with_decoupling(netlist, groups_) if groups_ else netlist
            tasks[f"{corner}_{variant}"] = (psrr_run, (condition, text, folder / f"{corner}_{variant}"))
    print(
        f"psrr: {len(tasks)} ac runs in {folder}, {PSRR_POINTS} points per decade from {PSRR_BAND[0]:g} Hz to {PSRR_BAND[1]:g} Hz; "
        f"variants none, mi ({DECOUPLING_UNITS} cap_cmim {DECOUPLING_SIZE} from mi to vdd), z (from z to vss), both",
        flush=True,
    )
    results = run_all(tasks, options.jobs, "psrr")

    print(f"{'curve':<14} {'1 kHz dB':>9} {'least dB':>9} {'at Hz':>10}")
    curves = {}
    for label in tasks:
        figures = results[label]["figures"]
        if figures is None:
            continue
        curves[label] = figures
        print(f"{label:<14} {figures['spot_db']:9.2f} {figures['least_db']:9.2f} {figures['least_hz']:10.4g}")
    if curves:
        write_psrr(curves, folder)
    return 1 if report_failures(results, "psrr") else 0


def write_psrr(curves, folder):
    """Write the curves as a CSV and, when matplotlib is installed, as a PNG plot."""
    frequencies = [figures["frequency"] for figures in curves.values()]
    if any(len(values) != len(frequencies[0]) or not np.allclose(values, frequencies[0], rtol=1e-9) for values in frequencies):
        raise StudyError("the ac runs do not share their frequencies")
    table = Path(folder) / "psrr.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", *(f"{label}_db" for label in curves)])
        for index, frequency in enumerate(frequencies[0]):
            writer.writerow([f"{frequency:.6g}", *(f"{figures['psrr_db'][index]:.4f}" for figures in curves.values())])
    print(f"psrr: wrote {table}")
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("psrr: matplotlib is not installed in .venv, so no plot was drawn; the CSV holds the curves")
        return
    figure, axes = pyplot.subplots(figsize=(8, 5))
    colours = {variant: f"C{index}" for index, variant in enumerate(PSRR_VARIANTS)}
    for label, figures in curves.items():
        corner, variant = label.rsplit("_", 1)
        style = "-" if corner == PSRR_CONDITIONS[0][0] else "--"
        axes.semilogx(figures["frequency"], figures["psrr_db"], style, color=colours[variant], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("band-gap supply rejection, schematic with and without cap_cmim decoupling")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    plot = Path(folder) / "psrr.png"
    figure.savefig(plot, dpi=120)
    print(f"psrr: wrote {plot}")


STUDIES = {
    "trap": trap_study,
    "startup_off": startup_study,
    "q2_collector": q2_study,
    "mismatch": mismatch_study,
    "feed": feed_study,
    "psrr": psrr_study,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cistern.bandgap.schematic_study",
        description="Studies of the band-gap schematic on the kit's models, outside CI.",
    )
    parser.add_argument("study", choices=list(STUDIES))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=1, help="worker processes, one ngspice run each")
    parser.add_argument("--seed", type=int, help="seed of the mismatch samples; sample i draws with S * %d + i + 1" % MAX_SAMPLES)
    parser.add_argument("--count", type=int, help="mismatch samples of each set")
    options = parser.parse_args(arguments)

    # check the arguments
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, got {options.jobs}")
    if options.study in ("trap", "mismatch"):
        if options.seed is None or options.count is None:
            parser.error(f"{options.study} needs --seed and --count")
        if not 2 <= options.count <= MAX_SAMPLES:
            parser.error(f"--count must lie from 2 to {MAX_SAMPLES}, got {options.count}")
        if options.seed < 0 or sample_seed(options.seed, options.count - 1) > SEED_LIMIT:
            parser.error(f"--seed must lie from 0 to {(SEED_LIMIT - options.count) // MAX_SAMPLES} for {options.count} samples")
    elif options.seed is not None or options.count is not None:
        parser.error(f"--seed and --count belong to trap and mismatch, not to {options.study}")

    # read the schematic without its decoupling
    try:
        design = read_design(options.design)
        netlist, removed = without_decoupling(options.netlist.read_text())
        devices = hbt_nets(netlist)
    except (OSError, SizingError, StudyError) as error:
        print(f"schematic_study: error: {error}", file=sys.stderr)
        return 1
    print(f"schematic_study: {options.study} on {options.netlist}, {removed} cap_cmim lines removed for the study", flush=True)

    try:
        return STUDIES[options.study](netlist, devices, design, options)
    except (StudyError, FigureError, BrokenProcessPool) as error:
        print(f"schematic_study: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
