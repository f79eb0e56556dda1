"""PNG of a drawn cell in the kit's layer colours: snapshot.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    extent = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * extent.height() / extent.width())
    view.resize(width, height)
    view.zoom_box(extent)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 600)
