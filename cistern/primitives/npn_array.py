# npn13G2 common-centroid array template

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..tech.devices import NPN13G2, NPN13G2_PARAMS, npn13g2_origin_in_cell, npn13g2_pitch, npn13g2_template
from ..tech.grids import NPN_STUB_WIDTH, NPN_TRACK_WIDTH, npn_routing_grid, npn_stub_rows, npn_track_columns
from ..tech.rules import rule
from ..tech.vias import via_template
from .centroid import DUMMY, PatternError, add_dummy_rings, centroid_pattern, check_pattern
from .substrate_ring import ring_elements

DEVICES = ("A", "B")
TERMINALS = ("C", "B", "E")

# Metal2 buses above the array, one per device terminal, bottom one first
BUS_ORDER = [("A", "C"), ("A", "B"), ("A", "E"), ("B", "C"), ("B", "B"), ("B", "E")]
BUS_WIDTH = 400
BUS_PITCH = 800
BUS_CLEARANCE = 600      # from the units' pSD to the first bus
PIN_LENGTH = 800
RING_CLEARANCE = 1000    # from the array and buses to the ring's Activ
DUMMY_STRAP_WIDTH = 300
# Metal1 over the shared p+ ties between units; at 0.3 um it stays clear of the wide-line spacing rule M1.e
TIE_LINE_WIDTH = 300

DEFAULT_NETS = {"A": ("c1", "b1", "e1"), "B": ("c2", "b2", "e2"), "sub": "sub"}


class NpnArrayError(ValueError):
    """An npn array that cannot be drawn as asked."""


def array_pattern(units, pattern="centroid", dummy_rings=1):
    """Return the full pattern, top row first, with device A, device B and dummies D.

    units is (units of A, units of B); pattern is "centroid" for the automatic
    common-centroid placement, or a list of rows of A, B and D to use as given.
    """
    try:
        units = tuple(units)
    except TypeError:
        raise NpnArrayError(f"units must be a pair of unit counts, not {units!r}") from None
    if len(units) != 2:
        raise NpnArrayError(f"units must give two devices, not {len(units)}")
    for letter, count in zip(DEVICES, units):
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise NpnArrayError(f"device {letter} needs a positive whole number of units, not {count!r}")
    if units[1] % units[0]:
        raise NpnArrayError(f"the ratio {units[0]}:{units[1]} does not fit 1:N: {units[1]} is no multiple of {units[0]}")
    counts = dict(zip(DEVICES, units))
    try:
        if pattern == "centroid":
            core = centroid_pattern(counts)
        elif isinstance(pattern, (list, tuple)):
            core = list(pattern)
            check_pattern(core, counts)
        else:
            raise PatternError(f"pattern must be 'centroid' or a list of rows, not {pattern!r}")
        return add_dummy_rings(core, dummy_rings)
    except PatternError as error:
        raise NpnArrayError(str(error)) from None


def _check_nets(nets):
    for letter in DEVICES:
        if letter not in nets or len(nets[letter]) != 3:
            raise NpnArrayError(f"nets must give collector, base and emitter names for device {letter}")
    names = [name for letter in DEVICES for name in nets[letter]] + [nets["sub"]]
    if len(set(names)) != len(names):
        raise NpnArrayError(f"net names must all differ, not {names}")


def _unit_centre(row, column, rows):
    """Return the PCell origin of the unit in a pattern row (top first) and column."""
    pitch = npn13g2_pitch()
    return np.array([column * pitch[0], (rows - 1 - row) * pitch[1]]) + npn13g2_origin_in_cell()


def draw_npn_array(units, pattern="centroid", dummy_rings=1, ring_width=780, ring_contact_pitch=360, nets=None):
    """Draw the array and return (native elements, pins, bbox, full pattern)."""
    nets = dict(DEFAULT_NETS if nets is None else nets)
    _check_nets(nets)
    full = array_pattern(units, pattern, dummy_rings)
    rows, columns = len(full), len(full[0])
    pitch = npn13g2_pitch()
    grid = npn_routing_grid()
    track_x = npn_track_columns()
    stub_y = npn_stub_rows()
    unit = npn13g2_template()
    via1 = via_template("Via1", "h", "h")
    elements = {}
    counters = {"A": 0, "B": 0, DUMMY: 0}
    lowest = {}

    # Place one npn13G2 PCell per cell of the pattern
    for row, line in enumerate(full):
        for column, letter in enumerate(line):
            counters[letter] += 1
            origin = _unit_centre(row, column, rows)
            name = f"Q{letter}{counters[letter]}"
            instance = unit.generate(name=name, params={"pcell": dict(NPN13G2_PARAMS)})
            instance.xy = origin
            elements[name] = instance
            if letter == DUMMY:
                continue
            cell_low = origin - npn13g2_origin_in_cell()
            for terminal in TERMINALS:
                key = (letter, column)
                lowest[key] = min(lowest.get(key, rows), rows - 1 - row)

                # Drop collector and base to Metal2 next to the track, then Via2 up
                x_track = cell_low[0] + track_x[(letter, terminal)]
                y_row = cell_low[1] + stub_y[terminal]
                if terminal != "E":
                    _, ((px0, _), (px1, _)) = NPN13G2["pins"][terminal]
                    cut = rule("V1.a") // 2
                    reach = cut + rule("V1.c1")
                    x_via1 = origin[0] + (px0 + reach if x_track < origin[0] else px1 - reach)
                    elements[f"{name}_{terminal}_via1"] = _placed(via1, x_via1, y_row)
                    low, high = sorted((x_via1, x_track))
                    elements[f"{name}_{terminal}_stub"] = Rect(
                        xy=np.array([[low - reach, y_row - NPN_STUB_WIDTH // 2], [high + reach, y_row + NPN_STUB_WIDTH // 2]]),
                        layer=["Metal2", "drawing"],
                    )
                via2 = grid.via(mn=grid.mn([x_track, y_row]).astype(int))
                elements[f"{name}_{terminal}_via2"] = via2

    # Tie every dummy's collector, base and emitter together on Metal1
    top_y = rows * pitch[1]
    bbox_npn = np.array(NPN13G2["bbox"])
    psd_top = (rows - 1) * pitch[1] + npn13g2_origin_in_cell()[1] + bbox_npn[1][1]
    psd_bottom = npn13g2_origin_in_cell()[1] + bbox_npn[0][1]
    psd_left = npn13g2_origin_in_cell()[0] + bbox_npn[0][0]
    psd_right = (columns - 1) * pitch[0] + npn13g2_origin_in_cell()[0] + bbox_npn[1][0]
    bus_y = {key: psd_top + BUS_CLEARANCE + BUS_WIDTH // 2 + k * BUS_PITCH for k, key in enumerate(BUS_ORDER)}
    box = np.array(
        [
            [psd_left - RING_CLEARANCE, psd_bottom - RING_CLEARANCE],
            [psd_right + RING_CLEARANCE, max(bus_y.values()) + BUS_WIDTH // 2 + RING_CLEARANCE],
        ]
    )
    half_strap = DUMMY_STRAP_WIDTH // 2
    (c_x0, c_y0), (c_x1, c_y1) = NPN13G2["pins"]["C"][1]
    (b_x0, b_y0), (b_x1, b_y1) = NPN13G2["pins"]["B"][1]
    for row, line in enumerate(full):
        for column, letter in enumerate(line):
            if letter != DUMMY:
                continue
            origin = _unit_centre(row, column, rows)
            name = f"tie_r{row}c{column}"
            elements[name] = Rect(
                xy=np.array([[origin[0] - half_strap, origin[1] + b_y0], [origin[0] + half_strap, origin[1] + c_y1]]),
                layer=["Metal1", "drawing"],
            )
            # Run the strap out to the ring through the nearest array edge
            edge = _nearest_edge(row, column, rows, columns)
            if edge == "top":
                strap = [[origin[0] - half_strap, origin[1]], [origin[0] + half_strap, box[1][1] + ring_width // 2]]
            elif edge == "bottom":
                strap = [[origin[0] - half_strap, box[0][1] - ring_width // 2], [origin[0] + half_strap, origin[1]]]
            elif edge == "left":
                strap = [[box[0][0] - ring_width // 2, origin[1] - half_strap], [origin[0], origin[1] + half_strap]]
            elif edge == "right":
                strap = [[origin[0], origin[1] - half_strap], [box[1][0] + ring_width // 2, origin[1] + half_strap]]
            else:
                # Tie an inner dummy to the tie line on its left
                strap = [[column * pitch[0], origin[1] - half_strap], [origin[0], origin[1] + half_strap]]
            elements[f"{name}_strap"] = Rect(xy=np.array(strap), layer=["Metal1", "drawing"])

    # Contact the p+ ties that the units share, at every crossing and half way between, and run them to the ring
    half_line = TIE_LINE_WIDTH // 2
    reach = ring_width // 2
    for k in range(columns + 1):
        x = k * pitch[0]
        elements[f"tie_line_v{k}"] = Rect(
            xy=np.array([[x - half_line, box[0][1] - reach], [x + half_line, box[1][1] + reach]]), layer=["Metal1", "drawing"]
        )
    for k in range(rows + 1):
        y = k * pitch[1]
        elements[f"tie_line_h{k}"] = Rect(
            xy=np.array([[box[0][0] - reach, y - half_line], [box[1][0] + reach, y + half_line]]), layer=["Metal1", "drawing"]
        )
    points = set()
    for column in range(columns + 1):
        for row in range(rows + 1):
            x, y = column * pitch[0], row * pitch[1]
            points.add((x, y))
            if column < columns:
                points.add((x + pitch[0] // 2, y))
            if row < rows:
                points.add((x, y + pitch[1] // 2))
    half_cut = rule("Cnt.a") // 2
    for k, (x, y) in enumerate(sorted(points)):
        elements[f"tie_cont_{k}"] = Rect(
            xy=np.array([[x - half_cut, y - half_cut], [x + half_cut, y + half_cut]]), layer=["Cont", "drawing"]
        )

    # Run the Metal3 tracks up to their buses, with Via2 onto each bus
    xs = {}
    for (letter, column), low_row in lowest.items():
        for terminal in TERMINALS:
            x_track = column * pitch[0] + track_x[(letter, terminal)]
            y_start = low_row * pitch[1] + stub_y[terminal]
            y_bus = bus_y[(letter, terminal)]
            reach = rule("Vn.a") // 2 + rule("Vn.c1")
            elements[f"track_{letter}{terminal}_{column}"] = Rect(
                xy=np.array(
                    [[x_track - NPN_TRACK_WIDTH // 2, y_start - reach], [x_track + NPN_TRACK_WIDTH // 2, y_bus + reach]]
                ),
                layer=["Metal3", "drawing"],
            )
            elements[f"bus_{letter}{terminal}_{column}_via2"] = _placed(via_template("Via2", "h", "v"), x_track, y_bus)
            xs.setdefault((letter, terminal), []).append(x_track)

    pins = {}
    left_end = box[0][0] + RING_CLEARANCE
    for (letter, terminal), y_bus in bus_y.items():
        if (letter, terminal) not in xs:
            raise NpnArrayError(f"device {letter} has no unit to route")
        right_end = max(xs[(letter, terminal)]) + rule("Vn.a") // 2 + rule("Vn.c1")
        elements[f"bus_{letter}{terminal}"] = Rect(
            xy=np.array([[left_end, y_bus - BUS_WIDTH // 2], [right_end, y_bus + BUS_WIDTH // 2]]),
            layer=["Metal2", "drawing"],
        )
        net = nets[letter][TERMINALS.index(terminal)]
        pins[net] = Pin(
            xy=np.array([[left_end, y_bus - BUS_WIDTH // 2], [left_end + PIN_LENGTH, y_bus + BUS_WIDTH // 2]]),
            layer=["Metal2", "pin"],
            netname=net,
        )

    # Close the substrate ring around units and buses
    ring, ring_pins, outer = ring_elements(box, ring_width, ring_contact_pitch, nets["sub"])
    elements.update({f"ring_{key}": value for key, value in ring.items()})
    pins.update(ring_pins)
    return elements, pins, outer, full


def _nearest_edge(row, column, rows, columns):
    if row == 0:
        return "top"
    if row == rows - 1:
        return "bottom"
    if column == 0:
        return "left"
    if column == columns - 1:
        return "right"
    return None


def _placed(template, x, y):
    via = template.generate()
    via.xy = np.array([int(x), int(y)])
    return via


def _arguments(params):
    if params is None:
        raise NpnArrayError("an npn array needs its parameters (units at least)")
    known = {"units", "pattern", "dummy_rings", "ring_width", "ring_contact_pitch", "nets"}
    unknown = sorted(set(params) - known)
    if unknown:
        raise NpnArrayError(f"unknown npn array parameters: {', '.join(unknown)}")
    if "units" not in params:
        raise NpnArrayError("an npn array needs units = (units of Q1, units of Q2)")
    return {key: params[key] for key in known if key in params}


def npn_array_template():
    """Return the laygo2 template of an npn13G2 1:N common-centroid array.

    Parameters: units (Q1, Q2), pattern ("centroid" or rows of A, B and D),
    dummy_rings, ring_width and ring_contact_pitch (nm), and nets.
    """

    def bbox(params=None):
        return draw_npn_array(**_arguments(params))[2]

    def pins(params=None):
        return draw_npn_array(**_arguments(params))[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, array_pins, _, full = draw_npn_array(**_arguments(params))
        instance = VirtualInstance(
            name=name,
            libname="cistern",
            cellname="npn_array",
            xy=np.array([0, 0]),
            native_elements=elements,
            transform=transform,
            pins=array_pins,
            params=dict(params, full_pattern=full),
        )
        return instance

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="npn_array")
