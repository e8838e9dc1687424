# Cell schematic generator choice

import sys
import tomllib
from pathlib import Path

# Read the generators beside this script, also when a test loads it by path
sys.path.insert(0, str(Path(__file__).resolve().parent))

# The key that tells each kind of cell file apart, and the generator that writes its schematic
GENERATORS = {
    "units": "npn_array_schematic",
    "material": "resistor_strip_schematic",
    "device": "mos_row_schematic",
    "unit_w_um": "cmim_tile_schematic",
}


def generator_for(path):
    """Return the name of the generator for a cell file, or fail naming the keys that choose one."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            cell = tomllib.load(stream)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: not a readable TOML file ({error})") from None
    found = [key for key in GENERATORS if key in cell]
    if len(found) != 1:
        keys = ", ".join(f"'{key}'" for key in GENERATORS)
        given = ", ".join(f"'{key}'" for key in found) or "none of them"
        raise ValueError(f"{path}: a cell file names its kind by exactly one of the keys {keys}; it has {given}")
    return GENERATORS[found[0]]


def main(arguments):
    if len(arguments) != 2:
        print("usage: python cells/schematic.py CELL.toml CELL.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        name = generator_for(source)
    except ValueError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    module = __import__(name)
    return module.main([source, target])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
