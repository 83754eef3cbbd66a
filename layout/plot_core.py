# Generates doc/core_layout.png, the picture of the drawn core in the README, from the GDS files that
# `make layout` builds. Run from the project root: $PYTHON_EXE layout/plot_core.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

cells = ["sink_array", "servo_amp_sink", "source_array", "servo_amp_source"]
build = os.path.join("build", "layout")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
output = os.path.join("doc", "core_layout.png")

# two columns: arrays on the left, their servo amplifiers beside them
core = db.Layout()
top = core.create_cell("core")
gap = 20.0
x_step = 0.0
heights = []
for cell_name in cells:
    path = os.path.join(build, cell_name + ".gds")
    if not os.path.exists(path):
        sys.exit("missing " + path + ", run make layout first")
    part = db.Layout()
    part.read(path)
    source = part.cell(cell_name)
    if source is None:
        sys.exit("no cell " + cell_name + " in " + path)
    target = core.create_cell(cell_name)
    target.copy_tree(source)
    heights.append(target.dbbox().height())

left_width = max(core.cell(name).dbbox().width() for name in cells[0::2])
row_y = 0.0
for row in range(2):
    left = core.cell(cells[2 * row])
    right = core.cell(cells[2 * row + 1])
    for cell, x in ((left, 0.0), (right, left_width + gap)):
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, row_y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
    row_y += max(left.dbbox().height(), right.dbbox().height()) + gap

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(os.path.join(build, cells[0] + ".gds"), True)
view.cellview(index).layout().assign(core)
view.cellview(index).cell = view.cellview(index).layout().cell("core")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 900)
print("wrote " + output)
