"""Charge pump layout picture"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/cp.gds"
PNG = "doc/cp_layout.png"
HEIGHT = 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot: {GDS} is missing, run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(GDS)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Hide the implants and markers that only cover the picture
    shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}
    node = view.begin_layers()
    while not node.at_end():
        layer, _, purpose = node.current().name.split(" ")[0].partition(".")
        node.current().visible = layer in shown and purpose == "drawing"
        node.next()

    # Keep the drawing's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    width = int(HEIGHT * box.width() / box.height())
    print(f"plot: writing {PNG}, {width} x {HEIGHT} pixels")
    view.save_image(PNG, width, HEIGHT)


if __name__ == "__main__":
    main()
