# ============================================================================
# column_png.py     README pictures of the drawn column and bit cell
# ============================================================================
# Reads build/gds (make core first) and writes into doc/figures.
import os
import sys

import klayout.lay as lay

LYP = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
figures = sys.argv[2] if len(sys.argv) > 2 else "doc/figures"

# cell     width  height
PICTURES = [
    ("column",  360,  900),
    ("bitcell", 900,  420),
]

for cell, width, height in PICTURES:
    view = lay.LayoutView()
    view.load_layout(os.path.join(gds, cell + ".gds"), True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(figures, cell + ".png"), width, height)
