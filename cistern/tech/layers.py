# SG13G2 layer map

# GDS numbers of the drawing layers, from the kit's KLayout layer map
DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "EXTBlock": (111, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Purposes on the metals: pin shapes on datatype 2, port text on datatype 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
PURPOSE_DATATYPE = {"drawing": None, "pin": 2, "label": 25}


def gds_layer(name, purpose="drawing"):
    """Return (layer, datatype) for a laygo2 layer pair such as ['Metal1', 'pin']."""
    if name not in DRAWING:
        raise KeyError(f"unknown SG13G2 layer '{name}'")
    if purpose not in PURPOSE_DATATYPE:
        raise KeyError(f"unknown purpose '{purpose}' on layer '{name}'")
    number, datatype = DRAWING[name]
    if purpose == "drawing":
        return number, datatype
    if name not in METALS:
        raise KeyError(f"layer '{name}' has no '{purpose}' purpose; pins and labels go on metal")
    return number, PURPOSE_DATATYPE[purpose]
