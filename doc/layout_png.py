"""Generates a PNG picture of a drawn block from its GDS, for the datasheet.

Usage: layout_png.py GDS PNG [WIDTH]
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds_path, png_path = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, 0)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # The picture keeps the block's aspect ratio.
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    main()
