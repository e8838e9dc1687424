# Layout picture writer

import argparse
import sys
from pathlib import Path

from .kit import kit_root


def render(gds, png, size=1400):
    """Draw a GDS file with the kit's layer colours into a PNG file."""
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, size)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout into a PNG file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=1400, help="width and height in pixels")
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
