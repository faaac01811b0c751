# Generates doc/vildualref_blocks.png, the drawn blocks side by side at one scale, from build/gds/:
# make layout, then $PYTHON_EXE doc/plot_layout.py
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/vildualref_blocks.png"

# two rows, left to right; every block keeps its own origin's orientation
ROWS = [["core", "erramp", "string"], ["startup", "buffer", "control"]]
SPACE = 12.0

# device layers and the metals up to the MIM's top plate
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}

sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("blocks")
names = []
y = 0.0
for row in reversed(ROWS):
    x, height = 0.0, 0.0
    for block in row:
        part = db.Layout()
        part.read(f"{GDS}/vildualref_{block}.gds")
        cell = sheet.create_cell(f"vildualref_{block}")
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        names.append((block, x, y + box.height()))
        x += box.width() + SPACE
        height = max(height, box.height())
    y += height + 3 * SPACE

with tempfile.TemporaryDirectory() as folder:
    sheet.write(f"{folder}/blocks.gds")
    view = lay.LayoutView()
    view.load_layout(f"{folder}/blocks.gds")
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "true")
    box = top.dbbox()
    view.zoom_box(box)
    width = 1100
    height = int(width * box.height() / box.width())
    view.save_image(f"{folder}/blocks.png", width, height)
    picture = image.imread(f"{folder}/blocks.png")

figure, axes = plt.subplots(figsize=(width / 150, height / 150 + 0.3), dpi=150)
axes.imshow(picture, extent=(box.left, box.right, box.bottom, box.top))
for block, x, y in names:
    axes.text(x, y + 2.0, block, fontsize=7, va="bottom")
axes.set_xlabel("um", fontsize=7)
axes.tick_params(labelsize=6)
axes.set_ylim(box.bottom, box.top + 3 * SPACE)
figure.tight_layout()
figure.savefig(PNG)
