# Core check on the kit's models

import argparse
import math
import sys
from pathlib import Path

from cistern.bandgap.sizing import (
    CASCODE_FINGERS,
    CASCODE_LENGTH,
    CASCODE_WIDTH,
    CORNERS,
    IDD_LIMIT_UA,
    SIGMA_BUDGET_MV,
    TC_LIMIT_PPM,
    SizingError,
    read_design,
)
from cistern.figures import box_tc_ppm
from cistern.spice import SpiceError, read_table, run_deck

# Corner sections of the MOS, HBT and resistor libraries, and the supply of each corner
LIBRARIES = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", 3.3),
    "ss_cold": ("mos_ss", "hbt_wcs", "res_wcs", 3.0),
    "ff_hot": ("mos_ff", "hbt_bcs", "res_bcs", 3.6),
}
SWEEP = (-40, 125, 5)
# The mirror input of the HV PMOS feed sits about one VSG below the supply
MIRROR_DROP = 0.8
# Solver options, tried in this order. The operating point fails to converge at a few
# temperatures with one set and converges with the next, so each run tries them in turn.
SOLVER_OPTIONS = (
    "gmin=1e-15 abstol=1e-14 reltol=1e-6 vntol=1e-9",
    "gmin=1e-14 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=1000",
    "gmin=1e-15 abstol=1e-14 reltol=1e-5 vntol=1e-8",
)
# Ideal start-up of the study: 1 uA into z at a low rail, 9 fA at 2.07 V
STARTUP_CURRENT = 1e-6
STARTUP_KNEE = 1.7
STARTUP_SLOPE = 0.02
# A point is live when VREF lies in this window (design review S1)
LIVE_WINDOW = (1.10, 1.35)
# Budgets of the architecture for the core
IQ3_BUDGET_UA = 3.0
VCE_FLOOR = 0.4
VCE_CEILING = 1.5

# Limits of the specification that this check reports against
VREF_ROW = (1.15, 1.30)

RUNS = Path("build") / "core_bench"
# Self-heating off: at under 0.2 uW a unit warms by about 2 mK, and with the thermal node
# the operating point diverges at some temperatures (NaN in the temperature limiter)
NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"
SELF_HEATING_OFF = "selft=0"
VECTORS = ("v(z)", "v(vref)", "v(b0)", "v(y)", "v(x)", "v(t)", "v(c3q)", "i(vq3)", "i(vmi)")


class BenchError(RuntimeError):
    pass


def microns(value):
    return f"{value * 1e6:.3f}u"


def segment_lengths(resistor):
    """Return the length of every segment of a resistor, the trimmed one last."""
    return [resistor.length] * resistor.segments + ([resistor.trim] if resistor.trim else [])


def chain(name, first, last, resistor, taps=None):
    """Return the lines of a resistor's segments in series from first to last.

    taps maps a count of segments from first to the node name placed after them.
    """
    lengths = segment_lengths(resistor)
    taps = taps or {}
    lines = []
    node = first
    for index, length in enumerate(lengths, 1):
        following = last if index == len(lengths) else taps.get(index, f"{name}_{index}")
        lines.append(f"X{name.upper()}_{index} {node} {following} sub {resistor.material} w={microns(resistor.width)} l={microns(length)}")
        node = following
    return lines


def core_lines(design, self_heating=False):
    """Return the netlist lines of the core: every npn unit and resistor segment its own instance."""
    npn = NPN if self_heating else f"{NPN} {SELF_HEATING_OFF}"
    lines = ["* npn13G2 arrays, one instance per unit"]
    terminals = {
        "q1": "b0 b0 0",
        "q5": "a a b0",
        "q2": "y b0 e2",
        "q4": "x b4 y",
        "q3": "c3q y 0",
        "q2r": "cr b0 er",
    }
    for device, nodes in terminals.items():
        for index in range(1, design.units[device] + 1):
            lines.append(f"X{device.upper()}_{index} {nodes} sub {npn}")

    # core resistors and divider, each segment its own instance
    lines.append("* resistor segments")
    r2 = design.r2
    lines += chain("r1", "z", "a", design.r1)
    lines += chain("r2", "x", "z", r2, {design.tap_segments: "t"})
    lines += chain("r3", "e2", "0", design.r3)
    lines += chain("r4", "x", "b4", design.r4)
    lines += chain("r3r", "er", "0", design.r3r)
    lines += chain("ru", "z", "vref", design.upper)
    lines += chain("rl", "vref", "0", design.lower)

    # cascodes
    cascode = f"sg13_hv_nmos w={microns(CASCODE_WIDTH)} l={microns(CASCODE_LENGTH)} ng={CASCODE_FINGERS}"
    lines.append("* cascodes")
    lines.append("vq3 c3 c3q dc 0")
    lines.append(f"XMN1 z t c3 sub {cascode}")
    lines.append(f"XMN2 mi t cr sub {cascode}")
    return lines


def groups(items, size):
    """Return the items in lists of at most size, to keep deck lines short."""
    items = list(items)
    return [items[start:start + size] for start in range(0, len(items), size)]


def deck(design, corner, temp_c, nodeset, options=None, self_heating=False):
    """Return the ngspice deck of the core at one corner and temperature.

    The feed is a copy of the replica's collector current, k times, into z. The zero state is
    stable without a start-up circuit, and a dc sweep of temperature falls into it between
    points even from a live start. Each temperature is therefore its own run, with an ideal
    start-up current and a nodeset from the sizing's solution at that point.
    """
    if corner not in LIBRARIES:
        raise BenchError(f"unknown corner {corner!r}, the corners are {', '.join(LIBRARIES)}")
    mos, hbt, res, vdd = LIBRARIES[corner]
    lines = [
        f"beta-stabilized core on the kit's models, {corner} at {temp_c:g} C",
        "",
        "* models",
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}",
        "",
        "* options",
        f".temp {temp_c:g}",
        f".options {options or SOLVER_OPTIONS[0]}",
        "",
        "* sources",
        "vsub sub 0 dc 0",
        f"vmi mi 0 dc {vdd - MIRROR_DROP:g}",
        "* feed: an ideal copy of the replica's collector current into z, for this study only",
        f"ffeed z 0 vmi {design.feed_ratio}",
        "* start-up: an ideal current into z that fades out above 1.7 V, below 10 fA at the live point",
        f"bstart 0 z i = {STARTUP_CURRENT:g} / (1 + exp((v(z) - {STARTUP_KNEE:g}) / {STARTUP_SLOPE:g}))",
        "",
        "* device under test",
    ]
    lines += core_lines(design, self_heating)
    lines += [
        "",
        *(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in part) for part in groups(nodeset.items(), 8)),
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        f"wrdata point.txt {' '.join(VECTORS)}",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def chain_voltages(name, first, last, resistor, taps=None):
    """Return the voltages of a chain's inner nodes, placed by length between its two ends."""
    lengths = segment_lengths(resistor)
    taps = taps or {}
    total = sum(lengths)
    voltages = {}
    along = 0.0
    for index, length in enumerate(lengths[:-1], 1):
        along += length
        voltages[taps.get(index, f"{name}_{index}")] = first + (last - first) * along / total
    return voltages


def nodeset_for(design, corner, temp_c, tables):
    """Return node voltages from the sizing's own solution, to steer the operating point.

    Every inner node of the resistor chains gets a guess too. With only the main nodes
    set, the solver starts the chains at 0 V, pushes the resistor models past their
    voltage limits and can spend minutes in gmin stepping.
    """
    from cistern.bandgap.sizing import Cell

    point = Cell(design, *tables, corner, temp_c).solve()
    vz, vx, vb0 = point["vz"], point["vx"], point["vb0"]
    ve2 = point["dvbe"]
    ver = point["ic2r"] / point["ic2"] * ve2 * design.r3r.segments / design.r3.segments
    va = 2 * vb0
    nodes = {"z": vz, "vref": point["vref"], "b0": vb0, "y": point["vy"], "x": vx, "t": point["vt"],
             "a": va, "e2": ve2, "er": ver, "b4": vx}

    # inner nodes of every chain
    nodes.update(chain_voltages("r1", vz, va, design.r1))
    nodes.update(chain_voltages("r2", vx, vz, design.r2, {design.tap_segments: "t"}))
    nodes.update(chain_voltages("r3", ve2, 0.0, design.r3))
    nodes.update(chain_voltages("r4", vx, vx, design.r4))
    nodes.update(chain_voltages("r3r", ver, 0.0, design.r3r))
    nodes.update(chain_voltages("ru", vz, point["vref"], design.upper))
    nodes.update(chain_voltages("rl", point["vref"], 0.0, design.lower))
    return nodes


def figures_of(table, feed_ratio, corner):
    """Return the figures of one corner from its sweep columns, failing on a dead point."""
    temps = list(table["temp-sweep"])
    if len(temps) < 2:
        raise BenchError(f"{corner}: the sweep holds {len(temps)} points")
    vref = list(table["v(vref)"])
    low, high = LIVE_WINDOW
    dead = [f"{temp:g} C ({value:.4f} V)" for temp, value in zip(temps, vref) if not low <= value <= high]
    if dead:
        raise BenchError(f"{corner}: VREF leaves {low} to {high} V at " + ", ".join(dead))
    replica = [-value for value in table["i(vmi)"]]
    if min(replica) <= 0:
        raise BenchError(f"{corner}: the replica carries no current")
    # i(vq3) runs from MN1's source into Q3's collector, and i(vmi) out of the mirror input
    iq3 = list(table["i(vq3)"])
    if min(iq3) <= 0:
        raise BenchError(f"{corner}: Q3 carries no current")
    room = temps.index(27.0) if 27.0 in temps else None
    if room is None:
        raise BenchError(f"{corner}: the sweep has no point at 27 C")
    return {
        "vz_v": table["v(z)"][room],
        "vref_v": vref[room],
        "tc_ppm": box_tc_ppm(temps, vref),
        "idd_max_ua": 1e6 * (feed_ratio + 1) * max(replica),
        "iq3_min_ua": 1e6 * min(iq3),
        "vce3_min_v": min(table["v(c3q)"]),
        "vce3_max_v": max(table["v(c3q)"]),
        "tap_min_v": min(t - x for t, x in zip(table["v(t)"], table["v(x)"])),
    }


def temperatures():
    start, stop, step = SWEEP
    return sorted(set(range(start, stop + 1, step)) | {27})


def run_corner(design, corner, folder):
    """Run every temperature of one corner in its own folder and return the corner's figures."""
    from cistern.bandgap.characterise import load_npn, load_resistors

    folder = Path(folder)
    tables = (load_npn(), load_resistors())
    print(f"core_bench: {corner} in {folder}", flush=True)
    columns = {name: [] for name in ("temp-sweep", *VECTORS)}
    for temp_c in temperatures():
        run = folder / f"t{temp_c:+04d}"
        nodeset = nodeset_for(design, corner, temp_c, tables)
        failures = []
        for options in SOLVER_OPTIONS:
            try:
                run_deck(deck(design, corner, temp_c, nodeset, options), run, "core.sp")
                break
            except SpiceError as error:
                failures.append(f"{options}: {str(error).splitlines()[0]}")
        else:
            raise BenchError(f"{corner} at {temp_c} C does not converge:\n" + "\n".join(failures))
        if failures:
            print(f"core_bench: {corner} {temp_c} C converged with {options}", flush=True)
        try:
            point = read_table(run / "point.txt", list(VECTORS))
        except SpiceError as error:
            raise BenchError(str(error)) from None
        columns["temp-sweep"].append(float(temp_c))
        for name in VECTORS:
            if len(point[name]) != 1:
                raise BenchError(f"{run / 'point.txt'} holds {len(point[name])} rows, not one")
            columns[name].append(float(point[name][0]))
    return figures_of(columns, design.feed_ratio, corner)


def report(design, results):
    """Return report lines of each figure against its row or budget and the sizing's prediction."""
    lines = []
    for corner, figures in results.items():
        predicted = design.figures[corner]
        lines.append(
            f"{corner}: VZ {figures['vz_v']:.4f} V (sizing {predicted['vz_v']:.4f}), "
            f"VREF {figures['vref_v']:.4f} V (sizing {predicted['vref_v']:.4f}, row vref {VREF_ROW[0]} to {VREF_ROW[1]} V at tt), "
            f"TC {figures['tc_ppm']:.2f} ppm/C (sizing {predicted['tc_ppm']:.2f}, row tc below {TC_LIMIT_PPM:g})"
        )
        lines.append(
            f"{corner}: idd max {figures['idd_max_ua']:.2f} uA (sizing {predicted['idd_max_ua']:.2f}, row idd below "
            f"{IDD_LIMIT_UA:g}), Q3 least {figures['iq3_min_ua']:.3f} uA (sizing {predicted['iq3_min_ua']:.3f}, "
            f"budget {IQ3_BUDGET_UA:g} at 27 C), Q3 VCE {figures['vce3_min_v']:.3f} to {figures['vce3_max_v']:.3f} V "
            f"(budget {VCE_FLOOR} to {VCE_CEILING}), tap above x at least {figures['tap_min_v']:.3f} V"
        )
    sigma = design.figures["mismatch"]["vref_sigma_mv"]
    lines.append(f"mismatch: VREF sigma {sigma:.2f} mV from the kit's mismatch terms (budget {SIGMA_BUDGET_MV:g} mV, row vref_sigma below 10 mV)")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cistern.bandgap.core_bench",
        description="Run the sized core on the kit's models at the three corners and compare it with the sizing.",
    )
    parser.add_argument("--design", type=Path, default=Path("cells") / "bandgap_design.toml")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(LIBRARIES))
    options = parser.parse_args(arguments)

    try:
        design = read_design(options.design)
        results = {}
        for corner in options.corner or list(CORNERS):
            results[corner] = run_corner(design, corner, options.runs / corner)
    except (BenchError, SizingError, SpiceError) as error:
        print(f"core_bench: error: {error}", file=sys.stderr)
        return 1
    for line in report(design, results):
        print(f"core_bench: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
