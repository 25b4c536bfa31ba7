"""Picture of the drawn comparator for the documents."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown: wells, diffusion, poly, Metal1 to Metal4, and the MIM plates
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (67, 0), (126, 0), (128, 0)}


def plot(gds, png, width=360):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    view.max_hier()
    for node in view.each_layer():
        index = node.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
