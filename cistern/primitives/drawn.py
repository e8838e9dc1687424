# Templates of drawn primitives

import numpy as np

from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..tech.grids import FINE_PITCH


def rect(layer, x0, y0, x1, y1):
    """Return a drawing rectangle on layer between two corners given in any order."""
    return Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"])


def snap(value):
    """Return value on the nearest point of the fine grid."""
    return int(round(value / FINE_PITCH)) * FINE_PITCH


def checked_arguments(params, known, required, error, what):
    """Return the drawing arguments of a template's parameters, or fail on a missing or unknown one."""
    if params is None:
        raise error(f"{what} needs its parameters ({', '.join(required)} at least)")
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise error(f"unknown {what} parameters: {', '.join(unknown)}")
    for key in required:
        if key not in params:
            raise error(f"{what} needs '{key}'")
    return {key: params[key] for key in known if key in params}


def drawn_template(cellname, draw, known, required, error, what, reported):
    """Return a laygo2 template whose box, pins and instance all come from one drawing function.

    draw returns a dict with elements, pins and bbox; reported maps each extra instance parameter to the key of
    the drawing it copies.
    """

    def drawing(params):
        return draw(**checked_arguments(params, known, required, error, what))

    def bbox(params=None):
        return drawing(params)["bbox"]

    def pins(params=None):
        return drawing(params)["pins"]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawn = drawing(params)
        return VirtualInstance(
            name=name,
            libname="cistern",
            cellname=cellname,
            xy=np.array([0, 0]),
            native_elements=drawn["elements"],
            transform=transform,
            pins=drawn["pins"],
            params=dict(params, **{key: drawn[source] for key, source in reported.items()}),
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)
