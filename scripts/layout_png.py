"""errand-bridge: a small PNG of each drawn cell, for the README and the
datasheet. Reads build/layout/CELL.gds (written by make layout), colours the
layers with the kit's KLayout layer properties, and writes doc/layout_CELL.png.
Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE scripts/layout_png.py bridge ccii_out
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 800, 600
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell, gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds} (run make layout first)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    bbox = view.active_cellview().layout().top_cell().dbbox()
    print(f"{png}: {cell}, {bbox.width():.1f} x {bbox.height():.1f} um")


def main(cells):
    for cell in cells:
        render(cell, f"build/layout/{cell}.gds", f"doc/layout_{cell}.png")


if __name__ == "__main__":
    main(sys.argv[1:] or ["bridge", "ccii_out"])
