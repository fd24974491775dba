"""Renders the drawn array to the small PNGs in doc/: the whole array and a 2 x 2 corner of cells.

Run by `make plots` with the klayout module ($PYTHON_EXE): python3 gen/layout_png.py GDS DIR
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, folder = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The whole array, and two rows by two columns at its lower left with a tie column and the
# pre-discharge row: the cell pitch is 3.45 by 4.15 um and the tie column 1.6 um wide.
for name, box, size in (("gc_array_layout.png", None, (600, 680)),
                        ("gc3t_layout.png", db.DBox(-1.0, -2.4, 8.6, 8.6), (560, 640))):
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    view.save_image(os.path.join(folder, name), *size)
    print("wrote", os.path.join(folder, name))
