"""Layout pictures of the drawn cells"""

import os
import sys

import klayout.lay as lay

HEIGHT = 900


def plot(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing, run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds)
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
    print(f"plot: writing {png}, {width} x {HEIGHT} pixels")
    view.save_image(png, width, HEIGHT)


def main():
    cells = sys.argv[1:] or ["cp"]
    for cell in cells:
        plot(cell)


if __name__ == "__main__":
    main()
