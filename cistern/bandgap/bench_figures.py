# Band-gap bench figures

import math
import os
import sys
from pathlib import Path

import numpy as np

from cistern.bandgap.nets import GROUND
from cistern.bandgap.nets import HBT_NETS as BLOCK_HBT_NETS
from cistern.figures import FigureError, box_tc_ppm
from cistern.spice import SpiceError, read_table

# A point is live when VREF lies in this window, and for the ac and startup benches also within
# LIVE_MATCH of the sweep's VREF at the same temperature (design review S1)
LIVE_WINDOW = (1.10, 1.35)
LIVE_MATCH = 5e-3
# Temperature sweep of the dc bench, C
SWEEP = tuple(range(-40, 126, 5))
ROOM = 27.0
# Loads of the dc bench: none, a 1 nA sink, a leakage-like sink and the same as a source
LOADS = ("none", "sink", "leakage sink", "leakage source")
# The load of the other benches, whose VREF the dc bench reports
REPORTED_LOAD = 1
# Settling band and length of the startup run
SETTLE_BAND = 1e-3
RUN_LENGTH = 100e-6
NEVER_SETTLED_US = 100.0
# Collector and emitter nets of every HBT, "0" for ground
HBT_NETS = {
    device: tuple("0" if net == GROUND else net for net in (collector, emitter))
    for device, (collector, _, emitter) in BLOCK_HBT_NETS.items()
}
Q3_DEVICE = 5
DESIGN_FILE = Path("cells") / "bandgap_design.toml"


class BenchError(RuntimeError):
    pass


def net(name):
    return f"v(xdut.{name})"


def read(path, names):
    try:
        return read_table(path, names)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def check_live(vref, where):
    """Fail unless every VREF value lies in the live window."""
    low, high = LIVE_WINDOW
    dead = [value for value in np.atleast_1d(vref) if not low <= value <= high]
    if dead:
        raise BenchError(f"{where}: VREF {dead[0]:.4f} V lies outside the live window {low} to {high} V")


def vce_columns(table, length):
    """Return {device: VCE array} from the saved nets."""
    columns = {}
    for device, (collector, emitter) in HBT_NETS.items():
        high = table[net(collector)]
        low = np.zeros(length) if emitter == "0" else table[net(emitter)]
        columns[device] = high - low
    return columns


def hbt_names():
    names = set()
    for collector, emitter in HBT_NETS.values():
        names.add(net(collector))
        if emitter != "0":
            names.add(net(emitter))
    return sorted(names)


def q3_current_names(units):
    return [f"@q.xdut.xnpn.xq{Q3_DEVICE}_{unit}.qnpn13g2[ic]" for unit in range(1, units + 1)]


def q3_units(design_file=DESIGN_FILE):
    """Return the unit count of Q3 from the design file."""
    import tomllib

    try:
        with open(design_file, "rb") as stream:
            count = tomllib.load(stream)["units"]["q3"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read Q3's unit count from {design_file}: {error}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise BenchError(f"{design_file}: Q3's unit count {count!r} is not a positive whole number")
    return count


def load_figures(folder, load, units):
    """Return the figures of one load of the dc bench, failing on a dead or partial sweep."""
    names = ["v(out)", "i(vsupply)", *hbt_names(), *q3_current_names(units)]
    room = read(Path(folder) / f"room_{load}.txt", ["temp-sweep", *names])
    sweep = read(Path(folder) / f"sweep_{load}.txt", ["temp-sweep", *names])
    where = f"load {load} ({LOADS[load]})"

    # every temperature of the sweep, and 27 C
    temps = [round(float(value), 6) for value in sweep["temp-sweep"]]
    if temps != [float(value) for value in SWEEP]:
        raise BenchError(f"{where}: the sweep holds {len(temps)} points, not the {len(SWEEP)} of -40 to 125 C in 5 C steps")
    if len(room["temp-sweep"]) != 1 or abs(room["temp-sweep"][0] - ROOM) > 1e-9:
        raise BenchError(f"{where}: the room point is not one point at {ROOM:g} C")

    # live at every point
    check_live(room["v(out)"], f"{where} at 27 C")
    for temp, value in zip(temps, sweep["v(out)"]):
        check_live(value, f"{where} at {temp:g} C")

    # figures over the sweep and the room point
    vref = np.concatenate([sweep["v(out)"], room["v(out)"]])
    supply = np.concatenate([-sweep["i(vsupply)"], -room["i(vsupply)"]])
    vce = {
        device: np.concatenate([values, vce_columns(room, 1)[device]])
        for device, values in vce_columns(sweep, len(temps)).items()
    }
    iq3 = sum(np.concatenate([sweep[name], room[name]]) for name in q3_current_names(units))
    return {
        "vref": float(room["v(out)"][0]),
        "vref_cold": float(sweep["v(out)"][0]),
        "vref_hot": float(sweep["v(out)"][-1]),
        "tc_ppm": box_tc_ppm([*temps, ROOM], list(vref), ROOM),
        "idd_max_ua": 1e6 * float(np.max(supply)),
        "vce_min": {device: float(np.min(values)) for device, values in vce.items()},
        "vce_max": max(float(np.max(values)) for values in vce.values()),
        "iq3_min_ua": 1e6 * float(np.min(iq3)),
    }


def dc_figures(folder, units):
    """Return the dc bench's figures: the worst over the four loads, VREF of the 1 nA sink."""
    loads = [load_figures(folder, load, units) for load in range(len(LOADS))]
    reported = loads[REPORTED_LOAD]
    figures = {
        "vref": reported["vref"],
        "vref_cold": reported["vref_cold"],
        "vref_hot": reported["vref_hot"],
        "tc_ppm": max(load["tc_ppm"] for load in loads),
        "idd_max_ua": max(load["idd_max_ua"] for load in loads),
        "vce_max": max(load["vce_max"] for load in loads),
        "iq3_min_ua": min(load["iq3_min_ua"] for load in loads),
    }
    for device in HBT_NETS:
        figures[f"vce_min_{device}"] = min(load["vce_min"][device] for load in loads)
    return figures


def live_point(folder, temp_c):
    """Return VREF of the operating point, failing unless it is live and on the sweep's branch."""
    point = read(Path(folder) / "point.txt", ["v(out)", "v(celsius)"])
    vref = float(point["v(out)"][0])
    if abs(point["v(celsius)"][0] - temp_c) > 1e-6:
        raise BenchError(f"the operating point ran at {point['v(celsius)'][0]:g} C, not at {temp_c:g} C")
    check_live(vref, f"the operating point at {temp_c:g} C")

    # VREF along the sweep at the same temperature
    if abs(temp_c - ROOM) < 1e-9:
        table = read(Path(folder) / "room.txt", ["temp-sweep", "v(out)"])
    else:
        table = read(Path(folder) / "sweep.txt", ["temp-sweep", "v(out)"])
    match = [value for temp, value in zip(table["temp-sweep"], table["v(out)"]) if abs(temp - temp_c) < 1e-6]
    if len(match) != 1:
        raise BenchError(f"the sweep holds no single point at {temp_c:g} C")
    if abs(vref - match[0]) > LIVE_MATCH:
        raise BenchError(
            f"the operating point's VREF {vref:.4f} V lies {1e3 * abs(vref - match[0]):.1f} mV from the sweep's "
            f"{match[0]:.4f} V at {temp_c:g} C, more than {1e3 * LIVE_MATCH:g} mV"
        )
    return vref


def psrr_db(folder):
    """Return the supply rejection at 1 kHz from the ripple gain of the ac run."""
    table = read(Path(folder) / "ripple.txt", ["frequency", "ripple_gain"])
    if len(table["frequency"]) != 1 or abs(table["frequency"][0] - 1e3) > 1e-6:
        raise BenchError("the ac run holds no single point at 1 kHz")
    gain = float(table["ripple_gain"][0])
    if not gain > 0:
        raise BenchError(f"the ripple gain {gain!r} is not positive")
    return -20 * math.log10(gain)


def settling_time_us(times, vref, target, band=SETTLE_BAND, length=RUN_LENGTH):
    """Return the time from 0 until VREF stays within band of target to the end, in us.

    The crossing into the band is placed by linear interpolation between the last sample outside
    it and the next. A run that ends outside the band never settled, and one that stops short of
    length fails.
    """
    times = np.asarray(times, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if len(times) < 2 or len(times) != len(vref):
        raise BenchError("the waveform holds fewer than two points, or columns of unequal length")
    if np.any(np.diff(times) <= 0):
        raise BenchError("the waveform's time does not rise")
    if times[-1] < length * (1 - 1e-9):
        raise BenchError(f"the run stops at {1e6 * times[-1]:g} us, short of {1e6 * length:g} us")
    error = np.abs(vref - target)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return NEVER_SETTLED_US

    # place the entry into the band between the last sample outside it and the next
    before, after = error[last], error[last + 1]
    share = (before - band) / (before - after) if before != after else 1.0
    return 1e6 * (times[last] + share * (times[last + 1] - times[last]))


def startup_figures(folder, temp_c):
    """Return t_start_us and vce_peak; t_start_us is 100 when the operating point is not live."""
    table = read(Path(folder) / "ramp.txt", ["time", "v(out)", *hbt_names()])
    vce = vce_columns(table, len(table["time"]))
    figures = {"vce_peak": max(float(np.max(values)) for values in vce.values())}
    try:
        target = live_point(folder, temp_c)
    except BenchError as error:
        figures["t_start_us"] = NEVER_SETTLED_US
        return figures, str(error)
    figures["t_start_us"] = settling_time_us(table["time"], table["v(out)"], target)
    return figures, None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def environment_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("SIGNOFF_TEMP is not set, so the run's temperature is unknown")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {text!r} is not a number") from None


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("dc", "ac", "startup"):
        print("usage: python -m cistern.bandgap.bench_figures dc|ac|startup", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        if bench == "dc":
            report(dc_figures(folder, q3_units()))
            return 0
        if bench == "ac":
            # print a failing figure for a dead point, and fail the run too
            try:
                live_point(folder, environment_temp())
            except BenchError:
                report({"psrr_db": 0.0})
                raise
            report({"psrr_db": psrr_db(folder)})
            return 0
        figures, dead = startup_figures(folder, environment_temp())
        report(figures)
        if dead:
            raise BenchError(dead)
        return 0
    except (BenchError, FigureError) as error:
        print(f"bench_figures {bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
