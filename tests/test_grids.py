# Grid and via tests

import numpy as np
import pytest

from laygo2.object.physical import Rect, VirtualInstance

from cistern.tech.grids import npn_routing_grid, placement_grid, routing_12, routing_23, routing_34
from cistern.tech.vias import via_template


def layers_of(via):
    return {element.layer[0]: element.bbox for element in via.native_elements.values()}


@pytest.mark.parametrize("make, lower, upper", [(routing_12, "Metal1", "Metal2"), (routing_23, "Metal2", "Metal3"), (routing_34, "Metal3", "Metal4")])
def test_uniform_grids_route_on_their_metals(make, lower, upper):
    grid = make()
    print(f"grids: {grid.name} routes a vertical and a horizontal wire with a via between")
    route = grid.route(mn=[[0, 0], [0, 3], [2, 3]], via_tag=[False, True, False])
    wires = [item for item in route if isinstance(item, Rect)]
    vias = [item for item in route if isinstance(item, VirtualInstance)]
    assert {wire.layer[0] for wire in wires} == {lower, upper}
    assert len(vias) == 1
    assert vias[0].xy.tolist() == [0, 3 * 480]
    assert set(layers_of(vias[0])) == {lower, upper, {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}[lower]}


def test_via_pads_keep_their_endcaps_along_the_wire():
    print("vias: a Via2 pad between a horizontal Metal2 and a vertical Metal3")
    pads = layers_of(via_template("Via2", "h", "v").generate())
    assert pads["Via2"].tolist() == [[-95, -95], [95, 95]]
    assert pads["Metal2"].tolist() == [[-145, -100], [145, 100]]
    assert pads["Metal3"].tolist() == [[-100, -145], [100, 145]]
    with pytest.raises(ValueError, match="direction"):
        via_template("Via2", "x", "v")
    with pytest.raises(KeyError, match="no via template"):
        via_template("Via7")


def test_npn_grid_and_placement_grid():
    print("grids: the npn routing grid holds six tracks and three stub rows per unit")
    grid = npn_routing_grid()
    assert len(grid.elements[0]) == 6 and len(grid.elements[1]) == 3
    assert all(value % 5 == 0 for value in list(grid.elements[0]) + list(grid.elements[1]))
    print("grids: a placement grid refuses a pitch that is not positive")
    assert placement_grid("units", [5800, 6210])[1, 1].tolist() == [5800, 6210]
    with pytest.raises(ValueError, match="positive pitches"):
        placement_grid("units", [0, 6210])
