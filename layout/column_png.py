# ============================================================================
# column_png.py     generates the README picture of the drawn column
# ============================================================================
# Writes doc/figures/column.png from build/gds/column.gds (make core first).
import sys

import klayout.lay as lay

LYP = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/column.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 360, 900)
