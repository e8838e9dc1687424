# Layout checks of the built cells

import argparse
import sys
from pathlib import Path

from . import emitter, guard_ring, latchup, wide_metal
from .layout import CellLayout, CheckError, Nets, Result, read_schematic

HEADER = ("cell", "rule", "worst", "limit", "verdict", "where")


def check_cell(name, gds, schematic_path):
    """Run the four checks on one cell and return their results, and the messages of those that could not run."""
    cell = CellLayout(gds)
    if cell.name != name:
        raise CheckError(f"{gds}: top cell is {cell.name}, not {name}")
    schematic = read_schematic(schematic_path, name)
    nets = Nets(cell)
    checks = {
        "LU.b": lambda: latchup.check(cell, nets, schematic),
        "wide metal": lambda: wide_metal.check(cell),
        "guard ring": lambda: guard_ring.check(cell, nets, schematic),
        "emitter": lambda: emitter.check(cell, schematic),
    }

    # run each check on its own, so that one that cannot run leaves the others' figures
    results, errors = [], []
    for title, run in checks.items():
        try:
            found = run()
        except CheckError as error:
            errors.append(f"{title}: {error}")
            results.append(Result(name, title, "cannot be checked", "-", False, str(error).splitlines()[0]))
            continue
        if not found:
            errors.append(f"{title}: returned no figure")
            results.append(Result(name, title, "returned no figure", "-", False))
        results += found
    return results, errors


def table(results):
    """Return the results as a text table with aligned columns."""
    rows = [HEADER] + [
        (result.cell, result.rule, result.worst, result.limit, "pass" if result.passed else "FAIL", result.where)
        for result in results
    ]
    widths = [max(len(row[index]) for row in rows) for index in range(len(HEADER))]
    lines = ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cistern.checks", description="Run the project's layout checks.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--layout", default="build/gds/{cell}.gds", help="layout path pattern")
    parser.add_argument("--schematic", default="cells/{cell}.spice", help="schematic path pattern")
    options = parser.parse_args(arguments)
    for key in ("layout", "schematic"):
        pattern = getattr(options, key)
        try:
            pattern.format(cell="x")
        except (AttributeError, IndexError, KeyError, ValueError):
            parser.error(f"--{key} {pattern!r} may hold the field {{cell}} and no other")

    results, broken = [], []
    for name in options.cells:
        gds = Path(options.layout.format(cell=name))
        schematic = Path(options.schematic.format(cell=name))
        print(f"checks: {name} ({gds}, {schematic})", flush=True)
        try:
            found, errors = check_cell(name, gds, schematic)
        except CheckError as error:
            print(f"checks: {name} cannot be checked: {error}", flush=True)
            broken.append(name)
            results.append(Result(name, "all", "cannot be checked", "-", False, str(error).splitlines()[0]))
            continue
        for error in errors:
            print(f"checks: {name} cannot be checked by {error}", flush=True)
        if errors:
            broken.append(name)
        failed = [result.rule for result in found if not result.passed]
        print(f"checks: {name}: {len(found) - len(failed)} of {len(found)} rules pass"
              + (f", failing {', '.join(failed)}" if failed else ""), flush=True)
        results += found

    # Print the table and the verdict
    print()
    print(table(results))
    failed = [result for result in results if not result.passed]
    print()
    for result in failed:
        print(f"FAIL {result.cell} {result.rule}: {result.worst}" + (f" at {result.where}" if result.where else ""))
    if broken:
        print(f"CHECKS FAIL: {len(broken)} cell(s) could not be checked ({', '.join(broken)}), "
              f"{len(failed) - len(broken)} other failing rule(s)")
        return 2
    if failed:
        print(f"CHECKS FAIL: {len(failed)} of {len(results)} rule(s) failed")
        return 1
    print(f"CHECKS PASS: {len(results)} rules on {len(options.cells)} cell(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
