# KLayout writer tests

import struct

import numpy as np
import pytest

import klayout.db as db
from laygo2.object.physical import Instance, Pin, Rect

from cistern.klayout_writer import LayoutWriter, write_gds
from cistern.tech.devices import NPN13G2, NPN13G2_PARAMS, npn13g2_template
from cistern.tech.layers import gds_layer


def read_back(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def boxes(layout, cell, name, purpose="drawing", recursive=False):
    """Return the merged boxes of one layer as (left, bottom, right, top) tuples."""
    index = layout.find_layer(*gds_layer(name, purpose))
    if index is None:
        return []
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    result = []
    for polygon in db.Region(shapes).merged().each():
        box = polygon.bbox()
        result.append((box.left, box.bottom, box.right, box.top))
    return sorted(result)


def test_npn13g2_variant_box_and_pins(tmp_path):
    print("writer: one npn13G2 PCell variant at the origin")
    unit = npn13g2_template().generate(name="Q1", params={"pcell": dict(NPN13G2_PARAMS)})
    path = tmp_path / "unit.gds"
    write_gds("unit", unit, path)
    layout, top = read_back(path)
    children = [layout.cell(index) for index in top.each_child_cell()]
    assert [cell.name for cell in children] == ["npn13G2"]

    print("writer: the variant's box equals the template's")
    variant = children[0]
    (x0, y0), (x1, y1) = NPN13G2["bbox"]
    assert (variant.bbox().left, variant.bbox().bottom, variant.bbox().right, variant.bbox().top) == (x0, y0, x1, y1)

    print("writer: the kit's pin shapes equal the template's pins")
    for terminal, (metal, ((px0, py0), (px1, py1))) in NPN13G2["pins"].items():
        kit_pins = [box for box in boxes(layout, variant, metal, "pin", recursive=True) if box[0] < px1 and box[2] > px0 and box[1] < py1 and box[3] > py0]
        assert len(kit_pins) == 1, f"{terminal}: expected one kit pin on {metal} under {(px0, py0, px1, py1)}"
        kx0, ky0, kx1, ky1 = kit_pins[0]
        assert px0 <= kx0 and py0 <= ky0 and px1 >= kx1 and py1 >= ky1, f"{terminal}: kit pin {kit_pins[0]} is outside the template's"
        drawn = [box for box in boxes(layout, variant, metal, recursive=True) if box[0] <= px0 and box[1] <= py0 and box[2] >= px1 and box[3] >= py1]
        assert drawn, f"{terminal}: the template's pin is not covered by the kit's {metal}"
    template_pins = unit.pins
    assert sorted(template_pins) == ["B", "C", "E"]


def test_one_variant_per_parameter_set(tmp_path):
    print("writer: two units with one parameter set share a variant")
    template = npn13g2_template()
    first = template.generate(name="Q1", params={"pcell": dict(NPN13G2_PARAMS)})
    second = template.generate(name="Q2", params={"pcell": dict(NPN13G2_PARAMS)})
    second.xy = np.array([5800, 0])
    writer = LayoutWriter("pair")
    writer.add([first, second])
    variants = {instance.cell_index for instance in writer.top.each_inst()}
    assert len(variants) == 1
    assert sorted(instance.trans.disp.x for instance in writer.top.each_inst()) == [0, 5800]

    print("writer: another parameter set makes a second variant")
    third = template.generate(name="Q3", params={"pcell": dict(NPN13G2_PARAMS, Nx=2)})
    writer.add(third)
    assert len({instance.cell_index for instance in writer.top.each_inst()}) == 2


def test_rect_and_pin_read_back(tmp_path):
    print("writer: a Metal2 rectangle and a Metal3 pin, written and read back")
    rect = Rect(xy=np.array([[100, 200], [1100, 600]]), layer=["Metal2", "drawing"])
    pin = Pin(xy=np.array([[0, 0], [400, 300]]), layer=["Metal3", "pin"], netname="vref")
    path = tmp_path / "shapes.gds"
    write_gds("shapes", [rect, pin], path)
    layout, top = read_back(path)
    assert boxes(layout, top, "Metal2") == [(100, 200, 1100, 600)]
    assert boxes(layout, top, "Metal3", "pin") == [(0, 0, 400, 300)]
    assert boxes(layout, top, "Metal3") == [(0, 0, 400, 300)]
    texts = [shape.text for shape in top.shapes(layout.find_layer(*gds_layer("Metal3", "label"))).each()]
    assert [(text.string, text.x, text.y) for text in texts] == [("vref", 200, 150)]

    print("writer: a mirrored placement moves the rectangle with it")
    writer = LayoutWriter("mirrored")
    writer.add(rect, origin=(0, 0), transform="MY")
    region = db.Region(writer.top.shapes(writer.layout.find_layer(*gds_layer("Metal2"))))
    box = region.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-1100, 200, -100, 600)


def test_writer_refuses_bad_input(tmp_path):
    print("writer: an unknown layer, a foreign library, a wrong PCell parameter, a pin without a net")
    writer = LayoutWriter("bad")
    with pytest.raises(KeyError, match="unknown SG13G2 layer"):
        writer.add(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["Metal9", "drawing"]))
    foreign = Instance(xy=np.array([0, 0]), libname="nokit_lib", cellname="npn", name="X")
    with pytest.raises(ValueError, match="only SG13_dev is drawn"):
        writer.add(foreign)
    wrong = npn13g2_template().generate(name="Q", params={"pcell": {"Nx": 1, "emitters": 3}})
    with pytest.raises(ValueError, match="no parameter emitters"):
        writer.add(wrong)
    with pytest.raises(ValueError, match="no net name"):
        writer.add(Pin(xy=np.array([[0, 0], [10, 10]]), layer=["Metal1", "pin"]))
    with pytest.raises(TypeError, match="cannot draw"):
        writer.add(object())
    with pytest.raises(ValueError, match="plain identifier"):
        LayoutWriter("two words")


@pytest.mark.parametrize("width, height, expected", [(2000, 1000, (200, 100)), (1000, 2000, (100, 200)),
                                                     (1500, 1500, (200, 200)), (3, 2000, (1, 200))])
def test_picture_size_keeps_the_aspect(width, height, expected):
    from cistern.render import picture_size

    print(f"render: a {width} x {height} cell in a 200 pixel picture")
    assert picture_size(width, height, 200) == expected


@pytest.mark.parametrize("width, height", [(0, 1000), (1000, 0), (-5, 10)])
def test_picture_size_refuses_a_cell_without_extent(width, height):
    from cistern.render import picture_size

    print(f"render: a {width} x {height} cell is refused")
    with pytest.raises(RuntimeError):
        picture_size(width, height, 200)


def test_render_draws_a_picture(tmp_path):
    from cistern.render import main

    print("render: a small layout drawn into a PNG")
    gds = tmp_path / "shapes.gds"
    write_gds("shapes", [Rect(xy=np.array([[0, 0], [2000, 1000]]), layer=["Metal1", "drawing"])], gds)
    png = tmp_path / "shapes.png"
    assert main([str(gds), str(png), "--size", "200"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    print("render: the picture takes the framed cell's aspect, 2120 by 1120 nm with a margin of 60 nm")
    width, height = struct.unpack(">II", png.read_bytes()[16:24])
    assert (width, height) == (200, 106)

    print("render: a missing layout fails")
    assert main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "none.png").exists()
