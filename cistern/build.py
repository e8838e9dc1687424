# Sample cell builder

import argparse
import sys
import tomllib
from pathlib import Path

from .klayout_writer import write_gds
from .primitives.npn_array import NpnArrayError, npn_array_template
from .primitives.resistor_strip import StripError, resistor_strip_template
from .primitives.substrate_ring import RingError

NM_PER_UM = 1000
ROOT = Path(__file__).resolve().parent.parent


def _nm(value, key, error=NpnArrayError):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{key} must be a length in um, not {value!r}")
    return int(round(value * NM_PER_UM))


def npn_array_params(config):
    """Return the npn array template parameters of a cell's TOML parameters."""
    for key in ("name", "units", "pattern", "dummy_rings", "model", "le", "we"):
        if key not in config:
            raise NpnArrayError(f"the cell parameters have no '{key}'")
    if (config["model"], config["le"], config["we"]) != ("npn13G2", "0.9u", "0.07u"):
        raise NpnArrayError("the npn array draws npn13G2 units with le = 0.9u and we = 0.07u only")
    params = {
        "units": tuple(config["units"]),
        "pattern": config["pattern"],
        "dummy_rings": config["dummy_rings"],
    }
    if "ring_width" in config:
        params["ring_width"] = _nm(config["ring_width"], "ring_width")
    if "ring_contact_pitch" in config:
        params["ring_contact_pitch"] = _nm(config["ring_contact_pitch"], "ring_contact_pitch")
    return params


def build_npn_array_cell(config, gds_path):
    """Draw an npn array sample cell into a GDS file and return the array instance."""
    array = npn_array_template().generate(name="array", params=npn_array_params(config))

    # Draw the array's pins as the cell's ports
    write_gds(config.get("name"), [array, list(array.pins.values())], gds_path)
    return array


def _strip_nm(value, key):
    return _nm(value, key, StripError)


def read_design(path):
    """Return the resistor tables of the sizing's design-parameter file."""
    try:
        design = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StripError(f"cannot read the design file {path}: {error}") from None
    if not isinstance(design.get("resistors"), dict):
        raise StripError(f"the design file {path} has no [resistors] tables")
    return design["resistors"]


def strip_params(config):
    """Return the resistor strip template parameters of a cell's TOML parameters."""
    for key in ("name", "material", "resistor"):
        if key not in config:
            raise StripError(f"the cell parameters have no '{key}'")
    entries = config["resistor"]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise StripError("the cell parameters must list each resistor in a [[resistor]] table")
    design = read_design(config["design"]) if "design" in config else None
    sizes = set()
    resistors = []
    for entry in entries:
        name = entry.get("name")
        for key in ("a", "b"):
            if key not in entry:
                raise StripError(f"resistor {name} has no net '{key}'")
        if design is not None:
            if name not in design:
                raise StripError(f"the design file has no resistor {name!r}")
            values = design[name]
            if values.get("material") != config["material"]:
                raise StripError(f"resistor {name} is {values.get('material')!r} in the design file, not {config['material']!r}")
            size = (_strip_nm(values.get("w_um"), f"{name} w_um"), _strip_nm(values.get("l_um"), f"{name} l_um"))
            segments = values.get("segments")
            trim = _strip_nm(values.get("trim_l_um", 0), f"{name} trim_l_um")
            after = values.get("tap_segments")
        else:
            size = (_strip_nm(config.get("w_um"), "w_um"), _strip_nm(config.get("l_um"), "l_um"))
            segments = entry.get("segments")
            trim = _strip_nm(entry.get("trim_l_um", 0), f"{name} trim_l_um")
            after = entry.get("tap_after")
        sizes.add(size)
        resistor = {"name": name, "segments": segments, "trim": trim, "a": entry["a"], "b": entry["b"],
                    "mode": entry.get("mode", "series")}
        if "tap" in entry:
            if after is None:
                raise StripError(f"resistor {name} has a tap but no count of segments before it")
            resistor["tap"] = (entry["tap"], after)
        resistors.append(resistor)
    if len(sizes) != 1:
        raise StripError(f"every segment of a strip has one size, not {sorted(sizes)}")
    (w, l), = sizes
    params = {
        "material": config["material"],
        "w": w,
        "l": l,
        "resistors": resistors,
        "rows": config.get("rows", 2),
        "pattern": config.get("pattern", "interleaved"),
        "dummies": config.get("dummies", 1),
        "dummy_net": config.get("dummy_net", "sub"),
    }
    if "ring_width" in config:
        params["ring_width"] = _strip_nm(config["ring_width"], "ring_width")
    if "ring_contact_pitch" in config:
        params["ring_contact_pitch"] = _strip_nm(config["ring_contact_pitch"], "ring_contact_pitch")
    return params


def build_strip_cell(config, gds_path):
    """Draw a resistor strip sample cell into a GDS file and return the strip instance."""
    strip = resistor_strip_template().generate(name="strip", params=strip_params(config))
    write_gds(config.get("name"), [strip, list(strip.pins.values())], gds_path)
    return strip


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a sample cell from its parameter file.")
    parser.add_argument("parameters", type=Path, help="the cell's TOML parameter file")
    parser.add_argument("gds", type=Path, help="the GDS file to write")
    args = parser.parse_args(argv)
    try:
        config = tomllib.loads(args.parameters.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: cannot read {args.parameters}: {error}", file=sys.stderr)
        return 1
    print(f"building {config.get('name')} from {args.parameters}")
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    partial = args.gds.with_suffix(".partial.gds")
    try:
        if "material" in config:
            build_strip_cell(config, partial)
        else:
            build_npn_array_cell(config, partial)
    except (NpnArrayError, RingError, StripError) as error:
        partial.unlink(missing_ok=True)
        print(f"error: {args.parameters}: {error}", file=sys.stderr)
        return 1
    partial.replace(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
