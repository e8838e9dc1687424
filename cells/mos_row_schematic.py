# MOS row schematic generator

import sys
from decimal import Decimal
from pathlib import Path

# Read cell files with the reader beside this script, also when a test loads it by path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from cell_file import ABSENT, ROOT, CellFileError, load, project_path, run, take  # noqa: E402


# Least drawn gate length of each device, um, from the kit's PCell parameters
LEAST_LENGTH_UM = {"sg13_hv_pmos": Decimal("0.4"), "sg13_hv_nmos": Decimal("0.45")}
LEAST_FINGER_UM = Decimal("0.3")
GRID_UM = Decimal("0.005")
NM_UM = Decimal("0.001")

# Keep every finger on a 10 nm step, because the kit's PCell draws an off-step finger without contacts
FINGER_STEP_UM = Decimal("0.01")

# Net and transistor names begin with a letter or an underscore, as the template asks
LEADING = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ_"

# Letters of the transistors in a given pattern, in their order, with D left for the dummies
LETTERS = [letter for letter in "ABCDEFGHIJKLMNOPQRSTUVWXYZ" if letter != "D"]

TERMINALS = {"d": "drain", "g": "gate", "s": "source"}
SIZE_KEYS = ("w_um", "l_um", "ng")

# Keys of the layout, read by the templates and passed over here
LAYOUT_KEYS = ("rows", "pattern", "dummies", "ring_width", "ring_contact_pitch")
CELL_KEYS = ("name", "device", "ring_net", "design", "section", "transistor", *SIZE_KEYS, *LAYOUT_KEYS)
TRANSISTOR_KEYS = ("name", *TERMINALS, "units")


def take_count(table, key, where):
    value = take(table, key, "whole", where)
    if value <= 0:
        raise CellFileError(f"{where}: key '{key}' must be positive, not {value}")
    return value


def take_net(table, key, where):
    name = take(table, key, "name", where)
    if name[0] not in LEADING:
        raise CellFileError(f"{where}: key '{key}' = '{name}' must begin with a letter or an underscore")
    return name


def refuse_unknown(table, known, where):
    for key in table:
        if key not in known:
            raise CellFileError(f"{where}: key '{key}' is not known; the known keys are {', '.join(known)}")


def read_size(table, device, where):
    size = {
        "w_um": take(table, "w_um", "length", where),
        "l_um": take(table, "l_um", "length", where),
        "ng": take_count(table, "ng", where),
    }

    # check the finger width against the kit
    finger = size["w_um"] / size["ng"]
    if finger < LEAST_FINGER_UM:
        raise CellFileError(
            f"{where}: finger width w_um / ng = {size['w_um']} / {size['ng']} is below the kit minimum of "
            f"{LEAST_FINGER_UM} um"
        )
    if finger % FINGER_STEP_UM:
        raise CellFileError(
            f"{where}: finger width w_um / ng = {size['w_um']} / {size['ng']} is not a multiple of {FINGER_STEP_UM} um"
        )

    # check the gate length against the kit
    least = LEAST_LENGTH_UM[device]
    if size["l_um"] < least:
        raise CellFileError(f"{where}: key 'l_um' = {size['l_um']} is below the {device} minimum of {least} um")
    if size["l_um"] % GRID_UM:
        raise CellFileError(f"{where}: key 'l_um' = {size['l_um']} is off the 5 nm grid")
    return size


def read_design(cell, path, device):
    design_path = ROOT / take(cell, "design", "text", path)
    label = project_path(design_path)
    for key in SIZE_KEYS:
        if key in cell:
            raise CellFileError(f"{path}: key '{key}' must come from the design file {label}")
    section = take(cell, "section", "name", path)
    if not design_path.is_file():
        raise CellFileError(f"{path}: key 'design' names {label}, which is not a file")

    # find the section, which holds the size and the unit counts
    data = load(design_path, label)
    if section not in data:
        raise CellFileError(f"{label}: section [{section}] named by {path} is missing")
    where = f"{label}: [{section}]"
    table = take(data, section, "table", label)
    return {"path": design_path, "where": where, "table": table, "size": read_size(table, device, where)}


def read_units(entry, design, where):
    units = entry.get("units", ABSENT)
    if not isinstance(units, str):
        return take_count(entry, "units", where)

    # look a named count up in the design section
    if design is None:
        raise CellFileError(f"{where}: key 'units' = '{units}' names a design key, but the cell names no design file")
    if units not in design["table"]:
        raise CellFileError(f"{design['where']}: key '{units}' is missing (named by key 'units' of {where})")
    return take_count(design["table"], units, design["where"])


def read_transistor(entry, number, design, path):
    where = f"{path}: transistor {number}"
    name = take_net(entry, "name", where)
    where = f"{path}: transistor '{name}'"
    refuse_unknown(entry, TRANSISTOR_KEYS, where)
    transistor = {"name": name}
    for key in TERMINALS:
        transistor[key] = take_net(entry, key, where)
    if transistor["d"].casefold() == transistor["s"].casefold():
        raise CellFileError(f"{where}: drain '{transistor['d']}' and source '{transistor['s']}' are one net")
    transistor["units"] = read_units(entry, design, where)
    return transistor


def check_nets(row, path):
    spelled = {row["ring_net"].casefold(): (row["ring_net"], "the ring net (key 'ring_net')")}
    names = {}
    terminals = {}
    for transistor in row["transistors"]:
        name = transistor["name"]

        # refuse a repeated name, compared without case as SPICE does
        folded = name.casefold()
        if folded in names:
            raise CellFileError(f"{path}: key 'name' = '{name}' is already the name of transistor '{names[folded]}'")
        names[folded] = name

        # refuse a net written in two cases, which SPICE would join
        for key, label in TERMINALS.items():
            net = transistor[key]
            first = spelled.setdefault(net.casefold(), (net, f"the {label} of transistor '{name}'"))
            if first[0] != net:
                raise CellFileError(
                    f"{path}: net '{net}' (the {label} of transistor '{name}') differs only in case from "
                    f"'{first[0]}', {first[1]}"
                )

        # refuse a transistor in parallel with another, with drain and source either way round
        drain, gate, source = (transistor[key].casefold() for key in TERMINALS)
        for key in ((drain, gate, source), (source, gate, drain)):
            if key in terminals:
                raise CellFileError(
                    f"{path}: transistor '{name}' has the drain, gate and source of transistor '{terminals[key]}', "
                    f"so LVS would merge the two"
                )
        terminals[(drain, gate, source)] = name


def read_cell(path):
    path = Path(path)
    cell = load(path, path)
    refuse_unknown(cell, CELL_KEYS, path)

    # check row keys
    row = {
        "name": take(cell, "name", "name", path),
        "device": take(cell, "device", "text", path),
        "ring_net": take_net(cell, "ring_net", path),
        "sources": [path],
    }
    if row["device"] not in LEAST_LENGTH_UM:
        raise CellFileError(f"{path}: key 'device' must be sg13_hv_pmos or sg13_hv_nmos, not '{row['device']}'")
    entries = take(cell, "transistor", "entries", path)
    if len(entries) > len(LETTERS):
        raise CellFileError(f"{path}: {len(entries)} transistors, more than the {len(LETTERS)} that a row holds")

    # take the unit size from the design file or from the cell itself
    design = None
    if "design" in cell:
        design = read_design(cell, path, row["device"])
        row["size"] = design["size"]
        row["sources"].append(design["path"])
    elif "section" in cell:
        raise CellFileError(f"{path}: key 'section' is given without key 'design'")
    else:
        row["size"] = read_size(cell, row["device"], path)

    row["transistors"] = [read_transistor(entry, number, design, path) for number, entry in enumerate(entries, start=1)]
    check_nets(row, path)
    row["dummy_fingers"] = listed_dummies(cell, row, path)
    check_layout(cell, row, path)
    return row


def listed_dummies(cell, row, path):
    """Return the dummy fingers of the rows: those at each row end and those that fill the last places of the rows."""
    rows = take(cell, "rows", "whole", path, 1)
    dummies = take(cell, "dummies", "whole", path, 1)
    if rows < 1 or dummies < 1:
        raise CellFileError(f"{path}: keys 'rows' and 'dummies' must be positive, not {rows} and {dummies}")
    fingers = [transistor["units"] * row["size"]["ng"] for transistor in row["transistors"]]
    total = sum(fingers)
    pattern = cell.get("pattern", "centroid")

    # count the places of the rows as the centroid and interdigitated patterns size them
    if isinstance(pattern, list):
        if not all(isinstance(line, str) for line in pattern):
            raise CellFileError(f"{path}: key 'pattern' must be 'centroid', 'interdigitated' or a list of rows")
        inner = sum(line.count("D") for line in pattern)
    elif pattern in ("centroid", "interdigitated"):
        inner = rows * grid_columns(pattern, fingers, rows) - total
    else:
        raise CellFileError(f"{path}: key 'pattern' must be 'centroid', 'interdigitated' or a list of rows, not {pattern!r}")
    return 2 * rows * dummies + inner


def grid_columns(pattern, fingers, rows):
    """Return the columns of the rows that the centroid and interdigitated patterns fill."""
    total = sum(fingers)
    columns = -(-total // rows)
    odd = any(count % 2 for count in fingers)
    if pattern == "centroid" and odd and columns % 2 == 0:
        columns += 1
    if pattern == "centroid" and not odd and rows % 2 and columns % 2 and total == rows * columns:
        columns += 1
    return columns


def centroid_rows(fingers, rows, path):
    """Return for each row, top first, whether the common centroid puts a finger in it."""
    odd = [name for name, count in fingers.items() if count % 2]
    if len(odd) > 1:
        counts = " and ".join(str(fingers[name]) for name in odd)
        raise CellFileError(
            f"{path}: transistors {', '.join(repr(name) for name in odd)} have odd finger counts ({counts}), and only "
            "one can take the centre cell of a common centroid"
        )
    if odd and rows % 2 == 0:
        raise CellFileError(
            f"{path}: transistor '{odd[0]}' has an odd finger count ({fingers[odd[0]]}), so a common centroid needs "
            f"an odd count of rows, not key 'rows' = {rows}"
        )
    columns = grid_columns("centroid", list(fingers.values()), rows)

    # fill the cells nearest the centre in point-symmetric pairs, and the centre cell for an odd count
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = sorted(
        ((r, c) for r in range(rows) for c in range(columns)),
        key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell[0], cell[1]),
    )
    filled = [False] * rows
    pairs, seen = [], set()
    for r, c in cells:
        if (r, c) in seen:
            continue
        mate = (rows - 1 - r, columns - 1 - c)
        seen.update({(r, c), mate})
        if mate == (r, c):
            filled[r] = bool(odd)
        else:
            pairs.append((r, mate[0]))
    for pair in pairs[:sum(fingers.values()) // 2]:
        for r in pair:
            filled[r] = True
    return filled


def check_layout(cell, row, path):
    """Refuse the rows, patterns and ring sizes that the MOS row template refuses to draw."""
    for key in ("ring_width", "ring_contact_pitch"):
        value = take(cell, key, "length", path, None)
        if value is not None and value % NM_UM:
            raise CellFileError(f"{path}: key '{key}' = {value} is not a whole number of nm")
    rows = take(cell, "rows", "whole", path, 1)
    pattern = cell.get("pattern", "centroid")
    fingers = {transistor["name"]: transistor["units"] * row["size"]["ng"] for transistor in row["transistors"]}
    letters = dict(zip(LETTERS, fingers))

    # check a given pattern's rows and its count of each transistor's fingers
    if isinstance(pattern, list):
        if len(pattern) != rows:
            raise CellFileError(f"{path}: key 'pattern' has {len(pattern)} rows, not the {rows} of key 'rows'")
        if len({len(line) for line in pattern}) != 1 or not pattern[0]:
            raise CellFileError(f"{path}: the rows of key 'pattern' must have one length, and not zero")
        stray = sorted(set("".join(pattern)) - set(letters) - {"D"})
        if stray:
            named = ", ".join(f"{letter} for '{name}'" for letter, name in letters.items())
            raise CellFileError(
                f"{path}: key 'pattern' holds letters {', '.join(stray)}, which name no transistor ({named}, D for a dummy)"
            )
        for letter, name in letters.items():
            found = "".join(pattern).count(letter)
            if found != fingers[name]:
                raise CellFileError(
                    f"{path}: key 'pattern' holds {found} fingers of transistor '{name}' (letter {letter}), "
                    f"not its {fingers[name]}"
                )
        filled = [line.strip("D") != "" for line in pattern]
    elif pattern == "interdigitated":
        columns = grid_columns(pattern, list(fingers.values()), rows)
        filled = [r * columns < sum(fingers.values()) for r in range(rows)]
    else:
        filled = centroid_rows(fingers, rows, path)

    # refuse a row of dummies only
    if not all(filled):
        raise CellFileError(
            f"{path}: row {filled.index(False) + 1} of the pattern (from the top) holds no transistor finger, so "
            f"key 'rows' = {rows} is too many"
        )


def micrometres(value):
    text = format(value.normalize(), "f")
    return f"{text}u"


def schematic(row):
    sources = " and ".join(project_path(source) for source in row["sources"])
    ports = []
    for transistor in row["transistors"]:
        for key in TERMINALS:
            if transistor[key] not in ports:
                ports.append(transistor[key])
    if row["ring_net"] not in ports:
        ports.append(row["ring_net"])
    lines = [
        f"* Generated by {project_path(__file__)} from {sources}. Do not edit this file.",
        f".subckt {row['name']} {' '.join(ports)}",
    ]

    # place one instance per unit, repeated rather than multiplied so that LVS sees every unit
    size = row["size"]
    parameters = f"w={micrometres(size['w_um'])} l={micrometres(size['l_um'])} ng={size['ng']}"
    for transistor in row["transistors"]:
        prefix = f"X{transistor['name'].upper()}"
        nets = " ".join(transistor[key] for key in TERMINALS)
        for index in range(1, transistor["units"] + 1):
            lines.append(f"{prefix}_{index} {nets} {row['ring_net']} {row['device']} {parameters}")

    # list every dummy finger with all four terminals on the ring net, as the layout ties it
    net = row["ring_net"]
    finger = micrometres(size["w_um"] / size["ng"])
    for index in range(1, row["dummy_fingers"] + 1):
        lines.append(f"XD{index} {net} {net} {net} {net} {row['device']} w={finger} l={micrometres(size['l_um'])} ng=1")

    lines.append(f".ends {row['name']}")
    return "\n".join(lines) + "\n"


def main(arguments):
    return run(arguments, __file__, read_cell, schematic)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
