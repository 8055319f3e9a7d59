"""Render a drawn cell's GDS to a small PNG for the documents, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def render(gds, png):
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()

    # The picture takes the cell's own proportions, with a small margin.
    box = view.cellview(0).cell.dbbox()
    height = max(int(WIDTH * box.height() / box.width()), 1) + 20
    view.save_image(png, WIDTH + 20, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py CELL.gds CELL.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit("no layout file: " + sys.argv[1])
    render(sys.argv[1], sys.argv[2])
