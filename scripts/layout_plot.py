"""Ring core layout picture for the datasheet.

Run with the Python that has the klayout module, after `make layout`:
    $PYTHON_EXE scripts/layout_plot.py build/layout/pq_ringcore.gds doc/plots/layout.png
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
HIDDEN = {(235, 4), (81, 4), (236, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False

    # render the whole cell at a fixed width
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, WIDTH, height)
    print(f"layout_plot: {png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
