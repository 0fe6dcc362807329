# Generates doc/plots/core_layout.png from build/layout (make layout first): peakdet, limgm and storage side by side
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["peakdet", "limgm", "storage"]
SPACING = 20.0
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(f"build/layout/{name}.gds")
    source = part.cell(name)
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    box = cell.dbbox()
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + SPACING

view = lay.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "core"
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image("doc/plots/core_layout.png", 1400, 560)
