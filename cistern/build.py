# Sample cell builder

import argparse
import math
import sys
import tomllib
from pathlib import Path

from .klayout_writer import write_gds
from .primitives.cmim_tile import CmimTileError, cmim_tile_template, tile_params
from .primitives.mos_row import MosRowError, mos_row_template
from .primitives.npn_array import NpnArrayError, npn_array_template
from .primitives.resistor_strip import StripError, resistor_strip_template
from .primitives.substrate_ring import RingError

NM_PER_UM = 1000
ROOT = Path(__file__).resolve().parent.parent


def _nm(value, key, error=NpnArrayError):
    """Return a length in um as whole nm, or fail on a length that rounding to 1 nm would change."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{key} must be a finite length in um, not {value!r}")
    nm = int(round(value * NM_PER_UM))
    if abs(value * NM_PER_UM - nm) > 1e-6:
        raise error(f"{key} = {value} um is not a whole number of nm")
    return nm


def ring_params(config, convert):
    """Return the ring width and contact pitch of a cell's parameters in nm, where it gives them."""
    return {key: convert(config[key], key) for key in ("ring_width", "ring_contact_pitch") if key in config}


def refuse_unknown(table, known, subject, error):
    """Fail on keys of a cell file table that the template does not read, naming them and the known ones."""
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise error(f"{subject} unknown keys {', '.join(unknown)}; the known keys are {', '.join(sorted(known))}")


def build_cell(template, params, config, gds_path):
    """Draw one template instance and its pins, as the cell's ports, into a GDS file and return the instance."""
    instance = template.generate(name="cell", params=params)
    write_gds(config.get("name"), [instance, list(instance.pins.values())], gds_path)
    return instance


NPN_CELL_KEYS = {"name", "units", "pattern", "dummy_rings", "model", "le", "we", "ring_width", "ring_contact_pitch"}


def npn_array_params(config):
    """Return the npn array template parameters of a cell's TOML parameters."""
    refuse_unknown(config, NPN_CELL_KEYS, "the cell parameters have", NpnArrayError)
    for key in ("name", "units", "pattern", "dummy_rings", "model", "le", "we"):
        if key not in config:
            raise NpnArrayError(f"the cell parameters have no '{key}'")
    if (config["model"], config["le"], config["we"]) != ("npn13G2", "0.9u", "0.07u"):
        raise NpnArrayError("the npn array draws npn13G2 units with le = 0.9u and we = 0.07u only")
    if not isinstance(config["units"], list):
        raise NpnArrayError(f"units must list the unit counts of Q1 and Q2, not {config['units']!r}")
    rings = config["dummy_rings"]
    if isinstance(rings, bool) or not isinstance(rings, int) or rings < 0:
        raise NpnArrayError(f"dummy_rings must be a whole number of 0 or more, not {rings!r}")
    params = {
        "units": tuple(config["units"]),
        "pattern": config["pattern"],
        "dummy_rings": config["dummy_rings"],
    }
    return params | ring_params(config, _nm)


def build_npn_array_cell(config, gds_path):
    """Draw an npn array sample cell into a GDS file and return the array instance."""
    return build_cell(npn_array_template(), npn_array_params(config), config, gds_path)


def _strip_nm(value, key):
    return _nm(value, key, StripError)


def read_design(path, section, error):
    """Return one table of the sizing's design-parameter file, or fail with the template's error."""
    try:
        design = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise error(f"cannot read the design file {path}: {problem}") from None
    if not isinstance(design.get(section), dict):
        raise error(f"the design file {path} has no [{section}] table")
    return design[section]


STRIP_CELL_KEYS = {"name", "material", "design", "w_um", "l_um", "rows", "pattern", "dummies", "dummy_net", "ring_width",
                   "ring_contact_pitch", "resistor"}
STRIP_RESISTOR_KEYS = {"name", "a", "b", "tap", "mode", "segments", "trim_l_um", "tap_after"}

# Keys that a strip takes from the design file once it names one, in the cell and in each [[resistor]]
STRIP_DESIGN_KEYS = {"cell": ("w_um", "l_um"), "resistor": ("segments", "trim_l_um", "tap_after")}


def strip_params(config):
    """Return the resistor strip template parameters of a cell's TOML parameters."""
    refuse_unknown(config, STRIP_CELL_KEYS, "the cell parameters have", StripError)
    for key in ("name", "material", "resistor"):
        if key not in config:
            raise StripError(f"the cell parameters have no '{key}'")
    entries = config["resistor"]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise StripError("the cell parameters must list each resistor in a [[resistor]] table")
    for entry in entries:
        refuse_unknown(entry, STRIP_RESISTOR_KEYS, f"resistor {entry.get('name')} has", StripError)
    design = read_design(config["design"], "resistors", StripError) if "design" in config else None

    # Refuse sizes and counts that the design file overrides
    if design is not None:
        given = [key for key in STRIP_DESIGN_KEYS["cell"] if key in config]
        given += [f"{key} of resistor {entry.get('name')}" for entry in entries for key in STRIP_DESIGN_KEYS["resistor"]
                  if key in entry]
        if given:
            raise StripError(f"{', '.join(given)} come from the design file {config['design']}, not from the cell")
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
    return params | ring_params(config, _strip_nm)


def build_strip_cell(config, gds_path):
    """Draw a resistor strip sample cell into a GDS file and return the strip instance."""
    return build_cell(resistor_strip_template(), strip_params(config), config, gds_path)


def _mos_nm(value, key):
    return _nm(value, key, MosRowError)


def _count(value, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MosRowError(f"{key} must be a positive whole number, not {value!r}")
    return value


MOS_CELL_KEYS = {"name", "device", "design", "section", "w_um", "l_um", "ng", "rows", "pattern", "dummies", "ring_net",
                 "ring_width", "ring_contact_pitch", "transistor"}
MOS_TRANSISTOR_KEYS = {"name", "d", "g", "s", "units"}


def mos_row_params(config):
    """Return the MOS row template parameters of a cell's TOML parameters."""
    refuse_unknown(config, MOS_CELL_KEYS, "the cell parameters have", MosRowError)
    for key in ("name", "device", "transistor", "ring_net"):
        if key not in config:
            raise MosRowError(f"the cell parameters have no '{key}'")
    entries = config["transistor"]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise MosRowError("the cell parameters must list each transistor in a [[transistor]] table")
    for entry in entries:
        refuse_unknown(entry, MOS_TRANSISTOR_KEYS, f"transistor {entry.get('name')} has", MosRowError)

    # Read the finger size from the design file's section, or from the cell itself
    if "design" in config:
        if "section" not in config:
            raise MosRowError("a cell that names a design file must name its section too")
        section = read_design(config["design"], config["section"], MosRowError)
        for key in ("w_um", "l_um", "ng"):
            if key in config:
                raise MosRowError(f"'{key}' comes from the design file's [{config['section']}], not from the cell")
    else:
        section = config
    for key in ("w_um", "l_um", "ng"):
        if key not in section:
            raise MosRowError(f"the finger size has no '{key}'")
    fingers_per_unit = _count(section["ng"], "ng")
    unit_width = _mos_nm(section["w_um"], "w_um")
    if unit_width % fingers_per_unit:
        raise MosRowError(f"a unit {unit_width} nm wide does not split into {fingers_per_unit} equal whole-nm fingers")

    transistors = []
    for entry in entries:
        units = entry.get("units")
        if isinstance(units, str):
            if "design" not in config:
                raise MosRowError(f"transistor {entry.get('name')} takes its units from '{units}', but the cell names no design file")
            if units not in section:
                raise MosRowError(f"transistor {entry.get('name')} takes its units from '{units}', which is not in the design")
            units = section[units]
        units = _count(units, f"the units of transistor {entry.get('name')}")
        item = {key: entry[key] for key in ("name", "d", "g", "s") if key in entry}
        transistors.append(dict(item, fingers=units * fingers_per_unit))
    params = {
        "device": config["device"],
        "w": unit_width // fingers_per_unit,
        "l": _mos_nm(section["l_um"], "l_um"),
        "transistors": transistors,
        "rows": config.get("rows", 1),
        "pattern": config.get("pattern", "centroid"),
        "dummies": config.get("dummies", 1),
        "ring_net": config["ring_net"],
    }
    return params | ring_params(config, _mos_nm)


def build_mos_row_cell(config, gds_path):
    """Draw a MOS row sample cell into a GDS file and return the row instance."""
    return build_cell(mos_row_template(), mos_row_params(config), config, gds_path)


def build_cmim_tile_cell(config, gds_path):
    """Draw a cmim tile sample cell into a GDS file and return the tile instance."""
    return build_cell(cmim_tile_template(), tile_params(config), config, gds_path)


# Key that selects each template, with the template's name and the builder of its cells
TEMPLATES = {
    "units": ("npn array", build_npn_array_cell),
    "material": ("resistor strip", build_strip_cell),
    "device": ("MOS row", build_mos_row_cell),
    "unit_w_um": ("cmim tile", build_cmim_tile_cell),
}


class TemplateChoiceError(ValueError):
    """A cell file whose keys select no template or several."""


def template_builder(config):
    """Return the builder of the one template that a cell file's keys select."""
    found = [key for key in TEMPLATES if key in config]
    choices = ", ".join(f"'{key}' ({name})" for key, (name, _) in TEMPLATES.items())
    if not found:
        raise TemplateChoiceError(f"no key selects a template; give exactly one of {choices}")
    if len(found) > 1:
        keys = ", ".join(repr(key) for key in found[:-1]) + f" and {found[-1]!r}"
        raise TemplateChoiceError(f"keys {keys} select {len(found)} templates; give exactly one of {choices}")
    return TEMPLATES[found[0]][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a sample cell from its parameter file.")
    parser.add_argument("parameters", type=Path, help="the cell's TOML parameter file")
    parser.add_argument("gds", type=Path, help="the GDS file to write")
    args = parser.parse_args(argv)
    try:
        config = tomllib.loads(args.parameters.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"error: cannot read {args.parameters}: {error}", file=sys.stderr)
        return 1
    print(f"building {config.get('name')} from {args.parameters}")
    partial = args.gds.with_suffix(".partial.gds")
    try:
        builder = template_builder(config)
        args.gds.parent.mkdir(parents=True, exist_ok=True)
        builder(config, partial)
    except (TemplateChoiceError, CmimTileError, MosRowError, NpnArrayError, RingError, StripError) as error:
        partial.unlink(missing_ok=True)
        print(f"error: {args.parameters}: {error}", file=sys.stderr)
        return 1
    partial.replace(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
