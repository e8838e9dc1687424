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


def box_tc_ppm(temps_c, values, reference_c=27.0):
    """Box TC in ppm/°C: (largest − smallest) / (value at reference_c × temperature span).

    The sweep may come in any order. It must hold the reference temperature, two or more
    distinct temperatures and finite values, and the value at the reference must be positive.
    """
    temps = [float(temp) for temp in temps_c]
    values = [float(value) for value in values]
    if len(temps) != len(values):
        raise FigureError(f"the sweep has {len(temps)} temperatures and {len(values)} values")
    if len(set(temps)) < 2:
        raise FigureError("the box TC needs two or more distinct temperatures")
    if len(set(temps)) != len(temps):
        raise FigureError("the sweep holds a temperature twice")
    if not all(math.isfinite(number) for number in temps + values):
        raise FigureError("the sweep holds a value that is not finite")

    # find the reference point
    matches = [value for temp, value in zip(temps, values) if abs(temp - reference_c) < 1e-6]
    if not matches:
        raise FigureError(f"the sweep has no point at {reference_c:g} C")
    reference = matches[0]
    if reference <= 0:
        raise FigureError(f"the value at {reference_c:g} C is {reference:g}, not positive")

    span = max(temps) - min(temps)
    return 1e6 * (max(values) - min(values)) / (reference * span)
