# ------------------------------------------------------------------------------
# plot_layout.py   pictures of drawn blocks for the datasheet
# ------------------------------------------------------------------------------
"""Run with the Python that has the klayout module ($PYTHON_EXE):

    $PYTHON_EXE doc/plot_layout.py build/layout/core.gds doc/layout_core.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 640, 480   # px, small enough to commit


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"{gds}: no layout; run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"{properties}: the kit's layer properties are missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv)
