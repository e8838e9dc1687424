# N-well ring template

import numpy as np

from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..tech.rules import rule
from .substrate_ring import RingError, ring_elements


def nwell_ring_elements(box, width=1000, contact_pitch=360, net="vdd"):
    """Return the elements, the pin and the n-well outline of a closed, contacted ntap ring around box.

    One n-well covers the ring and everything inside it, so the well is tied inside one n-well.
    """
    if isinstance(width, bool) or not isinstance(width, int):
        raise RingError(f"ring width must be whole nm, not {width!r}")
    if width < rule("NBL.a"):
        raise RingError(f"an n-well ring is at least {rule('NBL.a')} nm wide (rule NBL.a), not {width} nm")
    elements, pins, outer = ring_elements(box, width, contact_pitch, net, implant=None)

    # Cover the ring and its inside with one n-well
    margin = rule("NW.e")
    well = np.array(outer) + np.array([[-margin, -margin], [margin, margin]])
    elements["nwell"] = Rect(xy=well, layer=["NWell", "drawing"])
    return elements, pins, well


def nwell_ring_template():
    """Return the laygo2 template of a closed n-well ring.

    Parameters: box (the enclosed box in nm), width and contact_pitch (nm), and net (the port name, 'vdd' when
    not given).
    """

    def params_of(params):
        if params is None or "box" not in params:
            raise RingError("an n-well ring needs the box it encloses")
        return params["box"], params.get("width", 1000), params.get("contact_pitch", 360), params.get("net", "vdd")

    def bbox(params=None):
        return nwell_ring_elements(*params_of(params))[2]

    def pins(params=None):
        return nwell_ring_elements(*params_of(params))[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, ring_pins, _ = nwell_ring_elements(*params_of(params))
        return VirtualInstance(
            name=name,
            libname="cistern",
            cellname="nwell_ring",
            xy=np.array([0, 0]),
            native_elements=elements,
            transform=transform,
            pins=ring_pins,
            params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="nwell_ring")
