# Core check on the kit's models

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from cistern.bandgap.sizing import (
    CASCODE_FINGERS,
    CASCODE_LENGTH,
    CASCODE_WIDTH,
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
    # crossing of the HBT's fast section with the resistors' slow one, MOS typical at 3.3 V
    "bcs_wcs": ("mos_tt", "hbt_bcs", "res_wcs", 3.3),
}
# Mismatch sections of the typical corner, for the Monte Carlo samples
MISMATCH_LIBRARIES = ("mos_tt_mismatch", "hbt_typ_mismatch", "res_typ_mismatch", 3.3)
SWEEP = (-40, 125, 5)
# The mirror input of the HV PMOS feed sits about one VSG below the supply
MIRROR_DROP = 0.8
# Solver options, tried in this order. The operating point fails to converge at a few
# temperatures with one set and converges with the next, so each run tries them in turn.
# ff_hot at 20 C of the 9 uA design converges with the fourth set only, and there it gives
# the same VREF within 1 uV as a run with abstol=1e-13. One Monte Carlo sample at 125 C
# converged with the fifth alone, and without its nodeset to the same VREF within 2 uV.
SOLVER_OPTIONS = (
    "gmin=1e-15 abstol=1e-14 reltol=1e-6 vntol=1e-9",
    "gmin=1e-14 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=1000",
    "gmin=1e-15 abstol=1e-14 reltol=1e-5 vntol=1e-8",
    "gmin=1e-13 abstol=1e-14 reltol=1e-6 vntol=1e-9",
    "gmin=1e-15 abstol=1e-13 reltol=1e-5 vntol=1e-8",
)
# Flags of the transient fallback (first iteration, gmin and source stepping on), its step,
# its simulated time and no supply ramp
OPTRAN = "1 1 1 100n 1u 0"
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
# The npn13G2 model card's VCE range starts here
MODEL_VCE_MIN = 0.4

# Limits of the specification that this check reports against
VREF_ROW = (1.15, 1.30)
# Sizing figures of each corner that the report compares with
PREDICTED = ("vz_v", "vref_v", "tc_ppm", "idd_max_ua", "iq3_min_ua", "vce3_min_v", "vce3_max_v", "tap_min_v", "vce2_min_v")

RUNS = Path("build") / "core_bench"
# Self-heating off: at under 0.2 uW a unit warms by about 2 mK, and with the thermal node
# the operating point diverges at some temperatures (NaN in the temperature limiter)
NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"
SELF_HEATING_OFF = "selft=0"
# Collector, base and emitter of every HBT
TERMINALS = {
    "q1": ("b0", "b0", "0"),
    "q5": ("a", "a", "b0"),
    "q2": ("y", "b0", "e2"),
    "q4": ("x", "b4", "y"),
    "q3": ("c3q", "y", "0"),
    "q2r": ("cr", "b0", "er"),
}
VECTORS = (
    "v(z)", "v(vref)", "v(b0)", "v(y)", "v(x)", "v(t)", "v(c3q)", "v(a)", "v(e2)", "v(cr)", "v(er)",
    "i(vq3)", "i(vmi)",
)

# Monte Carlo seeds. Sample i of a run with seed S draws with S * MAX_SAMPLES + i + 1, so the
# samples of different runs never share a draw. ngspice keeps the seed in 32 bits.
MAX_SAMPLES = 100000
SEED_LIMIT = 2**31 - 1
# A sample sigma within this share of the sizing's estimate agrees with it
SIGMA_TOLERANCE = 0.15
# Area vectors per wrdata line of a sample deck
AREA_GROUP = 40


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
    for device, nodes in TERMINALS.items():
        for index in range(1, design.units[device] + 1):
            lines.append(f"X{device.upper()}_{index} {' '.join(nodes)} sub {npn}")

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
    title = f"beta-stabilized core on the kit's models, {corner} at {temp_c:g} C"
    return netlist(design, title, LIBRARIES[corner], temp_c, nodeset, options, self_heating)


def sample_deck(design, temp_c, nodeset, seed, options=None):
    """Return the deck of one Monte Carlo sample at tt on the kit's mismatch sections.

    Every npn13G2 unit and resistor segment draws its own mismatch from the seed. The deck
    also writes the area of every npn13G2 instance, to show that each drew its own.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or not 1 <= seed <= SEED_LIMIT:
        raise BenchError(f"the seed must be a whole number from 1 to {SEED_LIMIT}, got {seed!r}")
    title = f"beta-stabilized core on the kit's mismatch models, tt at {temp_c:g} C, seed {seed}"
    return netlist(design, title, MISMATCH_LIBRARIES, temp_c, nodeset, options, seed=seed)


def area_vectors(design):
    """Return the area vector of every npn13G2 instance of the core."""
    return [
        f"@q.x{device}_{index}.qnpn13g2[area]"
        for device in TERMINALS
        for index in range(1, design.units[device] + 1)
    ]


def netlist(design, title, libraries, temp_c, nodeset, options=None, self_heating=False, seed=None):
    mos, hbt, res, vdd = libraries
    lines = [
        title,
        "",
        "* models",
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}",
        "",
        "* options",
        f".temp {temp_c:g}",
        f".options {options or SOLVER_OPTIONS[0]}",
        *([f".options seed={seed}"] if seed is not None else []),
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
        # Cut ngspice's transient fallback for the operating point to 1 us of simulated time.
        # With its default 10 us one Monte Carlo sample at 125 C spent over 15 minutes there
        # before the next set of solver options could be tried.
        f"optran {OPTRAN}",
        "op",
        f"wrdata point.txt {' '.join(VECTORS)}",
    ]
    if seed is not None:
        lines += [
            f"wrdata areas_{number}.txt {' '.join(part)}"
            for number, part in enumerate(groups(area_vectors(design), AREA_GROUP), 1)
        ]
    lines += [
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


def node_column(table, node):
    return [0.0] * len(table["temp-sweep"]) if node == "0" else list(table[f"v({node})"])


def least_vce(table):
    """Return {device: {vce_v, temp_c}}, the least VCE of every HBT over a sweep and where it occurs."""
    temps = list(table["temp-sweep"])
    least = {}
    for device, (collector, _, emitter) in TERMINALS.items():
        vce = [c - e for c, e in zip(node_column(table, collector), node_column(table, emitter))]
        index = min(range(len(vce)), key=vce.__getitem__)
        least[device] = {"vce_v": vce[index], "temp_c": temps[index]}
    return least


def figures_of(table, feed_ratio, corner):
    """Return the figures of one corner from its sweep columns, failing on a dead point."""
    missing = [name for name in ("temp-sweep", *VECTORS) if name not in table]
    if missing:
        raise BenchError(f"{corner}: the sweep has no column {', '.join(missing)}")
    temps = list(table["temp-sweep"])
    short = [name for name in VECTORS if len(table[name]) != len(temps)]
    if short:
        raise BenchError(f"{corner}: the columns {', '.join(short)} do not hold one value per temperature")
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
        "vce_min": least_vce(table),
    }


def temperatures():
    start, stop, step = SWEEP
    return sorted(set(range(start, stop + 1, step)) | {27})


def solved_run(make_deck, folder, name):
    """Run a deck with each set of SOLVER_OPTIONS in turn and return the set that converged.

    The tables of an earlier run in the folder are removed first, so that a run which
    writes none fails instead of leaving the old values to be read.
    """
    folder = Path(folder)
    for table in folder.glob("*.txt"):
        table.unlink()
    failures = []
    for options in SOLVER_OPTIONS:
        try:
            run_deck(make_deck(options), folder, name)
            return options, failures
        except SpiceError as error:
            failures.append(f"{options}: {str(error).splitlines()[0]}")
    raise BenchError("it does not converge:\n" + "\n".join(failures))


def single_row(table, path):
    """Return {name: value} of a table of one operating point."""
    rows = {name: len(values) for name, values in table.items()}
    if set(rows.values()) != {1}:
        raise BenchError(f"{path} holds {max(rows.values())} rows, not one")
    return {name: float(values[0]) for name, values in table.items()}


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
        try:
            options, failures = solved_run(lambda options: deck(design, corner, temp_c, nodeset, options), run, "core.sp")
            point = single_row(read_table(run / "point.txt", list(VECTORS)), run / "point.txt")
        except BenchError as error:
            raise BenchError(f"{corner} at {temp_c} C: {error}") from None
        except SpiceError as error:
            raise BenchError(str(error)) from None
        if failures:
            print(f"core_bench: {corner} {temp_c} C converged with {options}", flush=True)
        columns["temp-sweep"].append(float(temp_c))
        for name in VECTORS:
            columns[name].append(point[name])
    return figures_of(columns, design.feed_ratio, corner)


def label(device):
    return device[0].upper() + device[1:]


def report(design, results):
    """Return report lines of each figure against its row or budget and the sizing's prediction."""
    lines = []
    for corner, figures in results.items():
        predicted = design.figures.get(corner)
        if predicted is None:
            raise BenchError(f"the design file holds no sizing figures for {corner}")
        missing = [name for name in PREDICTED if name not in predicted]
        if missing:
            raise BenchError(f"the design file's sizing figures for {corner} lack {', '.join(missing)}")
        lines.append(
            f"{corner}: VZ {figures['vz_v']:.4f} V (sizing {predicted['vz_v']:.4f}), "
            f"VREF {figures['vref_v']:.4f} V (sizing {predicted['vref_v']:.4f}, row vref {VREF_ROW[0]} to {VREF_ROW[1]} V at tt), "
            f"TC {figures['tc_ppm']:.2f} ppm/C (sizing {predicted['tc_ppm']:.2f}, row tc below {TC_LIMIT_PPM:g})"
        )
        lines.append(
            f"{corner}: idd max {figures['idd_max_ua']:.2f} uA (sizing {predicted['idd_max_ua']:.2f}, row idd below "
            f"{IDD_LIMIT_UA:g}), Q3 least {figures['iq3_min_ua']:.3f} uA (sizing {predicted['iq3_min_ua']:.3f}, "
            f"budget {IQ3_BUDGET_UA:g} at 27 C), Q3 VCE {figures['vce3_min_v']:.3f} to {figures['vce3_max_v']:.3f} V "
            f"(sizing {predicted['vce3_min_v']:.3f} to {predicted['vce3_max_v']:.3f}, budget {VCE_FLOOR} to {VCE_CEILING}), "
            f"tap above x at least {figures['tap_min_v']:.3f} V (sizing {predicted['tap_min_v']:.3f})"
        )

        # least VCE of every HBT, Q3 held to its budget above
        parts = []
        for device, least in figures["vce_min"].items():
            notes = [f"sizing {predicted['vce2_min_v']:.3f}"] if device == "q2" else []
            if device != "q3" and least["vce_v"] < MODEL_VCE_MIN:
                notes.append(f"below {MODEL_VCE_MIN} V, where the model card's range starts")
            part = f"{label(device)} {least['vce_v']:.3f} V at {least['temp_c']:g} C"
            parts.append(part + (f" ({', '.join(notes)})" if notes else ""))
        lines.append(f"{corner}: least VCE " + ", ".join(parts))

    estimates = ", ".join(
        f"{spread['vref_sigma_mv']:.2f} mV at {temp_c} C" for temp_c, spread in design.figures["mismatch_at"].items()
    )
    lines.append(
        f"mismatch: the sizing's VREF sigma {estimates} from the kit's mismatch terms "
        f"(budget {SIGMA_BUDGET_MV:g} mV, rows vref_sigma below 10 mV)"
    )
    return lines


# Monte Carlo


def sample_seed(seed, index):
    return seed * MAX_SAMPLES + index + 1


def read_areas(design, folder):
    """Return the drawn area of every npn13G2 instance, failing when two instances share a draw."""
    areas = []
    for number, part in enumerate(groups(area_vectors(design), AREA_GROUP), 1):
        path = Path(folder) / f"areas_{number}.txt"
        areas += single_row(read_table(path, part), path).values()
    if len(set(areas)) != len(areas):
        raise BenchError(f"{folder}: {len(areas)} npn13G2 instances drew only {len(set(areas))} distinct areas")
    return areas


def run_sample(design, temp_c, nodeset, seed, folder):
    """Run one Monte Carlo sample in its own folder and return {seed, vref_v, options, error}.

    A sample that fails with every set of solver options, or whose output is missing or
    garbled, comes back with its error and no VREF.
    """
    result = {"seed": seed, "vref_v": None, "options": None, "error": None}
    try:
        result["options"], _ = solved_run(lambda options: sample_deck(design, temp_c, nodeset, seed, options), folder, "sample.sp")
        point = single_row(read_table(Path(folder) / "point.txt", ["v(vref)"]), Path(folder) / "point.txt")
        read_areas(design, folder)
    except (BenchError, SpiceError) as error:
        result["error"] = str(error)
        return result
    result["vref_v"] = point["v(vref)"]
    return result


def sample_statistics(vrefs, estimate_mv, tolerance=SIGMA_TOLERANCE):
    """Return {count, mean_v, sigma_mv, ratio, within} of the samples' VREF against the sizing's estimate.

    The sigma divides by N - 1. A sample that is not a finite number or lies outside
    LIVE_WINDOW fails, and so do fewer than two samples.
    """
    values = list(vrefs)
    if len(values) < 2:
        raise BenchError(f"a sigma needs two or more samples, there are {len(values)}")
    garbled = [f"{index} ({value!r})" for index, value in enumerate(values) if not is_finite_number(value)]
    if garbled:
        raise BenchError("the samples " + ", ".join(garbled) + " have no VREF")
    low, high = LIVE_WINDOW
    dead = [f"{index} ({value:.4f} V)" for index, value in enumerate(values) if not low <= value <= high]
    if dead:
        raise BenchError(f"VREF leaves {low} to {high} V in the samples " + ", ".join(dead))
    if not is_finite_number(estimate_mv) or estimate_mv <= 0:
        raise BenchError(f"the sizing's sigma estimate must be a positive number, got {estimate_mv!r}")

    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    ratio = 1e3 * sigma / estimate_mv
    return {
        "count": len(values),
        "mean_v": mean,
        "sigma_mv": 1e3 * sigma,
        "ratio": ratio,
        "within": abs(ratio - 1) <= tolerance,
    }


def is_finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def monte_carlo(design, count, temp_c, seed, jobs, folder):
    """Run count samples with jobs worker processes and return their results in sample order."""
    from cistern.bandgap.characterise import load_npn, load_resistors

    nodeset = nodeset_for(design, "tt", temp_c, (load_npn(), load_resistors()))
    print(
        f"core_bench: {count} Monte Carlo samples at tt and {temp_c} C, seed {seed}, {jobs} jobs, in {folder}; "
        f"nominal VREF {nodeset['vref']:.5f} V from the sizing",
        flush=True,
    )
    results = [None] * count
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {
            pool.submit(run_sample, design, temp_c, nodeset, sample_seed(seed, index), folder / f"sample_{index:04d}"): index
            for index in range(count)
        }
        for future in as_completed(futures):
            index = futures[future]
            result = results[index] = future.result()
            if result["error"]:
                print(f"core_bench: sample {index} seed {result['seed']}: {result['error'].splitlines()[0]}", flush=True)
            else:
                retried = f" with {result['options']}" if result["options"] != SOLVER_OPTIONS[0] else ""
                print(f"core_bench: sample {index} seed {result['seed']}: VREF {result['vref_v']:.6f} V{retried}", flush=True)
    return results


def monte_carlo_report(results, estimate, temp_c):
    """Return the report lines of a Monte Carlo run and whether the sample sigma agrees with the estimate."""
    failed = [f"sample {index}: {result['error']}" for index, result in enumerate(results) if result["error"]]
    if failed:
        raise BenchError(f"{len(failed)} of {len(results)} samples failed:\n" + "\n".join(failed))
    figures = sample_statistics([result["vref_v"] for result in results], estimate["vref_sigma_mv"])
    retried = sum(result["options"] != SOLVER_OPTIONS[0] for result in results)
    lines = [
        f"{figures['count']} samples at tt and {temp_c} C: mean VREF {figures['mean_v']:.5f} V, "
        f"sigma {figures['sigma_mv']:.3f} mV (N - 1), sizing's estimate {estimate['vref_sigma_mv']:.3f} mV, "
        f"ratio {figures['ratio']:.3f}; {retried} samples converged only with a later set of solver options",
        f"the sample sigma lies {'within' if figures['within'] else 'outside'} {100 * SIGMA_TOLERANCE:g} % of the sizing's estimate",
    ]
    return lines, figures["within"]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cistern.bandgap.core_bench",
        description="Run the sized core on the kit's models at every corner and compare it with the sizing, "
        "or run Monte Carlo samples of it on the kit's mismatch models.",
    )
    parser.add_argument("--design", type=Path, default=Path("cells") / "bandgap_design.toml")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(LIBRARIES))
    parser.add_argument("--monte-carlo", type=int, metavar="N", help="run N mismatch samples at tt instead of the corners")
    parser.add_argument("--temp", type=int, metavar="T", help="temperature of the samples, one of the design's mismatch temperatures")
    parser.add_argument("--seed", type=int, metavar="S", help="seed of the samples; sample i draws with S * %d + i + 1" % MAX_SAMPLES)
    parser.add_argument("--jobs", type=int, metavar="J", help="worker processes for the samples (default 1)")
    options = parser.parse_args(arguments)

    # check the arguments of each mode
    count = options.monte_carlo
    if count is None:
        if options.temp is not None or options.seed is not None or options.jobs is not None:
            parser.error("--temp, --seed and --jobs belong to --monte-carlo")
    else:
        if options.corner:
            parser.error("--corner does not go with --monte-carlo, the samples run at tt")
        if not 2 <= count <= MAX_SAMPLES:
            parser.error(f"--monte-carlo needs from 2 to {MAX_SAMPLES} samples, got {count}")
        if options.temp is None or options.seed is None:
            parser.error("--monte-carlo needs --temp and --seed")
        if options.seed < 0 or sample_seed(options.seed, count - 1) > SEED_LIMIT:
            parser.error(f"--seed must lie from 0 to {(SEED_LIMIT - count) // MAX_SAMPLES} for {count} samples")
        if options.jobs is not None and options.jobs < 1:
            parser.error(f"--jobs must be at least 1, got {options.jobs}")

    try:
        design = read_design(options.design)
    except SizingError as error:
        print(f"core_bench: error: {error}", file=sys.stderr)
        return 1

    if count is not None:
        estimates = design.figures["mismatch_at"]
        if options.temp not in estimates:
            parser.error(f"--temp must be one of the design's mismatch temperatures {', '.join(map(str, estimates))} C")
        folder = options.runs / f"monte_carlo_t{options.temp:+04d}_seed{options.seed}"
        try:
            results = monte_carlo(design, count, options.temp, options.seed, options.jobs or 1, folder)
            lines, within = monte_carlo_report(results, estimates[options.temp], options.temp)
        except (BenchError, SizingError, SpiceError, BrokenProcessPool) as error:
            print(f"core_bench: error: {error}", file=sys.stderr)
            return 1
        for line in lines:
            print(f"core_bench: {line}")
        return 0 if within else 1

    try:
        results = {}
        for corner in options.corner or list(LIBRARIES):
            results[corner] = run_corner(design, corner, options.runs / corner)
        lines = report(design, results)
    except (BenchError, SizingError, SpiceError) as error:
        print(f"core_bench: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"core_bench: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
