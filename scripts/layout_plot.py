"""Picture of a drawn cell for the design notes.

usage: $PYTHON_EXE scripts/layout_plot.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

SHOWN = {
    (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
    (67, 5), (68, 5), (69, 5), (70, 5), (71, 5),
}
WIDTH = 1000


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
