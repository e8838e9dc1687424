# VREF shift across the HBT corner library

import os
import re
import sys
from pathlib import Path

from cistern.bandgap.bench_figures import BenchError, check_live
from cistern.spice import SpiceError, read_table, run_deck

SECTIONS = ("typ", "bcs", "wcs")
TEMP_C = 27
HBT_LINE = re.compile(r"^(\.lib\s+\S*cornerHBT\.lib\s+)hbt_\w+\s*$", re.MULTILINE | re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\b.*$", re.MULTILINE | re.IGNORECASE)


def header_for(header, section):
    """Return the header with the HBT library at section and the temperature at 27 C."""
    found = HBT_LINE.findall(header)
    if len(found) != 1:
        raise BenchError(f"the header holds {len(found)} lines of cornerHBT.lib, not one")
    text = HBT_LINE.sub(lambda match: f"{match[1]}hbt_{section}", header)
    text = TEMP_LINE.sub("", text)
    return text + f"\n.temp {TEMP_C}\n"


def deck(header, netlist):
    return f"""bandgap at 27 C on one section of the HBT corner library

{header}
.include {netlist}

* options
.options gmin=1e-12 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500 rshunt=1e12

* sources and the load on VREF: 1 pF and a 1 nA sink
vsupply supply 0 dc {{vdd}}
cload out 0 1p
iload out 0 dc 1n

* device under test
xdut supply 0 out bandgap

.control
set num_threads=1
set wr_vecnames
op
wrdata point.txt v(out)
.endc

.end
"""


def shift(folder, header, netlist, run=run_deck):
    """Return VREF at each section and the largest difference between two of them, in mV."""
    vref = {}
    for section in SECTIONS:
        print(f"hbtshift: hbt_{section}", file=sys.stderr)
        place = Path(folder) / f"hbt_{section}"
        try:
            run(deck(header_for(header, section), netlist), place)
            value = float(read_table(place / "point.txt", ["v(out)"])["v(out)"][0])
        except SpiceError as error:
            raise BenchError(f"hbt_{section}: {error}") from None
        check_live(value, f"hbt_{section} at {TEMP_C} C")
        vref[section] = value
    figures = {f"vref_{section}_v": value for section, value in vref.items()}
    figures["vref_shift_mv"] = 1e3 * (max(vref.values()) - min(vref.values()))
    return figures


def main():
    try:
        names = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [name for name, value in names.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        header = Path(names["SIGNOFF_HEADER"]).read_text()
        figures = shift(names["SIGNOFF_DIR"], header, names["SIGNOFF_NETLIST"])
    except (BenchError, OSError) as error:
        print(f"hbtshift: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
