"""Render the drawn detector and OTA side by side into one PNG, with KLayout in batch mode."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

folder, out = sys.argv[1], sys.argv[2]
layout = db.Layout()
for name in ("detector", "ota"):
    layout.read(os.path.join(folder, f"{name}.gds"))
core = layout.create_cell("core")
detector, ota = layout.cell("detector"), layout.cell("ota")
core.insert(db.CellInstArray(detector.cell_index(), db.Trans()))
right = detector.bbox().right + int(20 / layout.dbu)
core.insert(db.CellInstArray(ota.cell_index(), db.Trans(right - ota.bbox().left, -ota.bbox().bottom)))

view = lay.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = core
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 660)
