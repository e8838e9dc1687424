# Guide example and key table tests

import hashlib
import importlib.util
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cistern import build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
ENVIRONMENT.update(PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
README_SECTION = "Adding a cell of your own"

# Each guide's example block, its key tables with the builder's key set, and its schematic generator
GUIDES = {
    "npn_array": {
        "example": "npn-array-cell-file",
        "generator": "npn_array_schematic",
        "cell": ("npn-array-cell-keys", "NPN_CELL_KEYS"),
        "nested": {},
    },
    "resistor_strip": {
        "example": "resistor-strip-cell-file",
        "generator": "resistor_strip_schematic",
        "cell": ("resistor-strip-cell-keys", "STRIP_CELL_KEYS"),
        "nested": {"resistor": ("resistor-strip-resistor-keys", "STRIP_RESISTOR_KEYS")},
    },
    "mos_row": {
        "example": "mos-row-cell-file",
        "generator": "mos_row_schematic",
        "cell": ("mos-row-cell-keys", "MOS_CELL_KEYS"),
        "nested": {"transistor": ("mos-row-transistor-keys", "MOS_TRANSISTOR_KEYS")},
    },
}

HEADINGS = ["Key", "Type", "Unit", "Default", "Meaning"]
INDENT = "   "
OPTION = re.compile(r"   :([\w-]+):(.*)")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


# TOML types that a key table may name
TYPES = {
    "string": lambda value: isinstance(value, str),
    "integer": whole,
    "number": lambda value: whole(value) or isinstance(value, float),
    "array of integers": lambda value: isinstance(value, list) and all(whole(item) for item in value),
    "array of strings": lambda value: isinstance(value, list) and all(isinstance(item, str) for item in value),
    "array of tables": lambda value: isinstance(value, list) and all(isinstance(item, dict) for item in value),
}


class GuideError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GuideError(f"{path}: cannot be read ({error.strerror})") from None


def directive(text, kind, name):
    """Return the argument, options and body lines of the one directive of a kind that carries :name: name."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not line.startswith(f".. {kind}::"):
            continue

        # read the options, then the indented body up to the first line outside it
        options = {"argument": line.partition("::")[2].strip()}
        position = index + 1
        while position < len(lines) and (match := OPTION.fullmatch(lines[position])):
            options[match[1]] = match[2].strip()
            position += 1
        body = []
        while position < len(lines) and (not lines[position].strip() or lines[position].startswith(INDENT)):
            body.append(lines[position][len(INDENT):])
            position += 1
        if options.get("name") == name:
            found.append((options, body))
    if len(found) != 1:
        raise GuideError(f"{len(found)} {kind} directives carry the name {name}, not one")
    options, body = found[0]
    while body and not body[0].strip():
        body.pop(0)
    while body and not body[-1].strip():
        body.pop()
    if not body:
        raise GuideError(f"the {kind} {name} has no body")
    return options, body


def example_file(text, name):
    """Return the cell name, text and values of a guide's example cell file."""
    options, body = directive(text, "code-block", name)
    if options["argument"] != "toml":
        raise GuideError(f"the block {name} is {options['argument'] or 'of no language'}, not toml")
    caption = re.fullmatch(r"cells/(\w+)\.toml", options.get("caption", ""))
    if not caption:
        raise GuideError(f"the block {name} has the caption {options.get('caption')!r}, not cells/CELL.toml")
    content = "\n".join(body) + "\n"
    try:
        values = tomllib.loads(content)
    except tomllib.TOMLDecodeError as error:
        raise GuideError(f"the block {name} is no TOML file ({error})") from None
    if values.get("name") != caption[1]:
        raise GuideError(f"the block {name} names the cell {values.get('name')!r}, but its caption {caption[1]!r}")
    return caption[1], content, values


def table_rows(text, name):
    """Return the rows of a list-table as lists of cell texts, the header rows included."""
    options, body = directive(text, "list-table", name)
    rows = []
    for line in body:
        if not line.strip():
            continue
        if match := re.fullmatch(r"\* -(?: (.*))?", line):
            rows.append([match[1] or ""])
        elif rows and (match := re.fullmatch(r"  -(?: (.*))?", line)):
            rows[-1].append(match[1] or "")
        elif rows and line.startswith("    "):
            rows[-1][-1] = f"{rows[-1][-1]} {line.strip()}".strip()
        else:
            raise GuideError(f"table {name}: cannot read the line {line!r}")
    sizes = sorted({len(row) for row in rows})
    if len(sizes) != 1:
        raise GuideError(f"table {name} has rows of {sizes} cells")
    if options.get("header-rows") != "1":
        raise GuideError(f"table {name} must have one header row, not {options.get('header-rows')!r}")
    return rows


def key_table(text, name):
    """Return the keys of a guide's key table, each with its types, unit and default."""
    rows = table_rows(text, name)
    if rows[0] != HEADINGS:
        raise GuideError(f"table {name} has the headings {rows[0]}, not {HEADINGS}")
    keys = {}
    for key_cell, kind, unit, default, _ in rows[1:]:
        key = re.fullmatch(r"``(\w+)``", key_cell)
        if not key:
            raise GuideError(f"table {name}: the key cell {key_cell!r} is not one ``key``")
        kinds = kind.split(" or ")
        unknown = [item for item in kinds if item not in TYPES]
        if unknown:
            raise GuideError(f"table {name}: key {key[1]} has the unknown type {' or '.join(unknown)}")
        if key[1] in keys:
            raise GuideError(f"table {name} lists {key[1]} twice")
        keys[key[1]] = {"types": kinds, "unit": unit, "default": default}
    if not keys:
        raise GuideError(f"table {name} lists no key")
    return keys


def key_problems(keys, known):
    """Return the keys that a table lists and the builder does not know, and those that it leaves out."""
    problems = [f"lists {key}, which the builder does not know" for key in sorted(set(keys) - set(known))]
    problems += [f"leaves out {key}, which the builder reads" for key in sorted(set(known) - set(keys))]
    return problems


def unit_problems(keys):
    """Return every key whose unit does not fit its type, since every number of a cell file is a length in um."""
    problems = []
    for key, row in keys.items():
        if ("number" in row["types"]) != (row["unit"] == "µm") or (key.endswith("_um") and row["unit"] != "µm"):
            problems.append(f"{key} is {' or '.join(row['types'])} in {row['unit'] or 'no unit'}")
    return problems


def value_problems(values, keys, nested, where):
    """Return every value of a cell file that its table does not allow, and every required key that it leaves out."""
    problems = []
    for key, value in values.items():
        if key not in keys:
            problems.append(f"{where}: {key} is not in the table")
            continue
        kinds = keys[key]["types"]
        if not any(TYPES[kind](value) for kind in kinds):
            problems.append(f"{where}: {key} = {value!r} is not {' or '.join(kinds)}")
        if key in nested and isinstance(value, list):
            for number, entry in enumerate(value, start=1):
                if isinstance(entry, dict):
                    problems += value_problems(entry, nested[key], {}, f"{where} [[{key}]] {number}")
    problems += [f"{where}: {key} is required and missing" for key, row in keys.items()
                 if row["default"] == "required" and key not in values]
    return problems


def readme_steps(text, title=README_SECTION):
    """Return the configuration text and the signoff command of a README section."""
    sections = [part for part in re.split(r"^## ", text, flags=re.M) if part.splitlines()[0].strip() == title]
    if len(sections) != 1:
        raise GuideError(f"{len(sections)} sections are titled {title!r}, not one")
    blocks = re.findall(r"^```(\w*)\n(.*?)^```", sections[0], flags=re.M | re.S)
    configurations = [body for kind, body in blocks if kind == "toml"]
    commands = [line for kind, body in blocks if kind == "sh" for line in body.splitlines()
                if line.startswith("signoff run ")]
    if len(configurations) != 1 or len(commands) != 1:
        raise GuideError(f"section {title!r} has {len(configurations)} configurations and {len(commands)} "
                         "signoff run commands, not one of each")
    return configurations[0], shlex.split(commands[0])


def load_generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def guide_text(guide):
    return read_text(ROOT / "doc" / f"{guide}.rst")


def run(arguments, folder):
    print(f"check: {' '.join(map(str, arguments))} in {folder}")
    return subprocess.run([str(argument) for argument in arguments], cwd=folder, capture_output=True, text=True,
                          timeout=600, env=ENVIRONMENT)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_signoff(folder, arguments, cells):
    """Run a signoff command in a project folder and check that each group it asks for passed on every cell."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    groups = arguments[arguments.index("--only") + 1].split(",")
    result = run(arguments, folder)
    print(result.stdout)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines and lines[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr

    # read the report and refuse one that did not read the files just written
    config = tomllib.loads((folder / arguments[2]).read_text())
    report = json.loads((folder / "build" / "signoff" / config.get("name", Path(arguments[2]).stem) / "report.json")
                        .read_text())
    for cell in cells:
        for path in (f"build/gds/{cell}.gds", f"cells/{cell}.spice"):
            assert report["inputs"].get(path) == digest(folder / path), f"signoff did not read {path} as written"
    for group in groups:
        check = report["checks"][group]
        verdicts = {item["name"]: item["status"] for item in check["items"]}
        print(f"check: {group} {check['status']}, {verdicts}")
        assert check["status"] == "pass"
        assert verdicts == {cell: "pass" for cell in cells}
    return report


@pytest.fixture(scope="module")
def examples(tmp_path_factory):
    """Build every guide's example cell file in a scratch project and return what each step gave."""
    folder = tmp_path_factory.mktemp("examples")
    (folder / "cells").mkdir()
    records = {}
    for guide, setting in GUIDES.items():
        name, content, _ = example_file(guide_text(guide), setting["example"])
        source = folder / "cells" / f"{name}.toml"
        source.write_text(content)
        gds = folder / "build" / "gds" / f"{name}.gds"
        spice = folder / "cells" / f"{name}.spice"
        chosen = folder / f"{name}.chosen.spice"
        records[guide] = {
            "name": name,
            "gds": gds,
            "spice": spice,
            "chosen": chosen,
            "build": run([sys.executable, "-m", "cistern.build", source, gds], folder),
            "schematic": run([sys.executable, ROOT / "cells" / f"{setting['generator']}.py", source, spice], folder),
            "choice": run([sys.executable, ROOT / "cells" / "schematic.py", source, chosen], folder),
        }
    return folder, records


@pytest.mark.parametrize("guide", GUIDES)
def test_example_builds(guide, examples):
    _, records = examples
    record = records[guide]
    name = record["name"]

    print(f"check: {guide} example {name} builds a GDS whose top cell is {name}")
    assert record["build"].returncode == 0, record["build"].stdout + record["build"].stderr
    layout = db.Layout()
    layout.read(str(record["gds"]))
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert not layout.top_cell().bbox().empty()

    print(f"check: {guide} example {name} gets a schematic from {GUIDES[guide]['generator']}")
    assert record["schematic"].returncode == 0, record["schematic"].stdout + record["schematic"].stderr
    lines = record["spice"].read_text().splitlines()
    assert [line.split()[1] for line in lines if line.startswith(".subckt ")] == [name]
    assert lines[-1] == f".ends {name}"

    print(f"check: cells/schematic.py, which make calls, writes the same schematic for {name}")
    assert record["choice"].returncode == 0, record["choice"].stdout + record["choice"].stderr
    assert record["chosen"].read_text() == record["spice"].read_text()


def test_examples_pass_drc_and_lvs(examples):
    folder, records = examples
    cells = [record["name"] for record in records.values()]
    for guide, record in records.items():
        assert record["build"].returncode == 0 and record["schematic"].returncode == 0, f"{guide} example did not build"
    config = folder / "signoff" / "guide_examples.toml"
    config.parent.mkdir()
    config.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\n'
                      f"cells = {json.dumps(cells)}\n"
                      'layout = "build/gds/{cell}.gds"\nschematic = "cells/{cell}.spice"\n')
    print(f"check: the guides' examples {', '.join(cells)} pass drc and lvs")
    check_signoff(folder, ["signoff", "run", "signoff/guide_examples.toml", "--only", "drc,lvs"], cells)


@pytest.mark.parametrize("guide", GUIDES)
def test_tables_list_the_builders_keys(guide):
    text = guide_text(guide)
    setting = GUIDES[guide]
    for table, constant in [setting["cell"], *setting["nested"].values()]:
        print(f"check: table {table} of doc/{guide}.rst lists exactly cistern.build.{constant}")
        assert key_problems(key_table(text, table), getattr(build, constant)) == []


@pytest.mark.parametrize("guide", GUIDES)
def test_tables_give_lengths_in_um(guide):
    text = guide_text(guide)
    setting = GUIDES[guide]
    for table, _ in [setting["cell"], *setting["nested"].values()]:
        print(f"check: every number of table {table} is a length in µm")
        assert unit_problems(key_table(text, table)) == []


@pytest.mark.parametrize("guide", GUIDES)
def test_example_follows_its_table(guide):
    text = guide_text(guide)
    setting = GUIDES[guide]
    name, _, values = example_file(text, setting["example"])
    keys = key_table(text, setting["cell"][0])
    nested = {key: key_table(text, table) for key, (table, _) in setting["nested"].items()}
    print(f"check: every key of {name} is in the tables of doc/{guide}.rst with its type, and every required key is given")
    assert value_problems(values, keys, nested, name) == []


def test_tables_agree_with_the_generators():
    print("check: the npn table lists exactly the npn generator's keys, its required keys as required with their types")
    npn = key_table(guide_text("npn_array"), "npn-array-cell-keys")
    generator = load_generator("npn_array_schematic")
    assert key_problems(npn, [*generator.REQUIRED, *generator.LAYOUT_KEYS]) == []
    kinds = {str: "string", int: "integer", list: "array of integers"}
    for key, kind in generator.REQUIRED.items():
        assert npn[key]["default"] == "required" and npn[key]["types"] == [kinds[kind]], key

    print("check: the strip tables list exactly the strip generator's keys, the design-file keys among them")
    strip = load_generator("resistor_strip_schematic")
    cell = key_table(guide_text("resistor_strip"), "resistor-strip-cell-keys")
    resistor = key_table(guide_text("resistor_strip"), "resistor-strip-resistor-keys")
    assert key_problems(cell, strip.CELL_KEYS) == []
    assert key_problems(resistor, strip.RESISTOR_KEYS) == []
    assert set(strip.DESIGN_KEYS["cell"]) <= set(cell) and set(strip.DESIGN_KEYS["resistor"]) <= set(resistor)

    print("check: the MOS tables list exactly the MOS generator's keys")
    mos = load_generator("mos_row_schematic")
    assert key_problems(key_table(guide_text("mos_row"), "mos-row-cell-keys"), mos.CELL_KEYS) == []
    assert key_problems(key_table(guide_text("mos_row"), "mos-row-transistor-keys"), mos.TRANSISTOR_KEYS) == []


# Guide reader on broken input
CASE_TEXT = read_text(CASES / "guide_cases.rst")


def test_reader_takes_a_good_table_and_file():
    print("check: the reader takes a well-formed table")
    keys = key_table(CASE_TEXT, "good-keys")
    assert list(keys) == ["name", "units", "le", "ring_width"]
    assert keys["ring_width"] == {"types": ["number"], "unit": "µm", "default": "0.78"}
    assert unit_problems(keys) == []
    print("check: the reader takes a cell file whose name agrees with its caption")
    name, content, values = example_file(CASE_TEXT, "good-file")
    assert name == "good" and content.startswith('name = "good"\n')
    assert value_problems(values, keys, {}, name) == []


@pytest.mark.parametrize("kind, name, message", [
    ("list-table", "absent-keys", "0 list-table directives carry the name absent-keys"),
    ("code-block", "twice-file", "2 code-block directives carry the name twice-file"),
    ("code-block", "empty-file", "has no body"),
])
def test_reader_refuses_a_missing_or_repeated_block(kind, name, message):
    print(f"check: {kind} {name} is refused")
    with pytest.raises(GuideError, match=message):
        directive(CASE_TEXT, kind, name)


@pytest.mark.parametrize("name, message", [
    ("ragged-keys", r"rows of \[4, 5\] cells"),
    ("paired-keys", "is not one ``key``"),
    ("float-keys", "unknown type float"),
    ("parameter-keys", "has the headings"),
])
def test_reader_refuses_a_garbled_table(name, message):
    print(f"check: table {name} is refused")
    with pytest.raises(GuideError, match=message):
        key_table(CASE_TEXT, name)


@pytest.mark.parametrize("name, message", [
    ("garbled-file", "is no TOML file"),
    ("other-name-file", "names the cell 'npn_1to4', but its caption 'other_name'"),
])
def test_reader_refuses_a_garbled_cell_file(name, message):
    print(f"check: block {name} is refused")
    with pytest.raises(GuideError, match=message):
        example_file(CASE_TEXT, name)


def test_reader_refuses_a_missing_guide(tmp_path):
    print("check: a guide that is not there is refused")
    with pytest.raises(GuideError, match="cannot be read"):
        read_text(tmp_path / "absent.rst")


def test_key_comparison_reports_both_ways():
    good = key_table(CASE_TEXT, "good-keys")
    short = key_table(CASE_TEXT, "short-keys")
    print("check: a table that leaves out le, as the old npn table did, is reported")
    assert key_problems(short, good) == ["leaves out le, which the builder reads"]
    print("check: a table that lists a key the builder does not know is reported")
    assert key_problems(good, short) == ["lists le, which the builder does not know"]


def test_lengths_in_nm_are_reported():
    print("check: a length in nm, as the old strip table gave w and l, is reported")
    assert unit_problems(key_table(CASE_TEXT, "nm-keys")) == ["w is number in nm"]


def test_values_against_the_table_are_reported():
    keys = key_table(CASE_TEXT, "good-keys")
    print("check: le = 0.9, which the builder refuses, is reported against the string type")
    _, _, values = example_file(CASE_TEXT, "le-number-file")
    assert value_problems(values, keys, {}, "le_number") == ["le_number: le = 0.9 is not string"]
    print("check: a cell file without a required key is reported")
    _, _, values = example_file(CASE_TEXT, "no-units-file")
    assert value_problems(values, keys, {}, "no_units") == ["no_units: units is required and missing"]
    print("check: a key that is in no table is reported")
    assert value_problems({"name": "x", "units": [1], "le": "0.9u", "nets": "c1"}, keys, {}, "x") == [
        "x: nets is not in the table"]


# README reader on broken input
README_CASES = read_text(CASES / "guide_readme_cases.md")


@pytest.mark.parametrize("title, message", [
    ("Absent", "0 sections are titled 'Absent'"),
    ("No command", "1 configurations and 0 signoff run commands"),
    ("Two configurations", "2 configurations and 1 signoff run commands"),
    ("Two commands", "1 configurations and 2 signoff run commands"),
])
def test_readme_reader_refuses_unclear_steps(title, message):
    print(f"check: README section {title!r} is refused")
    with pytest.raises(GuideError, match=message):
        readme_steps(README_CASES, title)


@pytest.fixture(scope="module")
def own_project(tmp_path_factory):
    """Follow the README's steps for a cell of your own in a scratch copy of the project, up to make checks."""
    configuration, command = readme_steps(read_text(ROOT / "README.md"))
    cells = tomllib.loads(configuration)["library"]["cells"]
    name, content, _ = example_file(guide_text("mos_row"), GUIDES["mos_row"]["example"])
    assert cells == [name], f"the README's configuration lists {cells}, not the MOS guide's example {name}"

    # copy what make needs: the Makefile, the generators and the design file
    folder = tmp_path_factory.mktemp("own_project")
    (folder / "cells").mkdir()
    shutil.copy2(ROOT / "Makefile", folder)
    for path in [*(ROOT / "cells").glob("*.py"), ROOT / "cells" / "bandgap_design.toml"]:
        shutil.copy2(path, folder / "cells")
    (folder / "cells" / f"{name}.toml").write_text(content)
    (folder / command[2]).parent.mkdir(parents=True, exist_ok=True)
    (folder / command[2]).write_text(configuration)

    # Point make at the checkout's Python and package, and keep it from remaking the environment's stamp, so that
    # the scratch copy never reinstalls the package into the checkout's environment.
    stamp = ROOT / ".venv" / ".installed"
    made = run(["make", "-o", stamp, f"PY={sys.executable}", f"STAMP={stamp}", f"PYTHONPATH={ROOT}", "checks"], folder)
    print(made.stdout[-2000:])
    assert made.returncode == 0, made.stdout + made.stderr
    return folder, command, cells


def test_readme_steps_build_the_cell(own_project):
    folder, _, cells = own_project
    for cell in cells:
        print(f"check: make wrote build/gds/{cell}.gds and cells/{cell}.spice in the scratch copy")
        assert (folder / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
        assert (folder / "cells" / f"{cell}.spice").read_text().startswith("* Generated by cells/mos_row_schematic.py")


def test_readme_steps_sign_off_the_cell(own_project):
    folder, command, cells = own_project
    print(f"check: the README's command {' '.join(command)} passes its groups on {', '.join(cells)}")
    assert command[:2] == ["signoff", "run"] and "--only" in command
    check_signoff(folder, command, cells)
