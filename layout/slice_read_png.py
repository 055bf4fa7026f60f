import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SOURCE, TARGET = "build/layout/slice_read.gds", "doc/slice_read.png"

view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(KIT)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the tall slice is shown on its side, the top of the cell to the left
layout = view.cellview(0).layout()
slice_cell = layout.top_cell()
turned = layout.create_cell("slice_read_turned")
turned.insert(pya.CellInstArray(slice_cell.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
view.select_cell(turned.cell_index(), 0)
view.max_hier()

box = turned.dbbox()
width = 1400
view.zoom_box(box)
view.save_image(TARGET, width, int(width * box.height() / box.width()))
