# Resistor strip report

import argparse
import sys
import tomllib
from collections import Counter
from pathlib import Path

from .build import ROOT, strip_params
from .primitives.resistor_strip import SHEET_OHM, VIA_OHM, StripError, draw_resistor_strip


def resistor_values(config):
    """Return each resistor's value in ohm at tt and 27 C from the sizing's design file and resistor table."""
    from .bandgap.characterise import load_resistors
    from .bandgap.sizing import read_design

    design = read_design(ROOT / config["design"])
    table = load_resistors()
    return {entry["name"]: getattr(design, entry["name"]).resistance(table, "res_typ", 27) for entry in config["resistor"]}


def counted(count, noun):
    """Return a count with its noun, singular for one."""
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def report(config):
    """Return the report lines of one strip cell."""
    drawn = draw_resistor_strip(**strip_params(config))
    geometry = drawn["geometry"]
    values = resistor_values(config) if "design" in config else {}
    kinds = Counter((link.resistor, link.kind) for link in drawn["links"])
    lines = [f"{config['name']}: {counted(geometry.rows, 'row')} of {counted(geometry.columns, 'segment')}, "
             f"pitch {geometry.pitch_x} nm, strip {geometry.width / 1000:.1f} x {geometry.height / 1000:.1f} um inside the ring, "
             f"{geometry.cuts} x {geometry.cuts} via arrays"]
    lines += [f"  {row}" for row in drawn["pattern"]]
    lines.append(f"  sheet {SHEET_OHM} ohm/sq, vias {VIA_OHM} ohm per cut")
    for resistor in drawn["resistors"]:
        wiring = drawn["wiring_ohm"][resistor.name]
        links = ", ".join(counted(kinds[(resistor.name, kind)], kind) for kind in ("bridge", "stack", "jump"))
        line = (f"  {resistor.name} ({resistor.letter}): {counted(resistor.segments, 'segment')}"
                f"{' and a trim' if resistor.trim else ''}, length-weighted centroid {drawn['centroid_nm'][resistor.name]:.0f} nm from the centre, "
                f"{links}, straps and vias {wiring:.2f} ohm")
        if resistor.name in values:
            line += f", {values[resistor.name] / 1e3:.2f} kohm, share {100 * wiring / values[resistor.name]:.4f} %"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the pattern, centroids and strap resistance of a strip cell.")
    parser.add_argument("parameters", type=Path, nargs="+", help="the cells' TOML parameter files")
    args = parser.parse_args(argv)
    for path in args.parameters:
        try:
            config = tomllib.loads(path.read_text())
            print("\n".join(report(config)))
        except (OSError, tomllib.TOMLDecodeError, StripError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
