import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


# A tall cell is shown on its side, its top to the left.
def save_turned(source, target, width, labels):
    view = pya.LayoutView()
    view.load_layout(source)
    view.load_layer_props(KIT)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")

    layout = view.cellview(0).layout()
    cell = layout.top_cell()
    turned = layout.create_cell(cell.name + "_turned")
    turned.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
    view.select_cell(turned.cell_index(), 0)
    view.max_hier()

    box = turned.dbbox()
    view.zoom_box(box)
    view.save_image(target, width, int(width * box.height() / box.width()))
