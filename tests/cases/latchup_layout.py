# LU.b test layouts

import klayout.db as db

# GDS numbers of the layers a case draws
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

CONT_NM = 160


def nm(value_um):
    return int(round(value_um * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


class CaseLayout:
    """One top cell of N+ areas, p+ ties and wells, all placed in um."""

    def __init__(self, top="lu_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def n_plus(self, left, bottom, right, top):
        """Draw N+ Activ, Activ with nSD and no pSD."""
        for layer in (ACTIV, NSD):
            self.shapes(layer).insert(box(left, bottom, right, top))

    def n_plus_polygon(self, points):
        polygon = db.Polygon([db.Point(nm(x), nm(y)) for x, y in points])
        for layer in (ACTIV, NSD):
            self.shapes(layer).insert(polygon)

    def tie(self, left, bottom, right, top, net="sub", contacted=True):
        """Draw p+ Activ, and unless told otherwise a contact, Metal1 over it and a net label."""
        for layer in (ACTIV, PSD):
            self.shapes(layer).insert(box(left, bottom, right, top))
        if not contacted:
            return
        centre = box(left, bottom, right, top).center()
        half = CONT_NM // 2
        self.shapes(CONT).insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        self.shapes(METAL1).insert(box(left, bottom, right, top))
        if net:
            self.label(net, centre.x / 1000, centre.y / 1000)

    def label(self, net, x, y):
        self.shapes(METAL1_LABEL).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def metal(self, left, bottom, right, top, net):
        """Draw a Metal1 piece with a label and nothing under it."""
        self.shapes(METAL1).insert(box(left, bottom, right, top))
        self.label(net, (left + right) / 2, (bottom + top) / 2)

    def nwell(self, left, bottom, right, top):
        self.shapes(NWELL).insert(box(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path
