# Generates doc/vildualref_core.png from build/gds/vildualref_core.gds: make layout, then $PYTHON_EXE doc/plot_layout.py
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/vildualref_core.png"

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# device layers and the first four metals
shown = {(1, 0), (5, 0), (31, 0), (14, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 600)
