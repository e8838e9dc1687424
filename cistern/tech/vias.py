# Via templates on Metal1 to Metal4

import numpy as np

from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .rules import rule

# Cut layer and the metals below and above it
VIA_STACK = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
}


def _pad(cut, enclosure, endcap, along):
    """Return a metal pad about a cut: endcap along the wire, enclosure across it."""
    half = cut // 2
    if along == "h":
        return np.array([[-half - endcap, -half - enclosure], [half + endcap, half + enclosure]])
    return np.array([[-half - enclosure, -half - endcap], [half + enclosure, half + endcap]])


def via_template(cut_layer, bottom_direction="h", top_direction="v"):
    """Return a laygo2 template of one via whose pads follow the wires it joins.

    A direction is 'h' or 'v': the bottom pad gets its endcap along the bottom
    wire and the top pad along the top wire, so a pad never sticks out across a
    minimum-width wire.
    """
    if cut_layer not in VIA_STACK:
        raise KeyError(f"no via template for '{cut_layer}'")
    for direction in (bottom_direction, top_direction):
        if direction not in ("h", "v"):
            raise ValueError(f"via direction must be 'h' or 'v', not '{direction}'")
    bottom, top = VIA_STACK[cut_layer]
    cut = rule("V1.a") if cut_layer == "Via1" else rule("Vn.a")
    if cut_layer == "Via1":
        bottom_enclosure, bottom_endcap = rule("V1.c"), rule("V1.c1")
        top_enclosure, top_endcap = rule("Mn.c"), rule("Mn.c1")
    else:
        bottom_enclosure, bottom_endcap = rule("Vn.c"), rule("Vn.c1")
        top_enclosure, top_endcap = rule("Mn.c"), rule("Mn.c1")
    template_name = f"{cut_layer.lower()}_{bottom_direction}{top_direction}"

    def bbox(params=None):
        return _pad(cut, max(bottom_enclosure, top_enclosure), max(bottom_endcap, top_endcap), "h")

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        half = cut // 2
        elements = {
            "cut": Rect(xy=np.array([[-half, -half], [half, half]]), layer=[cut_layer, "drawing"]),
            "bottom": Rect(
                xy=_pad(cut, bottom_enclosure, bottom_endcap, bottom_direction), layer=[bottom, "drawing"]
            ),
            "top": Rect(xy=_pad(cut, top_enclosure, top_endcap, top_direction), layer=[top, "drawing"]),
        }
        return VirtualInstance(
            name=name,
            libname="cistern_tech",
            cellname=template_name,
            xy=np.array([0, 0]),
            native_elements=elements,
            transform=transform,
            pins={},
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=template_name)
