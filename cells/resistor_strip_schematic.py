# Resistor strip schematic generator

import sys
from decimal import Decimal
from pathlib import Path

# Read cell files with the reader beside this script, also when a test loads it by path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from cell_file import ROOT, CellFileError, load, project_path, run, take  # noqa: E402


# Smallest drawn width and length of each material, um, from the kit's PCell parameters
MINIMUM = {
    "rppd": {"w_um": Decimal("0.5"), "l_um": Decimal("0.5")},
    "rhigh": {"w_um": Decimal("0.5"), "l_um": Decimal("0.96")},
}
GRID_UM = Decimal("0.005")
MODES = ("series", "parallel")

# Keys of the cell and of each resistor, with the ring keys that only the template reads
CELL_KEYS = ("name", "material", "design", "w_um", "l_um", "rows", "pattern", "dummies", "dummy_net", "ring_width",
             "ring_contact_pitch", "resistor")
RESISTOR_KEYS = ("name", "a", "b", "tap", "mode", "segments", "trim_l_um", "tap_after")

# Keys that only the design file may give once a cell names one
DESIGN_KEYS = {"cell": ("w_um", "l_um"), "resistor": ("segments", "trim_l_um", "tap_after")}


def check_size(value, key, material, where):
    minimum = MINIMUM[material]["w_um" if key == "w_um" else "l_um"]
    if value < minimum:
        raise CellFileError(f"{where}: key '{key}' = {value} is below the {material} minimum of {minimum} um")
    if value % GRID_UM:
        raise CellFileError(f"{where}: key '{key}' = {value} is off the 5 nm grid")


def refuse_unknown(table, known, where):
    for key in table:
        if key not in known:
            raise CellFileError(f"{where}: key '{key}' is not known; the known keys are {', '.join(known)}")


def read_resistor(entry, number, strip, design, path):
    where = f"{path}: resistor {number}"
    name = take(entry, "name", "name", where)
    where = f"{path}: resistor '{name}'"
    refuse_unknown(entry, RESISTOR_KEYS, where)
    resistor = {
        "name": name,
        "a": take(entry, "a", "name", where),
        "b": take(entry, "b", "name", where),
        "tap": take(entry, "tap", "name", where, None),
        "mode": take(entry, "mode", "text", where, "series"),
    }
    if resistor["mode"] not in MODES:
        raise CellFileError(f"{where}: key 'mode' must be 'series' or 'parallel', not '{resistor['mode']}'")

    # take units, trim and tap from the design file or from the cell
    if design is None:
        source = where
        resistor["w_um"] = strip["w_um"]
        resistor["l_um"] = strip["l_um"]
        resistor["segments"] = take(entry, "segments", "whole", where)
        resistor["trim_l_um"] = take(entry, "trim_l_um", "length", where, Decimal(0))
        if resistor["tap"] is None and "tap_after" in entry:
            raise CellFileError(f"{where}: key 'tap_after' is given without key 'tap'")
        if resistor["tap"] is not None:
            resistor["tap_after"] = take(entry, "tap_after", "whole", where)
    else:
        for key in DESIGN_KEYS["resistor"]:
            if key in entry:
                raise CellFileError(f"{where}: key '{key}' must come from the design file {design['label']}")
        if name not in design["resistors"]:
            raise CellFileError(f"{design['label']}: resistor '{name}' is missing (no [resistors.{name}] table)")
        source = f"{design['label']}: [resistors.{name}]"
        table = take(design["resistors"], name, "table", f"{design['label']}: [resistors]")
        material = take(table, "material", "text", source)
        if material != strip["material"]:
            raise CellFileError(f"{source}: key 'material' is '{material}', but the cell is {strip['material']}")
        resistor["w_um"] = take(table, "w_um", "length", source)
        resistor["l_um"] = take(table, "l_um", "length", source)
        resistor["segments"] = take(table, "segments", "whole", source)
        resistor["trim_l_um"] = take(table, "trim_l_um", "length", source)
        if resistor["tap"] is None and "tap_segments" in table:
            raise CellFileError(f"{source}: key 'tap_segments' is given, but the cell names no tap for '{name}'")
        if resistor["tap"] is not None:
            resistor["tap_after"] = take(table, "tap_segments", "whole", source)
        check_size(resistor["w_um"], "w_um", strip["material"], source)
        check_size(resistor["l_um"], "l_um", strip["material"], source)

    # check counts, trim and tap
    tap_key = "tap_after" if design is None else "tap_segments"
    if resistor["segments"] <= 0:
        raise CellFileError(f"{source}: key 'segments' must be positive, not {resistor['segments']}")
    if resistor["trim_l_um"] < 0:
        raise CellFileError(f"{source}: key 'trim_l_um' must not be negative, not {resistor['trim_l_um']}")
    if resistor["trim_l_um"] > 0:
        check_size(resistor["trim_l_um"], "trim_l_um", strip["material"], source)
    if resistor["mode"] == "parallel":
        origin = "" if design is None else f" of {design['label']}"
        if resistor["trim_l_um"] > 0:
            raise CellFileError(
                f"{where}: a parallel resistor cannot take key 'trim_l_um' = {resistor['trim_l_um']}{origin}"
            )
        if resistor["tap"] is not None:
            raise CellFileError(f"{where}: a parallel resistor cannot take key 'tap'")
    if resistor["tap"] is not None:
        count = segment_count(resistor)
        if not 1 <= resistor["tap_after"] <= count - 1:
            raise CellFileError(
                f"{source}: key '{tap_key}' = {resistor['tap_after']} puts the tap outside '{name}', "
                f"which must be 1 to {count - 1} of its {count} segments"
            )
    return resistor


def segment_count(resistor):
    return resistor["segments"] + (1 if resistor["trim_l_um"] > 0 else 0)


def read_cell(path):
    path = Path(path)
    cell = load(path, path)
    refuse_unknown(cell, CELL_KEYS, path)

    # check strip keys
    strip = {
        "name": take(cell, "name", "name", path),
        "material": take(cell, "material", "text", path),
        "dummy_net": take(cell, "dummy_net", "name", path),
        "sources": [path],
    }
    if strip["material"] not in MINIMUM:
        raise CellFileError(f"{path}: key 'material' must be rppd or rhigh, not '{strip['material']}'")
    entries = take(cell, "resistor", "entries", path)

    # read the design file, or the units of the cell itself
    design = None
    if "design" in cell:
        design_path = ROOT / take(cell, "design", "text", path)
        label = project_path(design_path)
        for key in DESIGN_KEYS["cell"]:
            if key in cell:
                raise CellFileError(f"{path}: key '{key}' must come from the design file {label}")
        if not design_path.is_file():
            raise CellFileError(f"{path}: key 'design' names {label}, which is not a file")
        data = load(design_path, label)
        design = {"label": label, "resistors": take(data, "resistors", "table", label)}
        strip["sources"].append(design_path)
    else:
        strip["w_um"] = take(cell, "w_um", "length", path)
        strip["l_um"] = take(cell, "l_um", "length", path)
        check_size(strip["w_um"], "w_um", strip["material"], path)
        check_size(strip["l_um"], "l_um", strip["material"], path)

    # read every resistor, names compared without case as SPICE does
    resistors = []
    seen = {}
    for number, entry in enumerate(entries, start=1):
        resistor = read_resistor(entry, number, strip, design, path)
        folded = resistor["name"].casefold()
        if folded in seen:
            raise CellFileError(
                f"{path}: resistor {number}: key 'name' = '{resistor['name']}' is already the name of "
                f"resistor '{seen[folded]}'"
            )
        seen[folded] = resistor["name"]
        resistors.append(resistor)

    # check that every unit of the strip is the same
    first = resistors[0]
    for resistor in resistors[1:]:
        for key in ("w_um", "l_um"):
            if resistor[key] != first[key]:
                where = design["label"] if design else path
                raise CellFileError(
                    f"{where}: [resistors.{resistor['name']}]: key '{key}' = {resistor[key]} differs from "
                    f"{first[key]} of '{first['name']}', but a strip has identical units"
                )
    strip["w_um"] = first["w_um"]
    strip["l_um"] = first["l_um"]
    strip["resistors"] = resistors

    check_nets(strip, path)
    strip["dummy_segments"] = listed_dummies(cell, path)
    return strip


def listed_dummies(cell, path):
    """Return the dummy segments that the cell file itself fixes: those at the row ends and those of a given pattern.

    An automatic pattern may leave more dummies inside its rows, which only the template's dealing knows, so they
    are not listed.
    """
    rows = take(cell, "rows", "whole", path, 2)
    dummies = take(cell, "dummies", "whole", path, 1)
    if rows < 1 or dummies < 1:
        raise CellFileError(f"{path}: keys 'rows' and 'dummies' must be positive, not {rows} and {dummies}")
    pattern = cell.get("pattern", "interleaved")
    inner = 0
    if isinstance(pattern, list):
        if not all(isinstance(row, str) for row in pattern):
            raise CellFileError(f"{path}: key 'pattern' must be 'interleaved' or a list of rows of letters")
        inner = sum(row.count("D") for row in pattern)
    elif pattern != "interleaved":
        raise CellFileError(f"{path}: key 'pattern' must be 'interleaved' or a list of rows of letters, not {pattern!r}")
    return 2 * rows * dummies + inner


def chain(resistor):
    """Return the nets along the resistor from a to b and the length of each segment between them."""
    count = segment_count(resistor)
    lengths = [resistor["l_um"]] * resistor["segments"]
    if resistor["mode"] == "parallel":
        return [(resistor["a"], resistor["b"], length) for length in lengths]

    # put the trimmed segment last, at the b end
    if resistor["trim_l_um"] > 0:
        lengths.append(resistor["trim_l_um"])
    nodes = [resistor["a"]]
    for index in range(1, count):
        if resistor["tap"] is not None and index == resistor["tap_after"]:
            nodes.append(resistor["tap"])
        else:
            nodes.append(f"{resistor['name']}_{index}")
    nodes.append(resistor["b"])
    return [(nodes[index], nodes[index + 1], lengths[index]) for index in range(count)]


def check_nets(strip, path):
    owners = {strip["dummy_net"].casefold(): "the dummy net (key 'dummy_net')"}
    for resistor in strip["resistors"]:
        name = resistor["name"]
        labels = [(resistor[key], f"key '{key}'") for key in ("a", "tap", "b") if resistor[key] is not None]
        ends = {net for net, _ in labels}
        inner = {net for start, end, _ in chain(resistor) for net in (start, end)} - ends
        labels += [(net, "an inner node") for net in sorted(inner)]

        # refuse a net that another resistor, the dummy net or another end already holds
        for net, label in labels:
            folded = net.casefold()
            if folded in owners:
                raise CellFileError(f"{path}: net '{net}' ({label} of resistor '{name}') is already {owners[folded]}")
            owners[folded] = f"{label} of resistor '{name}'"


def micrometres(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def schematic(strip):
    sources = " and ".join(project_path(source) for source in strip["sources"])
    ports = []
    for resistor in strip["resistors"]:
        ports.append(resistor["a"])
        if resistor["tap"] is not None:
            ports.append(resistor["tap"])
        ports.append(resistor["b"])
    ports.append(strip["dummy_net"])
    lines = [
        f"* Generated by {project_path(__file__)} from {sources}. Do not edit this file.",
        f".subckt {strip['name']} {' '.join(ports)}",
    ]

    # place one instance per segment
    width = micrometres(strip["w_um"])
    for resistor in strip["resistors"]:
        prefix = f"X{resistor['name'].upper()}"
        for index, (start, end, length) in enumerate(chain(resistor), start=1):
            lines.append(
                f"{prefix}_{index} {start} {end} {strip['dummy_net']} {strip['material']} w={width} l={micrometres(length)}"
            )

    # list the cell file's dummy segments with both ends on the dummy net, as the layout ties them
    net = strip["dummy_net"]
    for index in range(1, strip["dummy_segments"] + 1):
        lines.append(f"XD{index} {net} {net} {net} {strip['material']} w={width} l={micrometres(strip['l_um'])}")

    lines.append(f".ends {strip['name']}")
    return "\n".join(lines) + "\n"


def main(arguments):
    return run(arguments, __file__, read_cell, schematic)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
