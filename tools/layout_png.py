#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py    picture of a drawn layout
# ------------------------------------------------------------------------------
"""Render a GDS with the kit's layer colours.

    layout_png.py GDS PNG [--width PIXELS]

Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    colours = kit / "tech" / "sg13g2.lyp"
    if not Path(args.gds).is_file() or not colours.is_file():
        print(f"layout_png: missing {args.gds} or {colours}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
