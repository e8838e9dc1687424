# Bench figures

import math
import re

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

LINE = re.compile(r"\s*([A-Za-z_]\w*)\b(.*)$")
VALUE = re.compile(r"\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def read_figures(text, names):
    """Return {name: value} for each name, from the "name = number" lines of a bench log.

    Other lines are ignored. A line that begins with one of the names must hold a finite number.
    """
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        name = match[1]

        # parse the value
        value = VALUE.match(match[2])
        try:
            number = float(value[1]) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise FigureError(f"figure {name} has no readable number: {line.strip()!r}")

        # refuse a second value
        if name in values:
            raise FigureError(f"figure {name} is printed more than once")
        values[name] = number

    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"figures not printed: {', '.join(missing)}")
    return values


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / ELEMENTARY_CHARGE


def diode_dvbe_mv(ratio, n, temp_c):
    """VBE difference of two junctions at a current density ratio, n VT ln(ratio), in mV."""
    return 1000 * n * thermal_voltage(temp_c) * math.log(ratio)
