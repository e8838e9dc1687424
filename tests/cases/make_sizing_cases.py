# Design file cases for the sizing tests

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "cells" / "bandgap_design.toml"
CASES = Path(__file__).resolve().parent


def without_variants(text):
    return text.split("\n# compared variants")[0].rstrip("\n") + "\n"


def section(text, name):
    """Return the start and end of a [name] table's lines in the text."""
    start = text.index(f"\n[{name}]")
    following = text.find("\n[", start + 1)
    return start, len(text) if following < 0 else following


def change(text, name, key, replace):
    """Return the text with key of table name (or the top level for name None) rewritten by replace."""
    start, end = (0, text.index("\n[")) if name is None else section(text, name)
    pattern = re.compile(rf"^{re.escape(key)} = (\S+)(.*)$", re.MULTILINE)
    match = pattern.search(text, start, end)
    if match is None:
        raise SystemExit(f"make_sizing_cases: {DESIGN} has no {key} in [{name}]")
    line = replace(match)
    return text[:match.start()] + line + text[match.end():]


def value(new):
    return lambda match: f"{match.group(0).split(' = ')[0]} = {new}{match.group(2)}"


def cases(good):
    """Return {case name: text} of every case, each one change away from the good file."""
    r1_segments = int(re.search(r"\[resistors\.r1\][^\[]*?segments = (\d+)", good).group(1))
    r2_segments = int(re.search(r"\[resistors\.r2\][^\[]*?segments = (\d+)", good).group(1))
    core = re.search(r'^core_material = "(\w+)"', good, re.MULTILINE).group(1)
    other = "rhigh" if core == "rppd" else "rppd"
    garbled_at = good.index('[resistors.r3]\nmaterial = "') + len('[resistors.r3]\nmaterial = "') + 2
    r2_start, r2_end = section(good, "resistors.r2")
    r2_text = good[r2_start:r2_end]
    return {
        "good": good,
        "feed_zero": change(good, None, "feed_ratio", value("0")),
        "fractional_segments": change(good, "resistors.r1", "segments", value(f"{r1_segments}.5")),
        "garbled": good[:garbled_at] + "\n",
        "missing_key": good[:r2_start] + re.sub(r"\nsegments = \d+", "", r2_text, count=1) + good[r2_end:],
        "missing_predicted": good.replace("\n[predicted.ff_hot]", "\n[elsewhere.ff_hot]"),
        "missing_mismatch_hot": good.replace("\n[predicted.mismatch_hot]", "\n[elsewhere.mismatch_hot]"),
        "mismatch_wrong_temperature": change(good, "predicted.mismatch_hot", "temp_c", value("85")),
        "mixed_core_material": change(good, "resistors.r3", "material", value(f'"{other}"')),
        "negative_length": change(good, "resistors.r3", "l_um", lambda match: f"l_um = -{match.group(1)}{match.group(2)}"),
        "no_header": good.split("\n", 1)[1],
        "nokit_core_material": change(good, None, "core_material", value('"nokit_res"')),
        "nokit_resistor_material": change(good, "resistors.r1", "material", value('"nokit_res"')),
        "tap_outside": change(good, "resistors.r2", "tap_segments", value(str(r2_segments))),
    }


def main():
    # sizing_good.toml is the design file without its compared variants, and each other case changes one line
    good = without_variants(DESIGN.read_text())
    for name, text in cases(good).items():
        path = CASES / f"sizing_{name}.toml"
        path.write_text(text)
        print(f"make_sizing_cases: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
