# laygo2 objects to klayout.db

import numpy as np

import klayout.db as db
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance
from laygo2.util.transform import Mt

from .kit import sg13_dev_library
from .tech.devices import KIT_LIBRARY
from .tech.grids import RESOLUTION_NM
from .tech.layers import gds_layer

DBU_UM = 0.001 * RESOLUTION_NM

# laygo2 transform name to KLayout's (rotation in quarter turns, mirror at x first)
TRANSFORMS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
    "MXY": (1, True),
}

LABEL_SIZE_NM = 200


class LayoutWriter:
    """Write laygo2 objects into one top cell of a klayout.db layout.

    A kit instance becomes a PCell variant of SG13_dev, one per distinct
    parameter set, rectangles become boxes, and pins become pin boxes with a
    text label on the metal's pin-text datatype.
    """

    def __init__(self, top_name):
        if not top_name or not top_name.isidentifier():
            raise ValueError(f"top cell name '{top_name}' is not a plain identifier")
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)
        self._variants = {}
        self._layers = {}
        self._library = None

    def add(self, item, origin=(0, 0), transform="R0"):
        """Add one laygo2 object, a Design, or an iterable of objects."""
        origin = np.asarray(origin, dtype=int)
        if isinstance(item, VirtualInstance):
            self._add_virtual(item, origin, transform)
        elif isinstance(item, Instance):
            self._add_instance(item, origin, transform)
        elif isinstance(item, Pin):
            self._add_pin(item, origin, transform)
        elif isinstance(item, Rect):
            self._add_rect(item, origin, transform)
        elif isinstance(item, Text):
            self._add_text(item, origin, transform)
        elif hasattr(item, "elements") and isinstance(item.elements, dict):
            for element in item.elements.values():
                self.add(element, origin, transform)
        elif isinstance(item, (list, tuple, np.ndarray)):
            for element in item:
                self.add(element, origin, transform)
        else:
            raise TypeError(f"the writer cannot draw a {type(item).__name__}")

    def write(self, path):
        """Write the layout as GDS and return the path."""
        self.layout.write(str(path))
        return path

    # Placement helpers

    def _layer(self, layer):
        name, purpose = layer[0], layer[1]
        key = (name, purpose)
        if key not in self._layers:
            number, datatype = gds_layer(name, purpose)
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    @staticmethod
    def _place(points, origin, transform):
        """Map local points (n x 2) through a laygo2 transform and an origin."""
        return np.asarray(points) @ Mt(transform).T + origin

    def _box(self, corners, origin, transform):
        points = self._place(corners, origin, transform)
        low, high = points.min(axis=0), points.max(axis=0)
        if np.any(high <= low):
            raise ValueError(f"zero-area shape at {points.tolist()}")
        return db.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))

    @staticmethod
    def _compose(origin, transform, xy, inner):
        """Return the origin and transform of a child placed at xy with inner."""
        outer = Mt(transform)
        matrix = outer @ Mt(inner)
        for name in TRANSFORMS:
            if np.array_equal(Mt(name), matrix):
                return origin + outer @ np.asarray(xy), name
        raise ValueError(f"no laygo2 transform equals {transform} after {inner}")

    # Object kinds

    def _add_rect(self, rect, origin, transform):
        low, high = rect.bbox
        extension = np.array([rect.hextension, rect.vextension])
        self.top.shapes(self._layer(rect.layer)).insert(self._box([low - extension, high + extension], origin, transform))

    def _add_pin(self, pin, origin, transform):
        if not pin.netname:
            raise ValueError(f"pin at {pin.xy.tolist()} has no net name")
        metal = pin.layer[0]
        box = self._box(pin.bbox, origin, transform)
        self.top.shapes(self._layer([metal, "pin"])).insert(box)
        self.top.shapes(self._layer([metal, "drawing"])).insert(box)
        label = db.Text(pin.netname, db.Trans(box.center().x, box.center().y))
        label.size = LABEL_SIZE_NM
        self.top.shapes(self._layer([metal, "label"])).insert(label)

    def _add_text(self, text, origin, transform):
        point = self._place([text.xy], origin, transform)[0]
        self.top.shapes(self._layer(text.layer)).insert(db.Text(text.text, db.Trans(int(point[0]), int(point[1]))))

    def _add_virtual(self, instance, origin, transform):
        child_origin, child_transform = self._compose(origin, transform, instance.xy, instance.transform)
        for element in instance.native_elements.values():
            self.add(element, child_origin, child_transform)

    def _add_instance(self, instance, origin, transform):
        if instance.libname != KIT_LIBRARY:
            raise ValueError(f"instance '{instance.name}' is of library '{instance.libname}'; only {KIT_LIBRARY} is drawn")
        shape = getattr(instance, "shape", None)
        if shape is not None and int(np.prod(shape)) > 1:
            for element in np.asarray(instance.elements).flat:
                self._add_instance(element, origin, transform)
            return
        cell_index = self._variant(instance.cellname, (instance.params or {}).get("pcell", {}))
        child_origin, child_transform = self._compose(origin, transform, instance.xy, instance.transform)
        rotation, mirror = TRANSFORMS[child_transform]
        trans = db.Trans(rotation, mirror, int(child_origin[0]), int(child_origin[1]))
        self.top.insert(db.CellInstArray(cell_index, trans))

    def _variant(self, cellname, parameters):
        """Return the cell index of the PCell variant for one parameter set."""
        key = (cellname, tuple(sorted((name, str(value)) for name, value in parameters.items())))
        if key in self._variants:
            return self._variants[key]
        if self._library is None:
            self._library = sg13_dev_library()
        declaration = self._library.layout().pcell_declaration(cellname)
        if declaration is None:
            raise ValueError(f"{KIT_LIBRARY} has no PCell '{cellname}'")
        known = {parameter.name for parameter in declaration.get_parameters()}
        unknown = sorted(set(parameters) - known)
        if unknown:
            raise ValueError(f"PCell {cellname} has no parameter {', '.join(unknown)}")
        pcell_id = self._library.layout().pcell_id(cellname)
        index = self.layout.add_pcell_variant(self._library, pcell_id, {name: value for name, value in parameters.items()})
        self._variants[key] = index
        return index


def write_gds(top_name, items, path):
    """Write laygo2 objects into a GDS file with one top cell and return its layout."""
    writer = LayoutWriter(top_name)
    writer.add(items)
    writer.write(path)
    return writer.layout
