# Generates doc/leaves_layout.png, the picture of every drawn leaf in the README and the datasheet, from
# the GDS files that `make layout` builds. Run from the project root: $PYTHON_EXE layout/plot_leaves.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

# rows: sink driver, source driver, bias and readout, the small leaves
rows = [
    ["sink_array", "servo_amp_sink", "ref_amp_sink"],
    ["source_array", "servo_amp_source", "ref_amp_source"],
    ["bias", "readout", "latch_comp"],
    ["return_switch", "rdo_ota", "ls_up", "ls_down"],
]
build = os.path.join("build", "layout")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
output = os.path.join("doc", "leaves_layout.png")

leaves = db.Layout()
top = leaves.create_cell("leaves")
gap = 20.0
for names in rows:
    for cell_name in names:
        path = os.path.join(build, cell_name + ".gds")
        if not os.path.exists(path):
            sys.exit("missing " + path + ", run make layout first")
        part = db.Layout()
        part.read(path)
        source = part.cell(cell_name)
        if source is None:
            sys.exit("no cell " + cell_name + " in " + path)
        target = leaves.create_cell(cell_name)
        target.copy_tree(source)

# rows from the top down, each leaf's lower left corner on the row's base line
row_y = 0.0
for names in rows:
    height = max(leaves.cell(name).dbbox().height() for name in names)
    row_y -= height + gap
    x = 0.0
    for name in names:
        cell = leaves.cell(name)
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, row_y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + gap

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(os.path.join(build, rows[0][0] + ".gds"), True)
view.cellview(index).layout().assign(leaves)
view.cellview(index).cell = view.cellview(index).layout().cell("leaves")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 1100)
print("wrote " + output)
