"""Renders a GDS to a PNG with the kit's layer colours.

Usage: layout_png.py GDS PNG [WIDTH_PX]. A layout taller than wide is turned a quarter turn, so
that a column lies across the page with its bottom (the sense amplifier) on the left.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH_PX]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1600
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, props):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: no {path}")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.height() > box.width():
        top.transform(db.DCplxTrans(1, 270, False, 0, 0))
        box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(100, int(width * (box.height() + 1) / (box.width() + 1)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
