# npn13G2 instance count

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODEL = "npn13g2"
UNIT_NAME = re.compile(r"xq(\d+)_(\d+)")
NODE = re.compile(r"[\w.:/<>\[\]#-]+")
PARAMETER = re.compile(r"([A-Za-z_]\w*)=([^=\s]+)")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[A-Za-z]*")


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclass
class Netlist:
    subcircuits: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    bodies: dict = field(default_factory=dict)


@dataclass
class Device:
    name: str
    nets: tuple
    units: int
    instances: int = 0
    scaled: int = 0


@dataclass
class Count:
    devices: list
    dummies: int = 0
    schematic_dummies: int = 0
    stray: list = field(default_factory=list)


def statements(text, label):
    """Yield each statement with its first line number, continuation lines joined on."""
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{label}:{number}: continuation line with nothing to continue")
            pending[1] += " " + line[1:]
            continue
        if pending is not None:
            yield pending
        pending = [number, line]
    if pending is not None:
        yield pending


def parse_element(number, text, label):
    kind = text[0].lower()

    # join spaced assignments, then split names from parameters
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional = [token for token in tokens if "=" not in token]
    assignments = tokens[len(positional):]
    if tokens[:len(positional)] != positional:
        raise NetlistError(f"{label}:{number}: parameter before a node or model: {text}")
    parameters = {}
    for assignment in assignments:
        match = PARAMETER.fullmatch(assignment)
        if match is None:
            raise NetlistError(f"{label}:{number}: cannot read parameter '{assignment}': {text}")
        parameters[match[1].lower()] = match[2]
    bad = [token for token in positional if NODE.fullmatch(token) is None]
    if bad:
        raise NetlistError(f"{label}:{number}: cannot read '{bad[0]}': {text}")

    # read a subcircuit instance
    if kind == "x":
        if len(positional) < 3:
            raise NetlistError(f"{label}:{number}: instance needs nodes and a subcircuit: {text}")
        return Element(positional[0], [node.lower() for node in positional[1:-1]], positional[-1].lower(), parameters, number)

    # read a capacitor or resistor with its value
    if kind in "cr":
        if len(positional) != 4 or VALUE.fullmatch(positional[3]) is None:
            raise NetlistError(f"{label}:{number}: expected name, two nodes and a value: {text}")
        return Element(positional[0], [node.lower() for node in positional[1:3]], kind, parameters, number)
    raise NetlistError(f"{label}:{number}: not an element, continuation or comment that is read here: {text}")


def parse_netlist(path):
    """Return the netlist of a file, its subcircuits with their ports and elements, one level at most."""
    path = Path(path)
    label = str(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{label}: cannot be read ({getattr(error, 'strerror', None) or error})") from error
    if not text.strip():
        raise NetlistError(f"{label}: is empty")

    # read the statements, one subcircuit level at most
    netlist = Netlist()
    inside = None
    for number, line in statements(text, label):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"{label}:{number}: .subckt inside {inside}, the netlist is not flat")
            if len(words) < 2 or NODE.fullmatch(words[1]) is None:
                raise NetlistError(f"{label}:{number}: .subckt without a name")
            inside = words[1].lower()
            if inside in netlist.bodies:
                raise NetlistError(f"{label}:{number}: subcircuit {inside} is defined twice")
            netlist.subcircuits.append(inside)
            netlist.ports[inside] = [word.lower() for word in words[2:] if "=" not in word]
            netlist.bodies[inside] = []
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(f"{label}:{number}: .ends outside a subcircuit")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != inside):
                raise NetlistError(f"{label}:{number}: .ends does not close {inside}: {line}")
            inside = None
        elif keyword == ".end" and len(words) == 1:
            break
        elif keyword.startswith("."):
            raise NetlistError(f"{label}:{number}: control line that is not read here: {line}")
        else:
            element = parse_element(number, line, label)
            netlist.elements.append(element)
            if inside is not None:
                netlist.bodies[inside].append(element)
    if inside is not None:
        raise NetlistError(f"{label}: subcircuit {inside} has no .ends")
    return netlist


def read_netlist(path):
    label = str(path)
    netlist = parse_netlist(path)

    # refuse instances of subcircuits that the file defines itself
    for element in netlist.elements:
        if element.model in netlist.subcircuits:
            raise NetlistError(f"{label}:{element.line}: {element.name} instantiates {element.model} of the same file, "
                               "the netlist is not flat")
    return netlist


def flatten(netlist, top, label):
    """Return the elements under subcircuit top, with every instance of the file's own subcircuits expanded.

    Nets keep the names of top's ports, and an inner net takes its instance path (xnpn.di1).
    """
    top = top.lower()
    if top not in netlist.bodies:
        raise NetlistError(f"{label}: has no subcircuit {top}")
    leaves = []

    def expand(name, prefix, nets, trail):
        for element in netlist.bodies[name]:
            nodes = [nets.get(node, node if node == "0" else prefix + node) for node in element.nodes]
            if element.model not in netlist.bodies:
                leaves.append(Element(prefix + element.name.lower(), nodes, element.model, element.parameters, element.line))
                continue

            # refuse what a flat count cannot follow
            ports = netlist.ports[element.model]
            if element.model in trail:
                raise NetlistError(f"{label}:{element.line}: {element.name} places {element.model} inside itself")
            if len(nodes) != len(ports):
                raise NetlistError(f"{label}:{element.line}: {element.name} has {len(nodes)} nodes, "
                                   f"subcircuit {element.model} has {len(ports)} ports")
            if element.parameters:
                raise NetlistError(f"{label}:{element.line}: {element.name} passes "
                                   f"{' '.join(element.parameters)} to {element.model}, which is not followed here")
            expand(element.model, f"{prefix}{element.name.lower()}.", dict(zip(ports, nodes)), trail + [element.model])

    expand(top, "", {port: port for port in netlist.ports[top]}, [top])
    return leaves


def npn_instances(netlist, label):
    """Return the npn13G2 instances of a netlist, each with the kit's four nodes."""
    found = [element for element in netlist.elements if element.model == MODEL]
    for element in found:
        if len(element.nodes) != 4:
            raise NetlistError(f"{label}:{element.line}: {element.name} has {len(element.nodes)} nodes, "
                               "the kit's npn13G2 has c, b, e and bn")
    return found


def is_dummy(element):
    collector, base, emitter = element.nodes[:3]
    return collector == base == emitter


def read_cell(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            cell = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: not a readable TOML file ({error})") from error
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from error

    # check the npn array keys
    if "units" not in cell:
        raise NetlistError(f"{path}: has no 'units', so it is not an npn array cell file")
    units = cell["units"]
    if not isinstance(units, list) or not units or not all(
            isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in units):
        raise NetlistError(f"{path}: 'units' must be a non-empty list of positive whole numbers, not {units!r}")
    if not isinstance(cell.get("name"), str) or NODE.fullmatch(cell["name"]) is None:
        raise NetlistError(f"{path}: key 'name' is missing or not a name")
    if str(cell.get("model", "")).lower() != MODEL:
        raise NetlistError(f"{path}: model {cell.get('model')!r} is not the kit's npn13G2")
    return cell


def cell_devices(cell_path):
    """Return the devices of a cell, with their nets from its schematic, and the schematic's dummy count."""
    cell_path = Path(cell_path)
    cell = read_cell(cell_path)
    schematic = cell_path.with_suffix(".spice")
    label = str(schematic)
    instances = npn_instances(read_netlist(schematic), label)

    # map each unit XQ<device>_<unit> to its device's nets
    nets = {}
    dummies = 0
    for element in instances:
        match = UNIT_NAME.fullmatch(element.name.lower())
        if match is None:
            if not is_dummy(element):
                raise NetlistError(f"{label}:{element.line}: {element.name} is neither a unit XQ<device>_<unit> "
                                   "nor a dummy with collector, base and emitter on one net")
            dummies += 1
            continue
        index = int(match[1])
        if not 1 <= index <= len(cell["units"]):
            raise NetlistError(f"{label}:{element.line}: {element.name} names device Q{index}, "
                               f"the cell has {len(cell['units'])}")
        triple = tuple(element.nodes[:3])
        if nets.setdefault(index, triple) != triple:
            raise NetlistError(f"{label}:{element.line}: {element.name} is on {' '.join(triple)}, "
                               f"other units of Q{index} are on {' '.join(nets[index])}")

    # check that the devices are apart and none is shorted
    devices = []
    for index, units in enumerate(cell["units"], start=1):
        if index not in nets:
            raise NetlistError(f"{label}: has no unit of Q{index}")
        if len(set(nets[index])) < 3:
            raise NetlistError(f"{label}: Q{index} has two terminals on one net, {' '.join(nets[index])}")
        devices.append(Device(f"Q{index}", nets[index], units))
    if len({device.nets for device in devices}) < len(devices):
        raise NetlistError(f"{label}: two devices share their collector, base and emitter nets")
    return cell, devices, dummies


def is_scaled(element):
    """Tell whether an instance carries m or Nx other than 1, which still draws one area sample."""
    for key in ("m", "nx"):
        value = element.parameters.get(key, "1")
        try:
            if float(value) != 1:
                return True
        except ValueError:
            return True
    return False


def count(netlist_path, cell_path):
    cell, devices, schematic_dummies = cell_devices(cell_path)
    label = str(netlist_path)
    netlist = read_netlist(netlist_path)
    if netlist.subcircuits and netlist.subcircuits != [cell["name"].lower()]:
        raise NetlistError(f"{label}: holds subcircuit {', '.join(netlist.subcircuits)}, not cell {cell['name']}")
    instances = npn_instances(netlist, label)
    if not instances:
        raise NetlistError(f"{label}: holds no npn13G2 instance")
    return tally(instances, devices, schematic_dummies)


def count_flat(netlist_path, top, devices):
    """Count the npn13G2 instances of each device in a netlist with hierarchy, flattened from subcircuit top."""
    label = str(netlist_path)
    leaves = flatten(parse_netlist(netlist_path), top, label)
    instances = npn_instances(Netlist(elements=leaves), label)
    if not instances:
        raise NetlistError(f"{label}: holds no npn13G2 instance under {top}")
    return tally(instances, devices)


def tally(instances, devices, schematic_dummies=0):
    """Count one instance per line on each device's collector, base and emitter nets, whatever its m or Nx."""
    by_nets = {device.nets: device for device in devices}
    result = Count(devices, schematic_dummies=schematic_dummies)
    for element in instances:
        device = by_nets.get(tuple(element.nodes[:3]))
        if device is not None:
            device.instances += 1
            device.scaled += is_scaled(element)
        elif is_dummy(element):
            result.dummies += 1
        else:
            result.stray.append(element)
    return result


def verdict(device):
    if device.instances == 0:
        return "FAIL, not found"
    if device.instances < device.units:
        text = "FAIL, fewer instances than units"
    elif device.instances > device.units:
        text = "FAIL, more instances than units"
    else:
        return "ok"
    if device.scaled:
        text += f" ({device.scaled} with m or Nx other than 1)"
    return text


def report(result, label):
    """Return the printed lines and whether every device passed."""
    lines = []
    for device in result.devices:
        lines.append(f"{device.name}  {' '.join(device.nets)}  units {device.units}  "
                     f"instances {device.instances}  {verdict(device)}")
    lines.append(f"dummies  {result.dummies} found, {result.schematic_dummies} in the schematic, not judged")
    for element in result.stray:
        lines.append(f"{element.name}  {' '.join(element.nodes[:3])}  line {element.line}  "
                     "FAIL, matches no device and is not a shorted dummy")
    passed = all(verdict(device) == "ok" for device in result.devices) and not result.stray
    lines.append(f"npn_instances: {'PASS' if passed else 'FAIL'} {label}")
    return lines, passed


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m cistern.npn_instances NETLIST CELL_TOML", file=sys.stderr)
        return 2
    netlist, cell = arguments
    try:
        result = count(netlist, cell)
    except NetlistError as error:
        print(f"npn_instances: {error}", file=sys.stderr)
        return 1
    lines, passed = report(result, netlist)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
