# Sample cell builder

import argparse
import sys
import tomllib
from pathlib import Path

from .klayout_writer import write_gds
from .primitives.npn_array import NpnArrayError, npn_array_template
from .primitives.substrate_ring import RingError

NM_PER_UM = 1000


def _nm(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NpnArrayError(f"{key} must be a length in um, not {value!r}")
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
        build_npn_array_cell(config, partial)
    except (NpnArrayError, RingError) as error:
        partial.unlink(missing_ok=True)
        print(f"error: {args.parameters}: {error}", file=sys.stderr)
        return 1
    partial.replace(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
