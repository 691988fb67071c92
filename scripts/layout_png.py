"""Render a GDS cell to a PNG for the docs: layout_png.py GDS PNG [WIDTH_PX]."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH_PX]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(box.width() * 0.01, box.height() * 0.01)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")


main()
