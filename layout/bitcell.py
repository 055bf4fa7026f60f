import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing, nm  # noqa: E402

WIDTH, HEIGHT = 3.81, 3.12
READ_W = 0.8

# bottoms of the read strip, the storage chain and the P strip, and the gate contact rows between them
READ_Y = 0.28
READ_TOP = READ_Y + READ_W
READ_ROW = READ_TOP + 0.28
CHAIN_Y = READ_ROW + 0.28
CHAIN_TOP = CHAIN_Y + 0.3
P_ROW = CHAIN_TOP + 0.31
P_Y = P_ROW + 0.31
CHAIN_X = 0.6

# Bitlines run on metal4, spread out to keep their coupling low, and the supplies on metal5. The column
# draws lbl0 and lbl1 and picks the lbl via, and it runs vddp on metal5 at x = 2.28.
TRACKS = {"wbl": 0.75, "lbl1": 1.77, "wblb": 2.79, "lbl0": 3.66}
SUPPLIES = {"vdd": 0.3, "vss": 1.26}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bitcell")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(number, 0) for number in (1, 5, 6, 8, 19, 10))
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (layout.layer(number, 0) for number in (29, 30, 49, 50, 66, 67))
NWELL, PSD = layout.layer(31, 0), layout.layer(14, 0)
PINS = {layer: layout.layer(number, 2) for layer, number in ((METAL1, 8), (METAL2, 10), (METAL3, 30), (METAL4, 50), (METAL5, 67))}


drawing = Drawing(top)
rect, around = drawing.rect, drawing.around


# devices with the gate vertical; x is the left edge of the diffusion
def mos(kind, w, x, y):
    cell = layout.create_cell(kind + "mos", "SG13_dev", {"w": f"{w}u", "l": "0.13u", "ng": "1"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


def head(index, x=CHAIN_X):
    return x + 0.15 + 0.51 * index


def gate(index, x=CHAIN_X):
    return x + 0.405 + 0.51 * index


def poly_contact(x, y):
    around(POLY, x, y, 0.15, 0.15)
    around(CONT, x, y, 0.08, 0.08)
    around(METAL1, x, y, 0.13, 0.08)


# cuts only; the caller draws metal of the minimum area around them
def cut(layer, x, y):
    around(layer, x, y, 0.095, 0.095)


# via1 on a 0.3 um chain head, widened to the minimum metal1 area
def head_via(x):
    cut(VIA1, x, CHAIN_Y + 0.15)
    rect(METAL1, x - 0.155, CHAIN_Y, x + 0.155, CHAIN_TOP)


def pin(layer, net, x, y):
    around(PINS[layer], x, y, 0.08, 0.08)
    top.shapes(PINS[layer]).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# storage and write access: wbl | ax0 | q | pd0 | vss | pd1 | qb | ax1 | wblb
for index in range(4):
    mos("n", 0.3, CHAIN_X + 0.51 * index, CHAIN_Y)

# The read strip (vss | rd1 | rn | rd0 | lbl) is shifted right of the chain by a quarter pitch, so that
# the gates of rd1 and pd1 share one contact pad and rd0 can take its rwl contact out past ax1's gate.
READ_X = CHAIN_X + 1.15
for index in range(2):
    mos("n", READ_W, READ_X + 0.51 * index, READ_Y)

# pull-ups q | pu0 | vdd | pu1 | qb; their pitch is 60 nm wider than the chain's, and the contact row joins the gates
P_X = gate(1) - 0.03 - 0.435
mos("p", 0.15, P_X, P_Y)
mos("p", 0.15, P_X + 0.57, P_Y)
pu0, pu1 = P_X + 0.435, P_X + 1.005
p_head = [P_X + 0.15, P_X + 0.72, P_X + 1.29]

# rails on the cell edges, shared with the mirrored neighbours
rect(METAL1, 0, -0.1, WIDTH, 0.1)
rect(METAL1, 0, HEIGHT - 0.1, WIDTH, HEIGHT + 0.1)
rect(METAL1, head(0, READ_X) - 0.08, 0, head(0, READ_X) + 0.08, READ_Y + 0.3)
rect(METAL1, p_head[1] - 0.08, P_Y + 0.15, p_head[1] + 0.08, HEIGHT)

# The chain's vss head comes down on metal2, past the read strip, to the rail's via.
stub_x = head(2)
head_via(stub_x)
rect(METAL2, stub_x - 0.1, -0.1, stub_x + 0.1, CHAIN_Y + 0.295)
rect(METAL2, SUPPLIES["vss"] - 0.1, -0.1, stub_x + 0.1, 0.1)

# rails up to their metal5 tracks
for net, y in (("vss", 0), ("vdd", HEIGHT)):
    x = SUPPLIES[net]
    cut(VIA1, x, y)
    around(METAL1, x, y, 0.145, 0.105)
    around(METAL2, x, y, 0.1, 0.36)
    cut(VIA2, x, y)
    left = max(x - 0.36, 0.155)
    rect(METAL3, left, y - 0.1, left + 0.72, y + 0.1)
    cut(VIA3, x, y)
    around(METAL4, x, y, 0.1, 0.36)
    cut(VIA4, x, y)
    rect(METAL5, x - 0.1, -0.15, x + 0.1, HEIGHT + 0.15)

# row below the chain: q to the gates of pd1, pu1 and rd1
q_pad = gate(2) - 0.065 + 0.15
poly_contact(q_pad, READ_ROW)
rect(POLY, gate(2) - 0.065, READ_ROW, gate(2) + 0.065, CHAIN_Y)
rect(METAL1, head(1) - 0.08, READ_ROW - 0.08, head(1) + 0.08, CHAIN_Y + 0.15)
rect(METAL1, head(1) - 0.08, READ_ROW - 0.08, q_pad, READ_ROW + 0.08)

# rwl leaves rd0 on a poly strap under ax1's gate, 180 nm below its end
strap = (READ_TOP + 0.07, READ_TOP + 0.2)
rwl_pad, rwl_via = 3.31, 3.5
rect(POLY, gate(1, READ_X) - 0.065, strap[0], rwl_pad + 0.15, strap[1])
rect(POLY, rwl_pad - 0.15, strap[0], rwl_pad + 0.15, strap[0] + 0.3)
rwl_y = strap[0] + 0.15
around(CONT, rwl_pad, rwl_y, 0.08, 0.08)
cut(VIA1, rwl_via, rwl_y)
rect(METAL1, rwl_pad - 0.13, rwl_y - 0.105, rwl_via + 0.145, rwl_y + 0.105)
rect(METAL2, rwl_via - 0.15, rwl_y - 0.24, rwl_via + 0.15, rwl_y + 0.24)
cut(VIA2, rwl_via, rwl_y)
rect(METAL3, 0, rwl_y - 0.1, WIDTH, rwl_y + 0.1)

# row above the chain: qb to the gates of pd0 and pu0, the wwl contacts, q and qb up to the P strip
q_x = p_head[0] - 0.08
qb_x = (head(3) - 0.08, p_head[2] + 0.08)
rect(METAL1, q_x, CHAIN_Y, q_x + 0.16, P_Y + 0.28)
rect(METAL1, qb_x[0], CHAIN_Y, qb_x[1], P_Y + 0.28)

qb_pad = q_x + 0.16 + 0.18 + 0.13
poly_contact(qb_pad, P_ROW)
rect(POLY, gate(1) - 0.065, CHAIN_TOP, gate(1) + 0.065, P_ROW)
rect(POLY, pu0 - 0.065, P_ROW, pu0 + 0.065, P_Y)
rect(METAL1, qb_pad, P_ROW - 0.08, qb_x[1], P_ROW + 0.08)
rect(POLY, gate(2) - 0.065, CHAIN_TOP, gate(2) + 0.065, P_ROW)
rect(POLY, gate(2) - 0.065, CHAIN_TOP + 0.07, pu1 + 0.065, P_ROW + 0.065)
rect(POLY, pu1 - 0.065, P_ROW - 0.065, pu1 + 0.065, P_Y)

# wwl runs on metal2 along this row
wwl_pads = (q_x - 0.18 - 0.13, qb_x[1] + 0.18 + 0.13)
wwl_vias = (q_x - 0.18 - 0.145, qb_x[1] + 0.18 + 0.145)
for pad, line, x, end in zip(wwl_pads, (gate(0), gate(3)), wwl_vias, (0.45, 3.1)):
    poly_contact(pad, P_ROW)
    rect(POLY, min(pad, line) - 0.065, CHAIN_TOP + 0.07, max(pad, line) + 0.065, P_ROW)
    cut(VIA1, x, P_ROW)
    rect(METAL1, min(end, x - 0.145), P_ROW - 0.105, max(end, x + 0.145), P_ROW + 0.105)
rect(METAL2, 0, P_ROW - 0.1, WIDTH, P_ROW + 0.1)

# write bitlines up to metal4 over the ends of the chain
for net in ("wbl", "wblb"):
    x, y = TRACKS[net], CHAIN_Y + 0.15
    head_via(x)
    rect(METAL2, x - 0.15, P_ROW - 0.31 - 0.48, x + 0.15, P_ROW - 0.31)
    cut(VIA2, x, y)
    rect(METAL3, x - 0.15, rwl_y + 0.31, x + 0.15, rwl_y + 0.79)
    cut(VIA3, x, y)
    rect(METAL4, x - 0.1, -0.15, x + 0.1, HEIGHT + 0.15)

# read bitline up to a metal3 bar under both lbl tracks
lbl_x, lbl_y = head(2, READ_X), READ_Y + 0.18
cut(VIA1, lbl_x, lbl_y)
around(METAL1, lbl_x, lbl_y, 0.105, 0.145)
around(METAL2, lbl_x, lbl_y, 0.2, 0.18)
cut(VIA2, lbl_x, lbl_y)
rect(METAL3, TRACKS["lbl1"] - 0.145, lbl_y - 0.1, TRACKS["lbl0"] + 0.145, lbl_y + 0.1)

# substrate tie beside the read strip, well tie beside the P strip
TAP_X = 0.55
rect(ACTIV, TAP_X, READ_Y + 0.05, TAP_X + 0.3, READ_Y + 0.47)
around(CONT, TAP_X + 0.15, READ_Y + 0.26, 0.08, 0.08)
rect(METAL1, TAP_X + 0.07, 0, TAP_X + 0.23, READ_Y + 0.39)

NTAP_X = 3.1
rect(ACTIV, NTAP_X, P_Y, NTAP_X + 0.3, P_Y + 0.42)
around(CONT, NTAP_X + 0.15, P_Y + 0.21, 0.08, 0.08)
rect(METAL1, NTAP_X + 0.07, P_Y + 0.08, NTAP_X + 0.23, HEIGHT)
rect(NWELL, 0, P_ROW, WIDTH, HEIGHT + 0.1)

# The P implants run to the cell edges, so they merge with those of the mirrored neighbours.
rect(PSD, P_X - 0.18, P_Y - 0.225, P_X + 1.62, HEIGHT + 0.1)
rect(PSD, TAP_X - 0.18, 0, TAP_X + 0.48, READ_Y + 0.65)

pin(METAL1, "vss", 0.3, 0.0)
pin(METAL1, "vdd", 0.3, HEIGHT)
pin(METAL2, "wwl", 0.3, P_ROW)
pin(METAL3, "rwl", 0.3, rwl_y)
pin(METAL3, "lbl", TRACKS["lbl0"], lbl_y)
pin(METAL4, "wbl", TRACKS["wbl"], HEIGHT / 2)
pin(METAL4, "wblb", TRACKS["wblb"], HEIGHT / 2)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/bitcell.gds")
