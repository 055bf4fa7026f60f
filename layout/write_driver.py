import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing, nm  # noqa: E402

WIDTH, HEIGHT = 3.81, 2.53
N_Y, P_Y, ROW = 0.33, 1.55, 1.24
RAIL_Y = HEIGHT - 0.1
VDDP_Y = HEIGHT - 0.15
STRIP_X = 0.6

# bitline tracks on metal4 and the vddp track on metal5, shared with the bitcell
WBL_X, WBLB_X, VDDP_X = 0.75, 2.79, 2.28

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("write_driver")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(number, 0) for number in (1, 5, 6, 8, 19, 10))
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (layout.layer(number, 0) for number in (29, 30, 49, 50, 66, 67))
NWELL, PSD = layout.layer(31, 0), layout.layer(14, 0)
PINS = {METAL1: layout.layer(8, 2), METAL4: layout.layer(50, 2)}


drawing = Drawing(top)
rect, around = drawing.rect, drawing.around


def mos(kind, x, y):
    cell = layout.create_cell(kind + "mos", "SG13_dev", {"w": "0.6u", "l": "0.13u", "ng": "1"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


def head(index):
    return STRIP_X + 0.15 + 0.51 * index


def gate(index):
    return STRIP_X + 0.405 + 0.51 * index


def cut(layer, x, y):
    around(layer, x, y, 0.095, 0.095)


def pin(layer, net, x, y):
    around(PINS[layer], x, y, 0.08, 0.08)
    top.shapes(PINS[layer]).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# both inverters in one N and one P strip: wbl | inv1 | rail | inv0 | wblb
for kind, y in (("n", N_Y), ("p", P_Y)):
    mos(kind, STRIP_X, y)
    mos(kind, STRIP_X + 0.51, y)
rect(POLY, gate(0) - 0.065, N_Y + 0.6, gate(0) + 0.065, P_Y)
rect(POLY, gate(1) - 0.065, N_Y + 0.6, gate(1) + 0.065, P_Y)

# rails
rect(METAL1, 0, -0.1, WIDTH, 0.1)
rect(METAL1, 0, HEIGHT - 0.2, WIDTH, HEIGHT)
rect(METAL1, head(1) - 0.08, 0, head(1) + 0.08, N_Y + 0.3)
rect(METAL1, head(1) - 0.08, P_Y + 0.3, head(1) + 0.08, HEIGHT)

# outputs from N head to P head
for index in (0, 2):
    rect(METAL1, head(index) - 0.08, N_Y, head(index) + 0.08, P_Y + 0.6)

# wblb into inv1, over the d gate; d leaves on a poly strap under the wblb wire
wblb_contact = head(0) + 0.08 + 0.18 + 0.08
rect(POLY, gate(0) - 0.065, ROW - 0.15, wblb_contact + 0.15, ROW + 0.15)
around(CONT, wblb_contact, ROW, 0.08, 0.08)
rect(METAL1, wblb_contact - 0.08, ROW - 0.13, head(2) + 0.08, ROW + 0.13)

d_contact = head(2) + 0.08 + 0.18 + 0.13
rect(POLY, gate(1) - 0.065, ROW - 0.065, d_contact, ROW + 0.065)
around(POLY, d_contact, ROW, 0.15, 0.15)
around(CONT, d_contact, ROW, 0.08, 0.08)
rect(METAL1, d_contact - 0.13, ROW - 0.105, d_contact + 0.3, ROW + 0.105)


# outputs up to the bitline tracks on metal4
def stack(x, y):
    cut(VIA2, x, y)
    around(METAL3, x, y, 0.36, 0.1)
    cut(VIA3, x, y)


cut(VIA1, WBL_X, N_Y + 0.3)
around(METAL1, WBL_X, N_Y + 0.3, 0.105, 0.145)
around(METAL2, WBL_X, N_Y + 0.3, 0.1, 0.36)
stack(WBL_X, N_Y + 0.3)
rect(METAL4, WBL_X - 0.1, -0.15, WBL_X + 0.1, N_Y + 0.445)

wblb_y = P_Y + 0.2
cut(VIA1, head(2), wblb_y)
around(METAL1, head(2), wblb_y, 0.105, 0.145)
rect(METAL2, head(2) - 0.145, wblb_y - 0.1, WBLB_X + 0.145, wblb_y + 0.1)
around(METAL2, WBLB_X, wblb_y, 0.145, 0.25)
stack(WBLB_X, wblb_y)
rect(METAL4, WBLB_X - 0.1, -0.15, WBLB_X + 0.1, wblb_y + 0.145)

# vddp up to its metal5 track
cut(VIA1, VDDP_X, VDDP_Y)
around(METAL1, VDDP_X, VDDP_Y, 0.145, 0.105)
rect(METAL2, VDDP_X - 0.16, HEIGHT - 0.47, VDDP_X + 0.16, HEIGHT)
stack(VDDP_X, VDDP_Y)
rect(METAL4, VDDP_X - 0.16, HEIGHT - 0.47, VDDP_X + 0.16, HEIGHT)
cut(VIA4, VDDP_X, VDDP_Y)
rect(METAL5, VDDP_X - 0.1, -0.15, VDDP_X + 0.1, HEIGHT)

# substrate tie
rect(ACTIV, 2.6, N_Y + 0.05, 2.9, N_Y + 0.47)
around(CONT, 2.75, N_Y + 0.26, 0.08, 0.08)
rect(PSD, 2.42, N_Y - 0.13, 3.08, N_Y + 0.65)
rect(METAL1, 2.67, 0, 2.83, N_Y + 0.39)

# well and its tie
TAP_X = 3.05
rect(ACTIV, TAP_X, P_Y, TAP_X + 0.3, P_Y + 0.42)
around(CONT, TAP_X + 0.15, P_Y + 0.21, 0.08, 0.08)
rect(METAL1, TAP_X + 0.07, P_Y + 0.08, TAP_X + 0.23, HEIGHT)
rect(NWELL, 0, ROW, WIDTH, HEIGHT)

pin(METAL1, "d", d_contact + 0.15, ROW)
pin(METAL1, "vss", 0.3, 0.0)
pin(METAL1, "vddp", 0.3, RAIL_Y)
pin(METAL4, "wbl", WBL_X, 0.0)
pin(METAL4, "wblb", WBLB_X, 0.0)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/write_driver.gds")
