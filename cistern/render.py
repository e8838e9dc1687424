# Layout picture writer

import argparse
import sys
from pathlib import Path

from .kit import kit_root

# Layers on which the kit's PCells write their own descriptions (TEXT, HeatTrans, HeatRes), left out of the picture
# so that the devices and the port labels stay readable
DESCRIPTION_LAYERS = {(63, 0), (51, 0), (52, 0)}

# Margin around the cell, as a share of its larger side
MARGIN = 0.03


def picture_size(width, height, size):
    """Return the pixel width and height of a picture whose longer side is size and whose aspect is the cell's."""
    if width <= 0 or height <= 0:
        raise RuntimeError(f"the cell has no extent ({width} x {height})")
    if width >= height:
        return size, max(1, round(size * height / width))
    return max(1, round(size * width / height)), size


def render(gds, png, size=1400):
    """Draw a GDS file with the kit's layer colours into a PNG file cropped to the cell."""
    import klayout.db as db
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()

    # hide the PCells' descriptions and draw port labels in a fixed small font
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = properties.source_layer, properties.source_datatype
        if source in DESCRIPTION_LAYERS:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "0.1")

    # frame the cell with a small margin and crop the picture to its aspect
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    framed = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    width, height = picture_size(framed.width(), framed.height(), size)
    view.resize(width, height)
    view.zoom_box(framed)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout into a PNG file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=1400, help="pixels along the longer side")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.size)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
