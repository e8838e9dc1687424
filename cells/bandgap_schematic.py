# Band-gap reference schematic generator

import sys
import tomllib
from pathlib import Path

# Read the generators beside this script, also when a test loads it by path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import mos_row_schematic  # noqa: E402
import npn_array_schematic  # noqa: E402
import resistor_strip_schematic  # noqa: E402
from cell_file import ROOT, CellFileError, project_path  # noqa: E402

from cistern.bandgap.nets import HBT_NETS  # noqa: E402
from cistern.bandgap.sizing import SizingError, read_design  # noqa: E402

NAME = "bandgap"
PORTS = ("vdd", "vss", "vref")

# npn array, with the collector, base and emitter of each device in the core
NPN_ARRAY = {
    "name": "bandgap_npn",
    "pattern": "centroid",
    "dummy_rings": 1,
    "model": "npn13G2",
    "le": "0.9u",
    "we": "0.07u",
}
NPN_NETS = HBT_NETS

# Cells drawn from their own parameter files, with the net of each port
STRIPS = {
    "xcore": ("rppd_strip.toml", {
        "r1_a": "z", "r1_b": "a",
        "r2_a": "x", "r2_t": "t", "r2_b": "z",
        "r3_a": "e2", "r3_b": "vss",
        "r4_a": "x", "r4_b": "b4",
        "r3r_a": "er", "r3r_b": "vss",
        "sub": "vss",
    }),
    "xdivider": ("rhigh_strip.toml", {"upper_a": "z", "upper_b": "vref", "lower_a": "vref", "lower_b": "vss", "sub": "vss"}),
}
ROWS = {
    "xmirror": ("hvp_mirror.toml", {"mi": "mi", "vdd": "vdd", "mo": "z"}),
    "xcascodes": ("hvn_group.toml", {"z": "z", "t": "t", "c3": "c3", "mi": "mi", "cr": "cr", "sub": "vss"}),
}

# Start-up, with the instance, the prefix of the nets inside a series chain, and the drain, gate,
# source and bulk of the whole chain
STARTUP = "bandgap_startup"
STARTUP_PORTS = ("vdd", "z", "mi", "vss")
STARTUP_NETS = {
    "pull_up": ("XMPU", "pu", "sn", "z", "vdd", "vdd"),
    "sense": ("XMSENSE", "se", "sn", "z", "dn", "vss"),
    "level": ("XMLEVEL", "lv", "dn", "dn", "vss", "vss"),
    "switch": ("XMSWITCH", "sw", "mi", "sn", "dn", "vss"),
}
PMOS = "sg13_hv_pmos"

# Decoupling units of the design file, none in this design, with the top plate (PLUS) first
CAPACITOR = "cap_cmim"
DECOUPLING_NETS = {"mirror_gate": ("XCMI", "mi", "vdd"), "rail": ("XCZ", "z", "vss")}


def micrometres(metres):
    text = f"{metres * 1e6:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def subcircuit_ports(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise CellFileError("a generated text has no .subckt line")


def instance(name, text, nets, source):
    """Return the instance line of a generated subcircuit, with its ports tied by name."""
    subcircuit, ports = subcircuit_ports(text)
    if sorted(ports) != sorted(nets):
        raise CellFileError(
            f"{project_path(source)}: subcircuit {subcircuit} has ports {' '.join(ports)}, "
            f"but the band-gap ties {' '.join(nets)}"
        )
    return f"{name} {' '.join(nets[port] for port in ports)} {subcircuit}"


def check_design_key(cell_path, design_path):
    """Refuse a cell file that takes its sizes from another design file than the one given."""
    with open(cell_path, "rb") as stream:
        named = tomllib.load(stream).get("design")
    if named is None or (ROOT / named).resolve() != Path(design_path).resolve():
        raise CellFileError(
            f"{project_path(cell_path)}: key 'design' names {named}, not the design file {project_path(design_path)}"
        )


def npn_array(design, design_path):
    cell = dict(NPN_ARRAY, units=[design.units[device] for device in NPN_NETS])
    # Turn self-heating off. A unit dissipates under 0.2 uW, about 2 mK, and with the thermal node
    # ngspice's gmin stepping stops on a NaN in the model's temperature limiter at ss and -40 C.
    text = npn_array_schematic.schematic(cell, design_path, instance_options="selft=0")
    nets = {"sub": "vss"}
    for index, device in enumerate(NPN_NETS, start=1):
        nets |= {f"{terminal}{index}": net for terminal, net in zip("cbe", NPN_NETS[device])}
    return text, instance("xnpn", text, nets, design_path)


def series_chain(name, prefix, nets, transistor):
    """Return the instance lines of a transistor's devices in series, as drain, gate, source and bulk each."""
    drain, gate, source, bulk = nets
    size = (f"{transistor.device} w={micrometres(transistor.width)} l={micrometres(transistor.length)} "
            f"ng={transistor.fingers}")
    if transistor.series == 1:
        return [f"{name} {drain} {gate} {source} {bulk} {size}"]

    # number the chain from its upper end, the source of a pmos and the drain of an nmos
    inner = [f"{prefix}_{index}" for index in range(1, transistor.series)]
    pmos = transistor.device == PMOS
    ends = [source, *inner, drain] if pmos else [drain, *inner, source]
    lines = []
    for index, (upper, lower) in enumerate(zip(ends, ends[1:]), start=1):
        device_drain, device_source = (lower, upper) if pmos else (upper, lower)
        lines.append(f"{name}_{index} {device_drain} {gate} {device_source} {bulk} {size}")
    return lines


def startup(design):
    lines = [f".subckt {STARTUP} {' '.join(STARTUP_PORTS)}"]
    for part, (name, prefix, *nets) in STARTUP_NETS.items():
        lines += series_chain(name, prefix, nets, design.startup[part])
    lines.append(f".ends {STARTUP}")
    return "\n".join(lines) + "\n"


def decoupling(design):
    lines = []
    for part, (prefix, top, bottom) in DECOUPLING_NETS.items():
        capacitor = design.decoupling.get(part)
        if capacitor is None:
            continue
        size = f"w={micrometres(capacitor.width)} l={micrometres(capacitor.length)}"
        lines += [f"{prefix}_{unit} {top} {bottom} {CAPACITOR} {size}" for unit in range(1, capacitor.units + 1)]
    return lines


def netlist(design_path):
    """Return the whole netlist of the band-gap from the design file and the cell files."""
    design_path = Path(design_path)
    design = read_design(design_path)
    cell_paths = [ROOT / "cells" / cell for cell, _ in (*STRIPS.values(), *ROWS.values())]
    for cell_path in cell_paths:
        check_design_key(cell_path, design_path)

    # build each subcircuit and the instance that places it
    npn_text, npn_line = npn_array(design, design_path)
    texts = [npn_text]
    lines = [npn_line]
    for module, cells in ((resistor_strip_schematic, STRIPS), (mos_row_schematic, ROWS)):
        for name, (cell, nets) in cells.items():
            cell_path = ROOT / "cells" / cell
            text = module.schematic(module.read_cell(cell_path))
            texts.append(text)
            lines.append(instance(name, text, nets, cell_path))
    texts.append(startup(design))
    lines.append(f"xstartup {' '.join(STARTUP_PORTS)} {STARTUP}")
    lines += decoupling(design)

    # put the top cell last
    sources = ", ".join(project_path(path) for path in cell_paths)
    header = (
        f"* Generated by {project_path(__file__)} from {project_path(design_path)} and the cell files {sources}. "
        "Do not edit this file."
    )
    top = "\n".join([f".subckt {NAME} {' '.join(PORTS)}", *lines, f".ends {NAME}"]) + "\n"
    return "\n".join([header + "\n", *texts, top])


def main(arguments):
    if len(arguments) != 2:
        print(f"usage: python {project_path(__file__)} DESIGN.toml {NAME}.spice", file=sys.stderr)
        return 2
    source, target = arguments

    # build the whole text before writing anything
    try:
        text = netlist(source)
    except (SizingError, CellFileError, npn_array_schematic.CellFileError, OSError, tomllib.TOMLDecodeError) as error:
        message = " ".join(str(error).split())
        print(f"bandgap_schematic: {message}", file=sys.stderr)
        return 1

    Path(target).write_text(text)
    print(f"bandgap_schematic: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
