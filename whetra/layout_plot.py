"""Render a block's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path


class LayoutPlotError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutPlotError("PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise LayoutPlotError(f"no layer properties at {path}")
    return path


def render(gds, png, width=800, height=600):
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutPlotError(f"{gds} is missing or empty; run make layout first")
    if not Path(png).parent.is_dir():
        raise LayoutPlotError(f"the folder of {png} does not exist")
    if width < 64 or height < 64:
        raise LayoutPlotError("the picture must be at least 64 pixels a side")

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by make layout")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, args.height)
    except LayoutPlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
