# Cell parameter file reading for the schematic generators

import math
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLAIN_NAME = re.compile(r"[A-Za-z0-9_]+")
ABSENT = object()


class CellFileError(ValueError):
    pass


def project_path(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return path.name


def load(path, label):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellFileError(f"{label}: not a readable TOML file ({error})") from error
    except OSError as error:
        raise CellFileError(f"{label}: cannot be read ({error.strerror})") from error


def take(table, key, kind, where, default=ABSENT):
    if key not in table:
        if default is ABSENT:
            raise CellFileError(f"{where}: key '{key}' is missing")
        return default
    value = table[key]

    # check the type, with booleans refused as numbers
    if kind == "name":
        good = isinstance(value, str) and PLAIN_NAME.fullmatch(value) is not None
        wanted = "a name of letters, digits and underscores"
    elif kind == "whole":
        good = isinstance(value, int) and not isinstance(value, bool)
        wanted = "a whole number"
    elif kind == "length":
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        wanted = "a finite number of um"
    elif kind == "text":
        good = isinstance(value, str)
        wanted = "a string"
    elif kind == "table":
        good = isinstance(value, dict)
        wanted = "a table"
    else:
        good = isinstance(value, list) and bool(value) and all(isinstance(entry, dict) for entry in value)
        wanted = "a non-empty array of tables"
    if not good:
        raise CellFileError(f"{where}: key '{key}' must be {wanted}, not {value!r}")

    # keep lengths exact so that grid checks and printing see the written digits
    if kind == "length":
        return Decimal(repr(value)) if isinstance(value, float) else Decimal(value)
    return value


def run(arguments, script, read_cell, schematic):
    """Write the schematic of one cell file, or print why not and leave the old file as it was."""
    name = Path(script).stem
    if len(arguments) != 2:
        print(f"usage: python {project_path(script)} CELL.toml CELL.spice", file=sys.stderr)
        return 2
    source, target = arguments

    # build the whole text before writing anything
    try:
        text = schematic(read_cell(source))
    except CellFileError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    Path(target).write_text(text)
    print(f"{name}: wrote {target}")
    return 0
