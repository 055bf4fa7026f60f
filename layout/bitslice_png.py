import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SOURCE, TARGET = "build/layout/bitslice.gds", "doc/bitslice.png"

view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(KIT)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the column on its side, the write driver to the left and the slice to the right
layout = view.cellview(0).layout()
column = layout.top_cell()
turned = layout.create_cell("bitslice_turned")
turned.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
view.select_cell(turned.cell_index(), 0)
view.max_hier()

box = turned.dbbox()
width = 2000
view.zoom_box(box)
view.save_image(TARGET, width, int(width * box.height() / box.width()))
