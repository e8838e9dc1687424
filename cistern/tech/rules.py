# SG13G2 rule values used by the templates

# Values in nm. Each key is the rule's name in the kit's document "SG13G2
# Layout Rules" (Rev. 0.4), so a template can say which rule a distance keeps.
RULES = {
    # Activ, pSD and contacts (sections Activ, pSD, Cont)
    "Act.a": 150,      # min Activ width
    "Act.b": 210,      # min Activ space
    "pSD.a": 310,      # min pSD width
    "pSD.c1": 30,      # min pSD enclosure of P+Activ in PWell
    "Cnt.a": 160,      # Cont width, exact
    "Cnt.b": 180,      # min Cont space
    "Cnt.c": 70,       # min Activ enclosure of Cont
    "Cnt.d": 70,       # min GatPoly enclosure of Cont
    "Cnt.e": 140,      # min Cont on GatPoly space to Activ
    # Wells, buried layer and thick gate oxide (sections NWell, nBuLay, ThickGateOx, GatPoly)
    "NW.c1": 620,      # min NWell enclosure of P+Activ inside ThickGateOx
    "NW.e": 240,       # min NWell enclosure of an NWell tie in N+Activ not inside ThickGateOx
    "NBL.a": 1000,     # min nBuLay width, the least width of an n-well tie (as the kit's ntap1 draws it)
    "TGO.a": 270,      # min ThickGateOx extension over Activ
    "pSD.i1": 400,     # min pSD enclosure of a PFET gate inside ThickGateOx
    "Gat.c": 180,      # min GatPoly extension over Activ (end cap)
    # Metal1 and Via1
    "M1.a": 160,       # min Metal1 width
    "M1.b": 180,       # min Metal1 space
    "M1.c1": 50,       # min Metal1 endcap enclosure of Cont
    "M1.e": 220,       # min Metal1 space next to a line wider than 0.3 um
    "V1.a": 190,       # Via1 width, exact
    "V1.b": 220,       # min Via1 space
    "V1.c": 10,        # min Metal1 enclosure of Via1
    "V1.c1": 50,       # min Metal1 endcap enclosure of Via1
    # Metal2 to Metal5 and their vias (Mn, Vn)
    "Mn.a": 200,       # min Metal(n) width
    "Mn.b": 210,       # min Metal(n) space
    "Mn.c": 5,         # min Metal(n) enclosure of Via(n-1)
    "Mn.c1": 50,       # min Metal(n) endcap enclosure of Via(n-1)
    "Mn.d": 144000,    # min Metal(n) area, nm^2
    "Mn.e": 240,       # min Metal(n) space next to a line wider than 0.39 um
    "Vn.a": 190,       # Via(n) width, exact
    "Vn.b": 220,       # min Via(n) space
    "Vn.c": 5,         # min Metal(n) enclosure of Via(n)
    "Vn.c1": 50,       # min Metal(n) endcap enclosure of Via(n)
    # TopMetal1 (section 5.22)
    "TM1.a": 1640,     # min TopMetal1 width
    # MIM capacitor (section 6.11)
    "MIM.a": 1140,     # min MIM width
    "MIM.b": 600,      # min MIM space
    "MIM.c": 600,      # min Metal5 enclosure of MIM
    "MIM.f": 1300000,  # min MIM area per device, nm^2 (1.3 um^2)
    "MIM.g": 5625000000,  # max MIM area per device, nm^2 (5625 um^2)
    # npn13G2 (section 6.1.3)
    "npnG2.e": 270,    # min unrelated Cont space to TRANS
    # latch-up
    "LU.a": 20000,     # max space from P+Activ inside NWell to an n-well tie
    "LU.b": 20000,     # max space from N+Activ in PWell to a substrate tie
}


def rule(name):
    """Return a rule value in nm, or fail on a name the table does not hold."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no SG13G2 rule '{name}' in cistern.tech.rules") from None
