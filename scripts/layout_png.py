#!/usr/bin/env python3
"""Render a GDS to a PNG in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000, help="pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    layer_colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_colours)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
