import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
name = sys.argv[3] if len(sys.argv) > 3 else "column"
layout = db.Layout()
layout.read(gds)
column = layout.cell(name)

# turned on its side, periphery on the left, so that the picture stays short
view_cell = layout.create_cell("column_view")
view_cell.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))

view = lay.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = view_cell
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view_cell.dbbox()
width = 1800
height = int(width * box.height() / box.width()) + 20
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1, 1), False)
