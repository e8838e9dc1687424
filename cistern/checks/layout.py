# Layout and schematic reading for the checks

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..npn_instances import NetlistError, flatten, parse_netlist
from ..tech.layers import DRAWING

# GDS numbers of the layers the checks read: the templates' drawing layers and four more from the kit's layer map
LAYERS = {**DRAWING, "SalBlock": (28, 0), "PolyRes": (128, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}

# Metal stack from the bottom, each with the cut above it
STACK = [
    ("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
    ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None),
]

# Port text goes on the pin (2) or text (25) datatype of a metal
LABEL_DATATYPES = (2, 25)

# Kit devices by model name: the index of the node that is the body, and the body's kind
DEVICE_BODIES = {
    "npn13g2": (3, "substrate"),
    "rppd": (2, "substrate"),
    "rhigh": (2, "substrate"),
    "rsil": (2, "substrate"),
    "sg13_hv_nmos": (3, "substrate"),
    "sg13_lv_nmos": (3, "substrate"),
    "sg13_hv_pmos": (3, "well"),
    "sg13_lv_pmos": (3, "well"),
}

# Kit devices without a body node, by model name, with their node count
UNBODIED = {"cap_cmim": 2}

UM = 1000


class CheckError(RuntimeError):
    """A check that cannot run on its input."""


@dataclass
class Result:
    """One line of a check's table: the worst figure of one rule in one cell."""

    cell: str
    rule: str
    worst: str
    limit: str
    passed: bool
    where: str = ""


def microns(value_nm):
    return f"{value_nm / UM:.3f}"


def point_text(x_nm, y_nm):
    return f"({x_nm / UM:.3f}, {y_nm / UM:.3f}) um"


class CellLayout:
    """The flattened top cell of one GDS file, with its layers as merged regions."""

    def __init__(self, path):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise CheckError(f"{path}: no such GDS file")
        if path.stat().st_size == 0:
            raise CheckError(f"{path}: the GDS file is empty")

        # read the file and refuse what is not one drawn top cell
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: needs exactly one top cell, it has {names}")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckError(f"{path}: top cell {self.top.name} is empty")
        if abs(layout.dbu - 0.001) > 1e-12:
            raise CheckError(f"{path}: database unit {layout.dbu} um, the checks read 0.001 um")

        # flatten a copy so that every shape lies in the top cell
        self.layout = layout
        self.top.flatten(-1, True)
        self.name = self.top.name
        self._regions = {}

    def layer_index(self, name, datatype=None):
        number, drawing = LAYERS[name]
        datatype = drawing if datatype is None else datatype
        index = self.layout.find_layer(number, datatype)
        if index is None:
            index = self.layout.layer(number, datatype)
        return index

    def region(self, name):
        """Return the merged drawing shapes of a layer."""
        if name not in self._regions:
            # Keep shapes that touch at a corner only apart, so that a ring cut down to a corner stays open
            region = db.Region(self.top.shapes(self.layer_index(name)))
            region.min_coherence = True
            region.merge()
            self._regions[name] = region
        return self._regions[name].dup()

    def texts(self, name):
        """Return (text, x, y) of every label on a metal's pin and text datatypes."""
        found = []
        for datatype in LABEL_DATATYPES:
            for shape in self.top.shapes(self.layer_index(name, datatype)).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, text.x, text.y))
        return found

    def p_activ(self):
        """p+ Activ outside every NWell."""
        return (self.region("Activ") & self.region("pSD")) - self.region("NWell")

    def n_activ(self):
        """N+ Activ outside every NWell: Activ with no pSD over it."""
        return (self.region("Activ") - self.region("pSD")) - self.region("NWell")


class Nets:
    """Connectivity of a flattened cell from diffusion and poly up to TopMetal2, named by its labels.

    Activ conducts apart from the gates on it and joins Cont where it holds pSD or not;
    GatPoly conducts apart from resistor bodies, so a resistor's two heads are two nets.
    """

    def __init__(self, cell):
        self.cell = cell
        gates = cell.region("GatPoly") & cell.region("Activ")
        activ = cell.region("Activ") - gates
        psd = cell.region("pSD")
        self.regions = {
            "pdiff": activ & psd,
            "ndiff": activ - psd,
            "poly": cell.region("GatPoly") - cell.region("PolyRes"),
            "Cont": cell.region("Cont"),
        }
        for metal, cut in STACK:
            self.regions[metal] = cell.region(metal)
            if cut:
                self.regions[cut] = cell.region(cut)

        # write the conductors and labels into a scratch layout that the extraction reads
        scratch = db.Layout()
        scratch.dbu = cell.layout.dbu
        top = scratch.create_cell(cell.top.name)
        indexes = {}
        for number, (name, region) in enumerate(self.regions.items(), start=1):
            indexes[name] = scratch.layer(number, 0)
            top.shapes(indexes[name]).insert(region)
        label_indexes = {}
        for number, (metal, _) in enumerate(STACK, start=1):
            label_indexes[metal] = scratch.layer(number, 25)
            for string, x, y in cell.texts(metal):
                top.shapes(label_indexes[metal]).insert(db.Text(string, db.Trans(x, y)))
        self.scratch = scratch

        # connect the layers through their cuts
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(scratch, top, []))
        self.layers = {name: self.l2n.make_layer(index, name) for name, index in indexes.items()}
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for lower in ("pdiff", "ndiff", "poly"):
            self.l2n.connect(self.layers["Cont"], self.layers[lower])
        self.l2n.connect(self.layers["Cont"], self.layers["Metal1"])
        metals = [metal for metal, _ in STACK]
        for position, (metal, cut) in enumerate(STACK):
            if cut:
                self.l2n.connect(self.layers[metal], self.layers[cut])
                self.l2n.connect(self.layers[cut], self.layers[metals[position + 1]])

        # attach each metal's labels
        for metal, index in label_indexes.items():
            label_layer = self.l2n.make_text_layer(index, f"{metal}_label")
            self.l2n.connect(self.layers[metal], label_layer)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.top.name)
        if self.circuit is None:
            raise CheckError(f"{cell.path}: extraction found no circuit {cell.top.name}")

    def named(self, name):
        """Return the nets that carry a label name, compared without case as SPICE does.

        A name may label several unjoined pieces, so this returns a list.
        """
        if not name:
            return []
        wanted = name.casefold()
        return [net for net in self.circuit.each_net() if wanted in net.name.casefold().split(",")]

    def shapes(self, net, layer):
        """Return the region of one net on one layer."""
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def net_shapes(self, name, layer):
        """Return the shapes of every piece of a labelled net on one layer."""
        region = db.Region()
        for net in self.named(name):
            region += self.shapes(net, layer)
        region.merge()
        return region

    def net_names_over(self, layer, region):
        """Return the names of the nets whose shapes on a layer touch a region (unnamed nets as '?')."""
        names = set()
        for net in self.circuit.each_net():
            if not self.shapes(net, layer).interacting(region).is_empty():
                names.add(net.name or "?")
        return names


@dataclass
class Schematic:
    """The kit devices of one cell's schematic, flattened, and the nets of their bodies."""

    devices: list
    substrate_nets: set
    well_nets: set


def read_schematic(path, cell):
    """Read the subcircuit cell of a SPICE file and return its kit devices."""
    path = Path(path)
    label = str(path)
    try:
        netlist = parse_netlist(path)
        leaves = flatten(netlist, cell, label)
    except NetlistError as error:
        raise CheckError(str(error)) from None

    # refuse an element outside every subcircuit, which no check would read
    inside = {id(element) for body in netlist.bodies.values() for element in body}
    outside = [element for element in netlist.elements if id(element) not in inside]
    if outside:
        raise CheckError(f"{label}:{outside[0].line}: {outside[0].name} stands outside every subcircuit")

    # keep the kit devices and read their bodies
    devices, substrate, wells = [], set(), set()
    for element in leaves:
        if element.model in UNBODIED:
            if len(element.nodes) != UNBODIED[element.model]:
                raise CheckError(f"{label}:{element.line}: {element.name} has {len(element.nodes)} nodes, "
                                 f"the kit's {element.model} has {UNBODIED[element.model]}")
            devices.append(element)
            continue
        if element.model not in DEVICE_BODIES:
            continue
        index, kind = DEVICE_BODIES[element.model]
        if len(element.nodes) != index + 1:
            raise CheckError(f"{label}:{element.line}: {element.name} has {len(element.nodes)} nodes, "
                             f"the kit's {element.model} has {index + 1}")
        devices.append(element)
        (substrate if kind == "substrate" else wells).add(element.nodes[index])
    if not devices:
        raise CheckError(f"{label}: subcircuit {cell} holds no kit device")
    return Schematic(devices, substrate, wells)
