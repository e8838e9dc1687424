# Substrate ring template

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..tech.grids import FINE_PITCH
from ..tech.rules import rule
from .drawn import snap

# pSD margin beyond the ring's Activ; more than pSD.c1 asks, on the fine grid
PSD_MARGIN = 100

# Widest ring and longest contact pitch, which keep the farthest tie Activ 3.6 um from a contact
MOST_WIDTH = 4000
MOST_CONTACT_PITCH = 6000


class RingError(ValueError):
    """A substrate ring that cannot be drawn as asked."""



def check_ring(box, width, contact_pitch):
    """Fail unless the box, width and contact pitch give a legal ring."""
    box = np.asarray(box)
    if box.shape != (2, 2) or np.any(box[1] <= box[0]):
        raise RingError(f"the enclosed box must be [[x0, y0], [x1, y1]] with x1 > x0 and y1 > y0, not {box.tolist()}")
    least_width = rule("Cnt.a") + 2 * rule("Cnt.c")
    if width < least_width:
        raise RingError(f"ring width {width} nm is under {least_width} nm (Cont plus Activ enclosure, rules Cnt.a and Cnt.c)")
    least_pitch = rule("Cnt.a") + rule("Cnt.b")
    if contact_pitch < least_pitch:
        raise RingError(f"contact pitch {contact_pitch} nm is under {least_pitch} nm (rules Cnt.a and Cnt.b)")
    if width % (2 * FINE_PITCH) or contact_pitch % FINE_PITCH:
        raise RingError(
            f"ring width must be a multiple of {2 * FINE_PITCH} nm, so that its contact rows sit on the "
            f"{FINE_PITCH} nm grid, and contact pitch a multiple of {FINE_PITCH} nm"
        )

    # Keep every point of the tie within 6 um of a contact (rules LU.d and LU.d1)
    if width > MOST_WIDTH or contact_pitch > MOST_CONTACT_PITCH:
        raise RingError(
            f"ring width {width} nm and contact pitch {contact_pitch} nm must stay within {MOST_WIDTH} and "
            f"{MOST_CONTACT_PITCH} nm, so that no tie Activ lies more than 6 um from a contact (rules LU.d and LU.d1)"
        )


def _contacts(start, stop, fixed, pitch, horizontal):
    """Return a centred row of contacts along one side, from start to stop."""
    size = rule("Cnt.a")
    margin = rule("Cnt.c")
    span = stop - start - 2 * margin - size
    count = span // pitch + 1 if span >= 0 else 0
    first = snap(start + (stop - start - (count - 1) * pitch - size) / 2)
    boxes = []
    for k in range(count):
        low = first + k * pitch
        if horizontal:
            boxes.append([[low, fixed - size // 2], [low + size, fixed + size // 2]])
        else:
            boxes.append([[fixed - size // 2, low], [fixed + size // 2, low + size]])
    return boxes


def ring_elements(box, width, contact_pitch, net="sub", implant="pSD"):
    """Return the native elements and the pin of a closed tie ring around box.

    The ring is a ptap with implant "pSD"; with implant None its Activ stays N+ for an n-well tie.
    """
    check_ring(box, width, contact_pitch)
    (x0, y0), (x1, y1) = np.asarray(box, dtype=int)
    outer = [[x0 - width, y0 - width], [x1 + width, y1 + width]]
    sides = {
        "bottom": [[outer[0][0], y0 - width], [outer[1][0], y0]],
        "top": [[outer[0][0], y1], [outer[1][0], y1 + width]],
        "left": [[x0 - width, y0], [x0, y1]],
        "right": [[x1, y0], [x1 + width, y1]],
    }
    elements = {}
    for side, corners in sides.items():
        corners = np.array(corners)
        elements[f"activ_{side}"] = Rect(xy=corners, layer=["Activ", "drawing"])
        elements[f"metal1_{side}"] = Rect(xy=corners, layer=["Metal1", "drawing"])
        if implant:
            grown = corners + np.array([[-PSD_MARGIN, -PSD_MARGIN], [PSD_MARGIN, PSD_MARGIN]])
            elements[f"psd_{side}"] = Rect(xy=grown, layer=[implant, "drawing"])

    # Place one contact row on each side; top and bottom rows run over the corners.
    half = width // 2
    rows = (
        _contacts(outer[0][0], outer[1][0], y0 - half, contact_pitch, True)
        + _contacts(outer[0][0], outer[1][0], y1 + half, contact_pitch, True)
        + _contacts(y0 + rule("Cnt.b") - rule("Cnt.c"), y1 - rule("Cnt.b") + rule("Cnt.c"), x0 - half, contact_pitch, False)
        + _contacts(y0 + rule("Cnt.b") - rule("Cnt.c"), y1 - rule("Cnt.b") + rule("Cnt.c"), x1 + half, contact_pitch, False)
    )
    for k, corners in enumerate(rows):
        elements[f"cont_{k}"] = Rect(xy=np.array(corners), layer=["Cont", "drawing"])
    pin_length = min(4 * width, x1 - x0)
    pin = Pin(xy=np.array([[x0, y0 - width], [x0 + pin_length, y0]]), layer=["Metal1", "pin"], netname=net)
    return elements, {net: pin}, np.array(outer)


def substrate_ring_template():
    """Return the laygo2 template of a closed substrate (ptap) ring.

    Parameters: box (the enclosed box in nm), width and contact_pitch (nm),
    and net (the port name, 'sub' when not given).
    """

    def params_of(params):
        if params is None or "box" not in params:
            raise RingError("a substrate ring needs the box it encloses")
        return params["box"], params.get("width", 780), params.get("contact_pitch", 360), params.get("net", "sub")

    def bbox(params=None):
        return ring_elements(*params_of(params))[2]

    def pins(params=None):
        return ring_elements(*params_of(params))[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, ring_pins, _ = ring_elements(*params_of(params))
        return VirtualInstance(
            name=name,
            libname="cistern",
            cellname="substrate_ring",
            xy=np.array([0, 0]),
            native_elements=elements,
            transform=transform,
            pins=ring_pins,
            params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="substrate_ring")
