#!/usr/bin/env python3
"""Picture of the column layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/column.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout and the kit's colours
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# turn the column on its side, array on the right
cell = view.cellview(0).layout().top_cell()
layout = view.cellview(0).layout()
rotated = layout.create_cell("column_rotated")
rotated.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R270)))
view.select_cell(rotated.cell_index(), 0)
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(target, 2400, 190)
print(f"wrote {target}")
