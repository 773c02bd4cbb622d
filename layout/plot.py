#!/usr/bin/env python3
# ==========================================================================
# plot.py    PNG of a drawn cell with the kit's layer colours
# ==========================================================================
"""$PYTHON_EXE layout/plot.py build/gds/ondac_string.gds doc/ondac_string_layout.png"""
import os
import sys

import klayout.lay as lay

WIDTH = 900
# Marker and text layers only clutter a picture of the drawing.
HIDDEN = {"TEXT", "HeatRes", "HeatTrans", "Substrate", "PolyRes", "EXTBlock", "nSD", "pSD", "SalBlock", "nBuLay"}


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if props.source_name.split(".")[0] in HIDDEN or props.source_layer == 63:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    plot(*sys.argv[1:])
