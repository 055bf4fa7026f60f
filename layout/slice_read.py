import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lef  # noqa: E402

WIDTH = 3.81
N_LEFT, P_RIGHT = 0.31, WIDTH - 0.31
WELL_X = 1.8
PSD_X = 2.4
VSS_X, VDD_X = 0.235, WIDTH - 0.235
TRACK = [0.675 + 0.49 * index for index in range(6)]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slice_read")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(number, 0) for number in (1, 5, 6, 8, 19, 10))
NWELL, PSD = layout.layer(31, 0), layout.layer(14, 0)
METAL1_PIN, METAL2_PIN = layout.layer(8, 2), layout.layer(10, 2)

vias = {}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


class Device:
    pass


# devices, gate horizontal, N on the left and P on the right

def mos(kind, w, l, bottom):
    cell = layout.create_cell(kind + "mos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    head = max(w, 0.3)
    x0 = N_LEFT if kind == "n" else P_RIGHT - head
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, nm(x0 + head), nm(bottom))))
    step = 0.34 if w >= 0.3 else 0.37
    device = Device()
    device.kind, device.w, device.l = kind, w, l
    device.x0, device.x1 = x0, x0 + head
    channel = (x0, x0 + head) if w >= 0.3 else (x0 + 0.075, x0 + 0.225)
    device.poly_left, device.poly_right = channel[0] - 0.18, channel[1] + 0.18
    device.low = bottom + 0.15
    device.gate_y = bottom + step + l / 2
    device.high = bottom + 2 * step + l - 0.15
    device.bottom, device.top = bottom, bottom + 2 * step + l
    return device


def gate_step(w, l):
    return (0.34 if w >= 0.3 else 0.37) + l / 2


# transistors sharing heads, from the bottom up
def stack(kind, sizes, bottom):
    devices = []
    for w, l in sizes:
        device = mos(kind, w, l, bottom)
        devices.append(device)
        bottom = device.high - 0.15
    return devices


# wires

def m1(x0, y0, x1, y1):
    rect(METAL1, x0, y0, x1, y1)


def via(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def on_track(net, index, y):
    via(TRACK[index], y)
    vias.setdefault((net, index), []).append(y)


def jog(net, index0, index1, y):
    rect(METAL2, TRACK[index0] - 0.1, y - 0.1, TRACK[index1] + 0.1, y + 0.1)
    for index in (index0, index1):
        vias.setdefault((net, index), []).append(y)


def head_x(device):
    inset = 0.02 if device.w < 0.3 else 0.0
    return device.x0 + inset, device.x1 - inset


def to_track(device, y, net, index):
    x0, x1 = head_x(device)
    if device.kind == "n":
        m1(x0, y - 0.08, max(x1, TRACK[index] + 0.145), y + 0.08)
    else:
        m1(min(x0, TRACK[index] - 0.145), y - 0.08, x1, y + 0.08)
    on_track(net, index, y)


def to_rail(device, y):
    x0, x1 = head_x(device)
    if device.kind == "n":
        m1(VSS_X - 0.145, y - 0.08, x1, y + 0.08)
        via(VSS_X, y)
    else:
        m1(x0, y - 0.08, VDD_X + 0.145, y + 0.08)
        via(VDD_X, y)


def contact_pad(x, y, short=False):
    rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if short:
        m1(x - 0.15, y - 0.105, x + 0.28, y + 0.105)
    else:
        m1(x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# gate contact, on the track unless x is given
# A shift moves the contact off the gate line, away from a head wire that crosses its column.
def gate(device, net, index=None, x=None, shift=0.0):
    x = TRACK[index] if x is None else x
    y_gate = device.gate_y
    half = min(device.l, 0.13) / 2
    if device.kind == "n":
        rect(POLY, device.poly_right - 0.05, y_gate - half, x + 0.065, y_gate + half)
    else:
        rect(POLY, x - 0.065, y_gate - half, device.poly_left + 0.05, y_gate + half)
    if abs(shift) > 0.2:
        rect(POLY, x - 0.15, y_gate - half, x + 0.15, y_gate + shift)
    contact_pad(x, y_gate + shift)
    if index is not None:
        if abs(x - TRACK[index]) > 0.001:
            m1(min(x, TRACK[index]) - 0.145, y_gate + shift - 0.105, max(x, TRACK[index]) + 0.145, y_gate + shift + 0.105)
        on_track(net, index, y_gate + shift)


# A shared head with no wire of its own still needs the 0.09 um2 of Metal1 (M1.d).
def internal(device, y):
    x0, x1 = head_x(device)
    half = max(0.08, math.ceil(0.0465 / (x1 - x0) * 200) / 200)
    m1(x0, y - half, x1, y + half)


def pin(net, x, y, layer=METAL1_PIN):
    rect(layer, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# one poly line across an N and a P
def shared_gate(n_device, p_device, net, index=None, x=None, shift=0.0, short=False):
    x = TRACK[index] if x is None else x
    y = n_device.gate_y
    rect(POLY, n_device.poly_right - 0.05, y - 0.065, p_device.poly_left + 0.05, y + 0.065)
    if abs(p_device.gate_y - y) > 0.001:
        rect(POLY, x - 0.065, min(y, p_device.gate_y), x + 0.065, max(y, p_device.gate_y))
        rect(POLY, x, p_device.gate_y - 0.065, p_device.poly_left + 0.05, p_device.gate_y + 0.065)
    contact_pad(x, y + shift, short)
    if index is not None:
        on_track(net, index, y + shift)


def strip(n_device, y_n, p_device, y_p):
    m1(head_x(n_device)[0], min(y_n, y_p) - 0.08, head_x(p_device)[1], max(y_n, y_p) + 0.08)


# N and P side by side, gates in line
def pair(n_size, p_size, bottom):
    steps = gate_step(*n_size), gate_step(*p_size)
    n_device = mos("n", *n_size, bottom + max(steps) - steps[0])
    p_device = mos("p", *p_size, bottom + max(steps) - steps[1])
    return n_device, p_device


# An inverter with its rails along the bottom and its output strip along the top; the input contact sits
# below the gate line, on a track or at a given x.
def inverter_up(n_size, p_size, bottom, out_net, out_index, in_net, in_index=None, in_x=None):
    n_device, p_device = pair(n_size, p_size, bottom)
    to_rail(n_device, n_device.low)
    to_rail(p_device, p_device.low)
    strip(n_device, n_device.high, p_device, p_device.high)
    if out_index is not None:
        on_track(out_net, out_index, p_device.high)
    shared_gate(n_device, p_device, in_net, in_index, x=in_x, shift=-0.155)
    return n_device, p_device


# The same upside down: output strip along the bottom, rails along the top, input contact above the gate.
def inverter_down(n_size, p_size, bottom, out_net, out_index, in_net, in_index):
    n_device, p_device = pair(n_size, p_size, bottom)
    strip(n_device, n_device.low, p_device, p_device.low)
    on_track(out_net, out_index, p_device.low)
    to_rail(n_device, n_device.high)
    to_rail(p_device, p_device.high)
    shared_gate(n_device, p_device, in_net, in_index, shift=0.155)
    return n_device, p_device


# Clocked feedback of a latch that holds while clk_s is high: output along the bottom, the clocked devices
# next to it and the data devices at the rails; the caller wires the data gate.
def feedback_down(p_sizes, bottom, out_net, out_index):
    n_stack = stack("n", [(0.15, 0.13), (0.15, 0.13)], bottom)
    p_stack = stack("p", p_sizes, bottom)
    strip(n_stack[0], n_stack[0].low, p_stack[0], p_stack[0].low)
    on_track(out_net, out_index, p_stack[0].low)
    to_rail(n_stack[1], n_stack[1].high)
    to_rail(p_stack[1], p_stack[1].high)
    internal(n_stack[0], n_stack[0].high)
    internal(p_stack[0], p_stack[0].high)
    gate(n_stack[0], "clk_s", 2, shift=0.125)
    gate(p_stack[0], "ckb", 4, shift=0.125)
    return n_stack, p_stack


taps = []


# substrate and well ties, y is the top
def tap_row(y):
    for x0, x1, to_vss in ((N_LEFT, N_LEFT + 0.7, True), (P_RIGHT - 0.8, P_RIGHT - 0.1, False)):
        rect(ACTIV, x0, y - 0.3, x1, y)
        for x in (x0 + 0.1, x0 + 0.44):
            rect(CONT, x, y - 0.23, x + 0.16, y - 0.07)
        if to_vss:
            rect(PSD, 0.0, y - 0.48, x1 + 0.18, y + 0.18)
            m1(VSS_X - 0.145, y - 0.23, x1, y - 0.07)
            via(VSS_X, y - 0.15)
        else:
            m1(x0, y - 0.23, VDD_X + 0.145, y - 0.07)
            via(VDD_X, y - 0.15)
    taps.append(y)
    return y - 0.3


GAP = 0.25
y = 0.0

# top taps
y = tap_row(y) - GAP - 0.16


# bitline precharge and keeper

def bitline_pair(bottom, flip, net, index):
    sizes = [(0.8, 0.13), (0.15, 0.8)]
    devices = stack("p", sizes[::-1] if flip else sizes, bottom)
    precharge, keeper = (devices[1], devices[0]) if flip else devices
    middle = devices[0].high
    to_rail(devices[0], devices[0].low)
    to_rail(devices[1], devices[1].high)
    to_track(devices[0], middle, net, index)
    # Both bitline wires run to track 1, so the two pairs stay mirror images and load lbl0 and lbl1 alike.
    m1(TRACK[1] - 0.145, middle - 0.08, P_RIGHT, middle + 0.08)
    pin(net, P_RIGHT - 0.3, middle)
    gate(precharge, "pch_b", 2, shift=0.155 if flip else -0.155)
    gate(keeper, "nd", 4)
    return devices


lbl0_pair = bitline_pair(y - 2.05, False, "lbl0", 1)
pin("pch_b", TRACK[2], lbl0_pair[0].gate_y - 0.155)
y = y - 2.05 - GAP

# merge NAND
nand_n = stack("n", [(0.5, 0.13), (0.5, 0.13)], y - 1.32)
nand_p = stack("p", [(0.6, 0.13), (0.6, 0.13)], y - 1.32)
to_rail(nand_n[0], nand_n[0].low)
to_rail(nand_p[0], nand_p[0].low)
to_rail(nand_p[1], nand_p[1].high)
to_track(nand_p[0], nand_p[0].high, "nd", 4)
m1(N_LEFT, nand_n[1].high - 0.08, 2.3, nand_n[1].high + 0.08)
m1(2.14, nand_p[0].high - 0.08, 2.3, nand_n[1].high + 0.08)
m1(2.14, nand_p[0].high - 0.08, P_RIGHT, nand_p[0].high + 0.08)
internal(nand_n[0], nand_n[0].high)
shared_gate(nand_n[0], nand_p[0], "lbl1", 3, shift=-0.155)
# A flat contact pad fits between the nd wire and the lbl1 poly line.
shared_gate(nand_n[1], nand_p[1], "lbl0", 1, shift=-0.11, short=True)
y = y - 1.32 - GAP

lbl1_pair = bitline_pair(y - 2.05, True, "lbl1", 3)
y = y - 2.05 - GAP

# global bitline
gbl_n = mos("n", 0.6, 0.13, y - 0.81)
to_rail(gbl_n, gbl_n.low)
to_track(gbl_n, gbl_n.high, "gbl", 5)
gate(gbl_n, "nd", 4, shift=-0.155)
y = y - 0.81 - GAP

gbl_p = mos("p", 1.3, 0.13, y - 0.81)
to_rail(gbl_p, gbl_p.low)
to_track(gbl_p, gbl_p.high, "gbl", 5)
gate(gbl_p, "pch_b", 2)
y = y - 0.81 - GAP

# local clock phase
clock_n, clock_p = inverter_up((0.15, 0.13), (0.3, 0.13), y - 0.87, "ckb", 4, "clk_s", 2)
pin("clk_s", TRACK[2], clock_n.gate_y - 0.155)
y = min(clock_n.bottom, clock_p.bottom) - GAP

# The slave sits right above the master, so m, which the master's clocked pull-up races when the clock
# falls, stays a short wire. q stays inside the slave on track 1, and qb takes the long track 0 down to the
# error gate, driven by the slave's wide inverter.

# slave inverter, output at its bottom
qb_n, qb_p = inverter_down((0.3, 0.13), (0.6, 0.13), y - 0.9, "qb", 0, "q", 1)
pin("qb", 1.9, qb_p.low)
y = min(qb_n.bottom, qb_p.bottom) - GAP

# slave feedback, output at its bottom; qb comes down on Metal1 beside track 3
slave_feedback_n, slave_feedback_p = feedback_down([(0.15, 0.13), (0.15, 0.13)], y - 1.51, "q", 1)
shared_gate(slave_feedback_n[1], slave_feedback_p[1], "qb", x=TRACK[3])
m1(TRACK[3] - 0.08, slave_feedback_n[1].gate_y, TRACK[3] + 0.08, qb_n.low)
y = slave_feedback_n[0].bottom - GAP

# slave transmission gate; the q heads of its two devices face each other
pass_n = mos("n", 0.15, 0.13, y - 0.87)
to_track(pass_n, pass_n.high, "m", 3)
to_track(pass_n, pass_n.low, "q", 1)
gate(pass_n, "ckb", 4, shift=0.125)
y = pass_n.bottom + 0.3

pass_p = mos("p", 0.15, 0.13, y - 0.87)
to_track(pass_p, pass_p.high, "q", 1)
to_track(pass_p, pass_p.low, "m", 3)
gate(pass_p, "clk_s", 2, shift=-0.125)
y = pass_p.bottom - GAP

# master feedback
master_feedback_p = stack("p", [(0.15, 0.2), (0.15, 0.13)], y - 1.51)
to_rail(master_feedback_p[0], master_feedback_p[0].low)
to_track(master_feedback_p[1], master_feedback_p[1].high, "mb", 1)
internal(master_feedback_p[0], master_feedback_p[0].high)
gate(master_feedback_p[0], "m", 3)
gate(master_feedback_p[1], "clk_s", 2, shift=-0.125)
# The N stack takes the P stack's bottom row, where both heads run out to their rails.
y = master_feedback_p[0].bottom + 0.3

master_feedback_n = stack("n", [(0.15, 0.13), (0.15, 0.13)], y - 1.44)
to_rail(master_feedback_n[0], master_feedback_n[0].low)
to_track(master_feedback_n[1], master_feedback_n[1].high, "mb", 1)
internal(master_feedback_n[0], master_feedback_n[0].high)
gate(master_feedback_n[0], "m", 3)
gate(master_feedback_n[1], "ckb", 4)
y = master_feedback_n[0].bottom - GAP

# master inverter
master_inverter_n, master_inverter_p = inverter_up((0.15, 0.13), (0.6, 0.13), y - 0.87, "m", 3, "mb", 1)
y = min(master_inverter_n.bottom, master_inverter_p.bottom) - GAP

# narrow master input stack on the delayed clock, above the main one, so that the main input gates
# stay as close to the latch as the shadow's
master_input_late = stack("n", [(0.26, 0.13), (0.26, 0.13)], y - 1.44)
to_track(master_input_late[0], master_input_late[0].low, "mb", 1)
to_rail(master_input_late[1], master_input_late[1].high)
gate(master_input_late[0], "sdl", 3)
internal(master_input_late[0], master_input_late[0].high)
gate(master_input_late[1], "ckd", x=TRACK[2])
y = master_input_late[0].bottom - GAP

# delayed clock of the master input
# ckx and ckd run on Metal1 at the x of the clk_s track, under its wire, which has no via there.
delay_out_n, delay_out_p = inverter_up((0.15, 0.13), (0.3, 0.13), y - 0.87, "ckd", None, "ckx", in_x=TRACK[2])
m1(TRACK[2] - 0.08, delay_out_n.high, TRACK[2] + 0.08, master_input_late[1].gate_y)
y = min(delay_out_n.bottom, delay_out_p.bottom) - GAP

delay_in_n, delay_in_p = inverter_up((0.15, 0.13), (0.7, 0.13), y - 0.87, "ckx", None, "clk_s", 2)
m1(TRACK[2] - 0.08, delay_in_n.high, TRACK[2] + 0.08, delay_out_n.gate_y - 0.155)
y = min(delay_in_n.bottom, delay_in_p.bottom) - GAP

# master input stage
master_input_p = stack("p", [(0.29, 0.13), (0.29, 0.13)], y - 1.44)
to_rail(master_input_p[0], master_input_p[0].low)
to_track(master_input_p[1], master_input_p[1].high, "mb", 1)
internal(master_input_p[0], master_input_p[0].high)
gate(master_input_p[0], "sdl", 3)
gate(master_input_p[1], "ckb", 4, shift=-0.125)
y = master_input_p[0].bottom + 0.3

master_input_n = stack("n", [(0.7, 0.13), (0.7, 0.13)], y - 1.32)
to_track(master_input_n[0], master_input_n[0].low, "mb", 1)
to_rail(master_input_n[1], master_input_n[1].high)
gate(master_input_n[0], "sdl", 3)
gate(master_input_n[1], "clk_s", 2)
y = master_input_n[0].bottom - GAP

# set-dominant latch
# It is centred on its sdl taps, so the master and the shadow input gates see equal sdl wires.
offsets = {"inverter": -0.87}
offsets["keeper"] = offsets["inverter"] - GAP - 1.04
offsets["set"] = offsets["keeper"] - GAP - 1.65
offsets["reset"] = offsets["set"] - GAP - 1.32
offsets["hold"] = offsets["reset"] - GAP - 0.87
offsets["taps"] = offsets["hold"] - GAP - 0.16
junction = (offsets["set"] + 0.66 + offsets["reset"] + 1.32 - 0.15) / 2
above = GAP - junction
below = junction - offsets["taps"] + 0.3 + GAP + 0.16
latch_top = y - max(0.0, below - above)
junction = round((junction + latch_top) * 200) / 200
reach = master_input_n[0].bottom - junction

sdlb_n, sdlb_p = inverter_up((0.15, 0.13), (0.3, 0.13), latch_top + offsets["inverter"], "sdlb", 1, "sdl", 3)

gbl_keeper = mos("p", 0.15, 0.3, latch_top + offsets["keeper"])
to_track(gbl_keeper, gbl_keeper.low, "gbl", 5)
to_rail(gbl_keeper, gbl_keeper.high)
gate(gbl_keeper, "sdl", 3)

set_p, hold_p = stack("p", [(0.8, 0.13), (0.15, 0.4)], latch_top + offsets["set"])
to_rail(set_p, set_p.low)
to_rail(hold_p, hold_p.high)
to_track(set_p, set_p.high, "sdl", 3)
gate(hold_p, "sdlb", 1)

reset_n, gate_n = stack("n", [(1.0, 0.13), (1.0, 0.13)], latch_top + offsets["reset"])
to_rail(reset_n, reset_n.low)
to_track(reset_n, reset_n.high, "sn", 5)
to_track(gate_n, gate_n.high, "sdl", 3)
# the reset gate contact sits 0.18 um clear of the 1.0 um head's Metal1 (M1.b)
gate(reset_n, "sdl_rst", x=1.65, shift=-0.155)
pin("sdl_rst", 1.65, reset_n.gate_y - 0.155)

hold_n = mos("n", 0.15, 0.13, latch_top + offsets["hold"])
to_track(hold_n, hold_n.low, "sn", 5)
to_rail(hold_n, hold_n.high)
gate(hold_n, "sdlb", 1, shift=0.125)

# The set and gate transistors are too wide to share a row, so a poly bridge joins their gates
# and gbl lands on the N side, where track 5 is free.
bridge = 1.95
gate(gate_n, "gbl", 5, shift=0.3)
rect(POLY, bridge - 0.065, gate_n.gate_y, bridge + 0.065, set_p.gate_y)
rect(POLY, bridge - 0.065, set_p.gate_y - 0.065, set_p.poly_left + 0.05, set_p.gate_y + 0.065)

tap_row(latch_top + offsets["taps"])

# shadow input stage, mirrored
shadow_input_n = stack("n", [(0.5, 0.13), (0.5, 0.13)], junction - reach - 1.32)
to_rail(shadow_input_n[0], shadow_input_n[0].low)
to_track(shadow_input_n[1], shadow_input_n[1].high, "shb", 1)
internal(shadow_input_n[0], shadow_input_n[0].high)
gate(shadow_input_n[1], "sdl", 3)
gate(shadow_input_n[0], "ckb", 4)
y = shadow_input_n[0].bottom + 0.3

shadow_input_p = stack("p", [(0.29, 0.13), (0.29, 0.13)], y - 1.44)
to_track(shadow_input_p[0], shadow_input_p[0].low, "shb", 1)
to_rail(shadow_input_p[1], shadow_input_p[1].high)
internal(shadow_input_p[0], shadow_input_p[0].high)
gate(shadow_input_p[1], "sdl", 3)
gate(shadow_input_p[0], "clk_s", 2, shift=0.125)
for master, shadow in ((master_input_p[0], shadow_input_p[1]), (master_input_n[0], shadow_input_n[1])):
    assert abs(master.gate_y + shadow.gate_y - 2 * junction) < 1e-6
y = shadow_input_p[0].bottom - GAP

# shadow inverter
shadow_inverter_n, shadow_inverter_p = inverter_down((0.15, 0.13), (0.6, 0.13), y - 0.9, "sh", 3, "shb", 1)
y = min(shadow_inverter_n.bottom, shadow_inverter_p.bottom) - GAP

# shadow feedback
shadow_feedback_n, shadow_feedback_p = feedback_down([(0.15, 0.13), (0.15, 0.2)], y - 1.51, "shb", 1)
shared_gate(shadow_feedback_n[1], shadow_feedback_p[1], "sh", 3)
y = shadow_feedback_p[0].bottom - GAP

# qb steps from track 0 to track 2 on Metal1, under the shb track
y = y - 0.005
on_track("qb", 0, y)
on_track("qb", 2, y)
m1(TRACK[0], y - 0.105, TRACK[2], y + 0.105)
y = y - 0.24

# local copy of q for the error gate
ql_n, ql_p = inverter_up((0.15, 0.13), (0.3, 0.13), y - 0.87, "ql", 4, "qb", 2)
y = min(ql_n.bottom, ql_p.bottom) - GAP

# error gate, err = not (q sh + qb shb)
error_p = stack("p", [(0.3, 0.13)] * 4, y - 2.34)
to_rail(error_p[0], error_p[0].low)
to_track(error_p[0], error_p[0].high, "xp", 5)
to_track(error_p[1], error_p[1].high, "err", 0)
to_track(error_p[2], error_p[2].high, "xp", 5)
to_rail(error_p[3], error_p[3].high)
gate(error_p[0], "ql", 4)
gate(error_p[1], "qb", 2, shift=-0.155)
gate(error_p[2], "shb", 1, shift=0.155)
gate(error_p[3], "sh", 3)
y = error_p[0].bottom + 0.3

error_n = stack("n", [(0.15, 0.13)] * 4, y - 2.58)
to_rail(error_n[0], error_n[0].low)
to_track(error_n[1], error_n[1].high, "err", 0)
to_rail(error_n[3], error_n[3].high)
internal(error_n[0], error_n[0].high)
internal(error_n[2], error_n[2].high)
gate(error_n[0], "sh", 3)
gate(error_n[1], "ql", 4)
gate(error_n[2], "qb", 2)
gate(error_n[3], "shb", 1)
pin("err", N_LEFT + 0.15, error_n[1].high)
y = error_n[0].bottom - GAP - 0.16

# bottom taps
y = tap_row(y)
bottom = y - 0.35
ceiling = 0.35

# tracks and rails
for (net, index), points in sorted(vias.items()):
    rect(METAL2, TRACK[index] - 0.1, min(points) - 0.145, TRACK[index] + 0.1, max(points) + 0.145)
rect(METAL2, 0.105, bottom, 0.365, ceiling)
rect(METAL2, WIDTH - 0.365, bottom, WIDTH - 0.105, ceiling)
pin("vss", 0.235, bottom + 1.0, METAL2_PIN)
pin("vddp", WIDTH - 0.235, bottom + 1.0, METAL2_PIN)

# well and implant
rect(NWELL, WELL_X, bottom, WIDTH, ceiling)
# The implant runs through the tap rows beside the well tie, so it merges with the next slice's substrate tie.
implant = db.Region(db.Box(nm(PSD_X), nm(bottom), nm(WIDTH), nm(ceiling)))
for tap in taps:
    lower = bottom if tap - 0.8 < bottom else tap - 0.48
    upper = ceiling if tap + 0.5 > ceiling else tap + 0.18
    implant -= db.Region(db.Box(nm(PSD_X), nm(lower), nm(P_RIGHT - 0.07), nm(upper)))
top.shapes(PSD).insert(implant)

top.transform(db.Trans(0, -nm(bottom)))
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/slice_read.gds")



# LEF abstract
lef.write(layout, top, (WIDTH, top.dbbox().height()), ["Metal1", "Metal2"], {"vddp": "POWER", "vss": "GROUND"}, ("qb", "err"), "build/layout/slice_read.lef")
