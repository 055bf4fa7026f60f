import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lef  # noqa: E402
from shapes import Drawing, nm  # noqa: E402

WIDTH = 3.81
CELL_H, DRIVER_H = 3.12, 2.53

# Rows sit 0.1 um above the slice, so row 15's read strip keeps 0.31 um from the slice's N-well.
GAP = 0.1

# bitlines on metal4, supplies on metal5 and the rows of the bitcell, as drawn in layout/bitcell.py
LBL_X = {"lbl0": 3.66, "lbl1": 1.77}
VDD_X, VSS_X, VDDP_X = 0.3, 1.26, 2.28
LBL_Y, RWL_Y, WWL_Y = 0.46, 1.3, 2.25

# slice_read tracks that take the local bitlines, and its rails
SLICE_TRACK = {"lbl0": 1.165, "lbl1": 2.145}
SLICE_VSS_X, SLICE_VDDP_X = 0.235, 3.575

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bitslice")

METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    layout.layer(number, 0) for number in (8, 19, 10, 29, 30, 49, 50, 66, 67))
PINS = {layer: layout.layer(number, 2) for layer, number in ((METAL1, 8), (METAL2, 10), (METAL3, 30), (METAL5, 67))}


drawing = Drawing(top)
rect, around = drawing.rect, drawing.around


def pin(layer, net, x, y):
    around(PINS[layer], x, y, 0.08, 0.08)
    top.shapes(PINS[layer]).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# Each block is read from its own GDS and flattened into one cell without its labels, so the kit's PCell
# variants of different blocks can't clash by name and only the column's own labels name nets.
def load(name):
    source = db.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = source.top_cell()
    cell.flatten(True)
    flat = layout.create_cell(name)
    labels = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        target = layout.layer(info.layer, info.datatype)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text.trans.disp))
            else:
                flat.shapes(target).insert(shape)
    return flat, labels


slice_cell, slice_labels = load("slice_read")
bitcell, _ = load("bitcell")
driver, _ = load("write_driver")

SLICE_H = slice_cell.dbbox().height()
ROWS_Y = SLICE_H + GAP
DRIVER_Y = ROWS_Y + 16 * CELL_H


# Row 15 sits on the slice with its vss edge down; rows alternate, so neighbours share a rail and
# row 0 puts its vss edge against the write driver. Rows 0 to 7 take lbl0 and 8 to 15 lbl1.
def row_bottom(row):
    return ROWS_Y + (15 - row) * CELL_H


def row_y(row, y):
    return row_bottom(row) + (y if row % 2 else CELL_H - y)


top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(driver.cell_index(), db.Trans(0, nm(DRIVER_Y))))
for row in range(16):
    if row % 2:
        placement = db.Trans(0, nm(row_bottom(row)))
    else:
        placement = db.Trans(db.Trans.M0, 0, nm(row_bottom(row) + CELL_H))
    top.insert(db.CellInstArray(bitcell.cell_index(), placement))

    net = "lbl0" if row < 8 else "lbl1"
    around(VIA3, LBL_X[net], row_y(row, LBL_Y), 0.095, 0.095)
    pin(METAL2, f"wwl{row}", 0.3, row_y(row, WWL_Y))
    pin(METAL3, f"rwl{row}", 0.3, row_y(row, RWL_Y))

# Local bitlines: lbl0 from row 0 and lbl1 from row 8 down on metal4 into the slice, then over on metal3 to
# the top via of the slice's own metal2 track. lbl1 stays off the nd track beside it, whose rise couples back.
def track_top(x):
    tops = [box.top for box in (shape.dbbox() for shape in slice_cell.shapes(METAL2).each()) if box.left < x < box.right]
    return max(tops)


for net in ("lbl0", "lbl1"):
    track_x = SLICE_TRACK[net]
    jog_y = track_top(track_x) - 0.145
    first = 0 if net == "lbl0" else 8
    rect(METAL4, LBL_X[net] - 0.1, jog_y - 0.145, LBL_X[net] + 0.1, row_y(first, LBL_Y) + 0.145)
    around(VIA3, LBL_X[net], jog_y, 0.095, 0.095)
    # no shorter than 0.75 um, for the metal3 minimum area
    left = min(track_x, LBL_X[net]) - 0.145
    rect(METAL3, left, jog_y - 0.1, max(left + 0.75, track_x + 0.145, LBL_X[net] + 0.145), jog_y + 0.1)
    around(VIA2, track_x, jog_y, 0.095, 0.095)

# vddp from the write driver's track down to the slice's rail
vddp_y = SLICE_H - 1.65
rect(METAL5, VDDP_X - 0.1, vddp_y - 0.145, VDDP_X + 0.1, DRIVER_Y + 0.15)
around(VIA4, VDDP_X, vddp_y, 0.095, 0.095)
around(METAL4, VDDP_X, vddp_y, 0.1, 0.36)
around(VIA3, VDDP_X, vddp_y, 0.095, 0.095)
rect(METAL3, VDDP_X - 0.145, vddp_y - 0.1, SLICE_VDDP_X + 0.145, vddp_y + 0.1)
around(VIA2, SLICE_VDDP_X, vddp_y, 0.095, 0.095)

# row 15's vss rail down to the slice's top substrate tie, which has its own via to the vss rail;
# the P implant of row 15's tie is joined to the slice's
rect(METAL1, SLICE_VSS_X - 0.145, SLICE_H - 0.5, SLICE_VSS_X + 0.145, ROWS_Y)
rect(layout.layer(14, 0), 0.37, SLICE_H - 0.3, 1.03, ROWS_Y + 0.1)

# ports
for text, place in slice_labels:
    if text in ("pch_b", "sdl_rst", "clk_s", "qb", "err"):
        pin(METAL1, text, place.x / 1000, place.y / 1000)
pin(METAL2, "vss", SLICE_VSS_X, 1.0)
pin(METAL2, "vddp", SLICE_VDDP_X, 1.0)
pin(METAL5, "vdd", VDD_X, row_y(0, CELL_H / 2))
pin(METAL5, "vss", VSS_X, row_y(0, CELL_H / 2))
pin(METAL5, "vddp", VDDP_X, row_y(0, CELL_H / 2))
pin(METAL1, "wd", 2.31, DRIVER_Y + 1.24)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/bitslice.gds")



# LEF abstract
lef.write(layout, top, (WIDTH, DRIVER_Y + DRIVER_H), ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"],
          {"vdd": "POWER", "vddp": "POWER", "vss": "GROUND"}, ("qb", "err"), "build/layout/bitslice.lef")
