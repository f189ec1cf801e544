"""Draws a GDS into a small PNG with the kit's layer colours; needs KLayout's Python module."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}   # Metal3/4/5, MIM, TopMetal1/2


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN or node.source_datatype == 25
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: made by tools/plot_layout.py from {gds} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
