#!/usr/bin/env python3
"""Draws a GDS as a PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(189, 4)}          # the PCell boundary marker covers the devices


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_layout.py FILE.gds FILE.png WIDTH_PIXELS", file=sys.stderr)
        return 2
    source, target, width = arguments[0], arguments[1], int(arguments[2])
    if not os.path.isfile(source):
        print(f"plot_layout: no file {source}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()

    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"plot_layout: {target}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
