# Gustel Q-enhancement array (gustel_qarray), drawn with the SG13G2 PCells.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/qarray.py
#
# Floorplan, one slot per unit cell (4.2 um x 19.9 um), row 1 above row 0:
#
#          col -1  0   1   2   3   4   5   6   7   8   9   10  11
#   row 2       d  d   d   d   d   d   d   d   d   d   d   d   d
#   row 1       d  5   4   5   4   3   B   Q   B   5   B   5   d
#   row 0       d  5   B   5   B   H   2   3   4   5   4   5   d
#   row -1      d  d   d   d   d   d   d   d   d   d   d   d   d
#
#   B base (5 units), 5/4/3/2 units of bits 5 to 2, H half cell (bit 1),
#   Q quarter cell (bit 0), d dummy unit with every terminal on vss.
#
# Every pair of bit units sits point-symmetric about the array centre, so bits
# 5, 4 and 3 are centred exactly; bit 2 and the odd base unit share column 5,
# half a row pitch off centre. Rows 1 and -1 are mirrored, so the substrate-tie
# rails and the pair bands are shared. Each unit has its cross-coupled pair drawn
# left/right mirrored onto two tracks A and B; row 0 ties A to lp and row 1 ties
# A to ln, so both tank nodes see the same wiring. The enable logic sits to the
# left, and its outputs run on buses over the dummy rows.

import os

import klayout.db as db

WIDTH = 4.2
HEIGHT = 19.9
FLOORPLAN = {
    1: "5 4 5 4 3 B Q B 5 B 5".split(),
    0: "5 B 5 B H 2 3 4 5 4 5".split(),
}
ENABLES = ["enbase", "en5", "en4", "en3", "en2", "en1", "en0"]
GROUP_ENABLE = {"B": "enbase", "5": "en5", "4": "en4", "3": "en3", "2": "en2", "H": "en1", "Q": "en0"}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV, GATPOLY, CONT, PSD, NWELL = layer(1), layer(5), layer(6), layer(14), layer(31)
METAL1, VIA1, METAL2, VIA2, METAL3 = layer(8), layer(19), layer(10), layer(29), layer(30)
PIN = {2: layer(10, 2), 3: layer(30, 2)}
TEXT = {2: layer(10, 25), 3: layer(30, 25)}

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def rect(cell, target, x1, y1, x2, y2):
    cell.shapes(target).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, mirror, x, y)))


def poly_contact(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def diff_contact(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via1(cell, x, y, across=False):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if across:
        rect(cell, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, METAL2, x - 0.145, y - 0.13, x + 0.145, y + 0.13)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL2, x - 0.145, y - 0.13, x + 0.145, y + 0.13)
    rect(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def stack(cell, x, y):
    # lone M2 landing, sized for the 0.144 um2 minimum area
    via1(cell, x, y)
    via2(cell, x, y)
    rect(cell, METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def substrate_rail(cell, width):
    # p+ tie strip on the cell edge, shared with the mirrored neighbour
    rect(cell, ACTIV, 0, 0, width, 0.36)
    rect(cell, PSD, -0.03, -0.03, width + 0.03, 0.39)
    rect(cell, METAL1, 0, 0, width, 0.40)
    x = 0.15
    while x + 0.16 <= width - 0.12:
        rect(cell, CONT, x, 0.10, x + 0.16, 0.26)
        x += 0.40


def well_rail(cell, width, top):
    # n+ tie strip on the cell edge, shared with the mirrored neighbour
    rect(cell, ACTIV, 0, top - 0.36, width, top)
    rect(cell, METAL1, 0, top - 0.40, width, top)
    x = 0.15
    while x + 0.16 <= width - 0.12:
        rect(cell, CONT, x, top - 0.26, x + 0.16, top - 0.10)
        x += 0.40


# unit cell
# The enable switches have 6 um fingers, so everything above the lower switch sits LIFT
# higher than in a cell with 3 um fingers, and the slot keeps its width.
LIFT = 6.0
UNIT_EN = (3.88, 1.6)
TRACK_VDD, TRACK_BNQ, TRACK_A, TRACK_B = 9.95 + LIFT, 11.43, 12.45 + LIFT, 12.95 + LIFT
SPINE = 3.88


def draw_unit(name, dummy):
    cell = layout.create_cell(name)
    substrate_rail(cell, WIDTH)

    # tail, two 10.4/0.5 fingers with the drain in the middle, gate pad on top
    place(cell, pcell("nmos", w="20.8u", l="0.5u", ng="2"), 0.0, 0.70)
    rect(cell, METAL1, 0.07, 0.40, 0.23, 0.70)
    rect(cell, METAL1, 1.83, 0.40, 1.99, 0.70)
    rect(cell, GATPOLY, 0.34, 11.28, 1.72, 11.58)
    poly_contact(cell, 0.59, 11.43)
    rect(cell, METAL1, 0.41, 11.30, 0.77, 11.56)

    # enable switches, gates on the spine
    switch = pcell("nmos", w="12u", l="0.13u", ng="2")
    place(cell, switch, 2.30, 1.10)
    place(cell, switch, 2.30, 7.66)
    rect(cell, GATPOLY, 2.64, 0.62, SPINE + 0.15, 0.92)
    poly_contact(cell, SPINE, 0.77)
    rect(cell, GATPOLY, 2.64, 13.84, SPINE + 0.15, 14.14)
    poly_contact(cell, SPINE, 13.99)

    # mid node between the switches
    rect(cell, METAL1, 2.37, 7.28, 3.55, 7.48)
    rect(cell, METAL1, 2.88, 7.10, 3.04, 7.28)
    rect(cell, METAL1, 2.37, 7.48, 2.53, 7.66)
    rect(cell, METAL1, 3.39, 7.48, 3.55, 7.66)

    # pull-up in its own well, drain in line with the cs lane
    place(cell, pcell("pmos", w="0.5u", l="0.13u", ng="1"), 2.30, 8.55 + LIFT)
    rect(cell, GATPOLY, 2.64, 9.23 + LIFT, SPINE + 0.15, 9.53 + LIFT)
    poly_contact(cell, SPINE, 9.38 + LIFT)
    rect(cell, ACTIV, 2.25, 9.75 + LIFT, 2.70, 10.15 + LIFT)
    diff_contact(cell, 2.48, 9.95 + LIFT)
    rect(cell, NWELL, 1.99, 8.24 + LIFT, 3.42, 10.39 + LIFT)
    rect(cell, METAL1, 2.37, 9.05 + LIFT, 2.53, 9.82 + LIFT)
    rect(cell, METAL1, 2.88, 13.66, 3.04, 11.94 + LIFT)
    rect(cell, METAL1, SPINE - 0.08, 0.64, SPINE + 0.08, 9.51 + LIFT)

    # cross-coupled pair, p half mirrored into the n half
    pair = pcell("nmos", w="2.3u", l="0.13u", ng="2")
    place(cell, pair, 0.50, 12.12 + LIFT)
    place(cell, pair, 2.38, 12.12 + LIFT)
    rect(cell, METAL1, 0.57, 11.74 + LIFT, 3.63, 11.94 + LIFT)
    for x in (0.57, 1.59, 2.45, 3.47):
        rect(cell, METAL1, x, 11.94 + LIFT, x + 0.16, 12.12 + LIFT)
    rect(cell, GATPOLY, 0.11, 13.45 + LIFT, 1.48, 13.75 + LIFT)
    rect(cell, GATPOLY, 2.72, 13.45 + LIFT, 4.09, 13.75 + LIFT)
    for x in (0.26, 3.94):
        poly_contact(cell, x, 13.60 + LIFT)
        rect(cell, METAL1, x - 0.08, 12.25 + LIFT, x + 0.08, 13.73 + LIFT)

    if not dummy:
        # tail node on M2, because the tail's outer source strips run down to the rail
        for x in (1.03, 2.45, 3.47):
            via1(cell, x, 3.0)
        rect(cell, METAL2, 1.03, 2.87, 3.47, 3.13)
        stack(cell, *UNIT_EN)
        via1(cell, 0.59, TRACK_BNQ, across=True)
        via1(cell, 2.48, TRACK_VDD)
        via1(cell, 1.16, TRACK_A)
        via1(cell, 3.94, TRACK_A)
        via1(cell, 3.04, TRACK_B)
        via1(cell, 0.26, TRACK_B)
        return cell

    # dummy: every node tied to vss on M1, well included, and no M2, because the enable
    # buses run over the dummy rows
    rect(cell, METAL1, SPINE - 0.08, 0.40, SPINE + 0.08, 0.64)
    rect(cell, METAL1, 0.95, 0.40, 1.11, 0.70)
    rect(cell, METAL1, 2.37, 0.40, 2.53, 1.10)
    rect(cell, METAL1, 3.39, 0.40, 3.55, 1.10)
    rect(cell, METAL1, 0.07, 11.10, 0.23, 11.30)
    rect(cell, METAL1, 0.07, 11.30, 0.74, 11.56)
    rect(cell, METAL1, 0.95, 7.28, 2.37, 7.48)
    rect(cell, METAL1, 0.95, 11.10, 1.11, 11.94 + LIFT)
    rect(cell, METAL1, 2.53, 9.82 + LIFT, 2.88, 10.08 + LIFT)
    rect(cell, METAL1, 0.18, 11.74 + LIFT, 4.02, 11.94 + LIFT)
    rect(cell, METAL1, 0.18, 11.94 + LIFT, 0.34, 12.25 + LIFT)
    rect(cell, METAL1, 3.86, 11.94 + LIFT, 4.02, 12.25 + LIFT)
    rect(cell, METAL1, 1.08, 11.94 + LIFT, 1.24, 12.12 + LIFT)
    rect(cell, METAL1, 2.96, 11.94 + LIFT, 3.12, 12.12 + LIFT)
    return cell


# degenerated cells (bits 1 and 0): two mirrored half chains, rppd in the middle
DEG_EN_X = 3.0


def draw_degenerated(name, tail_w, switch_w, pair_w, res_l):
    cell = layout.create_cell(name)
    substrate_rail(cell, WIDTH)
    tail_top = 0.70 + tail_w
    lower = tail_top + 0.84
    upper = lower + switch_w + 0.66
    enable_y = lower + switch_w + 0.33
    pair_y = 13.38 + LIFT - pair_w
    tail = pcell("nmos", w=f"{tail_w}u", l="0.5u", ng="1")
    switch = pcell("nmos", w=f"{switch_w}u", l="0.13u", ng="1")
    pair = pcell("nmos", w=f"{pair_w}u", l="0.13u", ng="1")

    def side(target, flip):
        def x(value):
            return WIDTH - value if flip else value

        def box(layer_index, x1, y1, x2, y2):
            rect(target, layer_index, x(x1), y1, x(x2), y2)

        for device, x0, y0, w in ((tail, 0.22, 0.70, 1.18), (switch, 0.22, lower, 0.81),
                                  (switch, 0.22, upper, 0.81), (pair, 0.22, pair_y, 0.81)):
            place(target, device, x(x0 + w) if flip else x0, y0)

        # tail: source to the rail, gate pad, drain up to the lower switch
        box(METAL1, 0.29, 0.40, 0.45, 0.70)
        box(GATPOLY, 0.56, tail_top + 0.18, 1.06, tail_top + 0.48)
        poly_contact(target, x(0.81), tail_top + 0.33)
        box(METAL1, 0.66, tail_top + 0.17, 0.96, tail_top + 0.49)
        via1(target, x(0.81), tail_top + 0.33)
        middle = lower + switch_w / 2
        box(METAL1, 1.17, tail_top, 1.33, middle + 0.1)
        box(METAL1, 0.80, middle - 0.1, 1.33, middle + 0.1)

        # shared gate bar of the two switches
        box(GATPOLY, 0.56, lower + switch_w + 0.18, 1.40, lower + switch_w + 0.48)
        poly_contact(target, x(1.25), enable_y)
        box(METAL1, 0.29, lower + switch_w, 0.45, upper)

        # source node up to the pair
        box(METAL1, 0.80, upper + switch_w, 0.96, pair_y)

        # pair: drain on the outer strip, gate tab to the inner side
        box(METAL1, 0.29, min(pair_y, 12.25 + LIFT), 0.45, pair_y + pair_w)
        box(GATPOLY, 0.56, pair_y + pair_w + 0.07, 1.40, pair_y + pair_w + 0.37)
        poly_contact(target, x(1.25), 13.60 + LIFT)
        box(METAL1, 1.17, 12.25 + LIFT, 1.33, 13.73 + LIFT)

    side(cell, False)
    side(cell, True)

    # enable: bar across, riser to the pull-up gates, stack for the bus
    rect(cell, METAL1, 1.17, enable_y - 0.13, 3.11, enable_y + 0.13)
    rect(cell, METAL1, 1.47, enable_y, 1.63, 8.60 + LIFT)
    stack(cell, DEG_EN_X, enable_y)

    # degeneration resistor, heads to the sp and sn risers on M3
    place(cell, pcell("rppd", w="0.5u", l=f"{res_l}u", b="0"), 1.85, 1.35)
    head_bottom = 1.35 - 0.28
    head_top = 1.35 + res_l + 0.28
    via1(cell, 2.0, head_bottom)
    via2(cell, 1.65, head_bottom)
    rect(cell, METAL2, 1.505, head_bottom - 0.13, 2.145, head_bottom + 0.13)
    via1(cell, 2.2, head_top)
    via2(cell, 2.55, head_top)
    rect(cell, METAL2, 2.055, head_top - 0.13, 2.695, head_top + 0.13)
    rect(cell, METAL3, 1.55, head_bottom, 1.75, 9.05 + LIFT)
    rect(cell, METAL3, 2.45, head_top, 2.65, 10.7 + LIFT)

    # pull-ups and well tie between the chains
    pullup = pcell("pmos", w="0.3u", l="0.13u", ng="1")
    place(cell, pullup, 1.695, 8.80 + LIFT)
    place(cell, pullup, 1.695, 10.05 + LIFT)
    rect(cell, PSD, 1.515, 8.50 + LIFT, 2.685, 10.65 + LIFT)
    rect(cell, GATPOLY, 2.035, 9.28 + LIFT, 2.165, 9.87 + LIFT)
    rect(cell, GATPOLY, 2.035, 8.32 + LIFT, 2.165, 8.62 + LIFT)
    rect(cell, GATPOLY, 2.035, 8.32 + LIFT, 2.43, 8.62 + LIFT)
    rect(cell, CONT, 2.20, 8.39 + LIFT, 2.36, 8.55 + LIFT)
    rect(cell, METAL1, 1.47, 8.34 + LIFT, 2.41, 8.60 + LIFT)
    rect(cell, ACTIV, 1.60, 10.70 + LIFT, 2.05, 11.10 + LIFT)
    diff_contact(cell, 1.825, 10.90 + LIFT)
    rect(cell, NWELL, 1.35, 8.40 + LIFT, 2.85, 11.40 + LIFT)
    rect(cell, METAL1, 1.765, 8.80 + LIFT, 1.925, 10.90 + LIFT)

    # sp and sn landings
    via1(cell, 2.355, 9.05 + LIFT)
    rect(cell, METAL1, 2.25, 8.80 + LIFT, 2.46, 9.25 + LIFT)
    via2(cell, 1.65, 9.05 + LIFT)
    rect(cell, METAL2, 0.88, 8.92 + LIFT, 2.355, 9.18 + LIFT)
    via1(cell, 0.88, 9.05 + LIFT)
    rect(cell, METAL1, 2.275, 10.35 + LIFT, 2.435, 10.85 + LIFT)
    via1(cell, 2.355, 10.7 + LIFT)
    via2(cell, 2.55, 10.7 + LIFT)
    rect(cell, METAL2, 2.355, 10.57 + LIFT, WIDTH - 0.88, 10.83 + LIFT)
    via1(cell, WIDTH - 0.88, 10.7 + LIFT)

    # bn_q: tail gates joined on M2, riser to the row track
    rect(cell, METAL2, 0.81, tail_top + 0.20, WIDTH - 0.81, tail_top + 0.46)
    via2(cell, 2.1, tail_top + 0.33)
    rect(cell, METAL3, 2.0, tail_top + 0.33, 2.2, TRACK_BNQ)
    via2(cell, 2.1, TRACK_BNQ)

    # vdd and the pair tracks
    via1(cell, 1.845, TRACK_VDD)
    via1(cell, 0.37, TRACK_A)
    via1(cell, WIDTH - 1.25, TRACK_A)
    via1(cell, WIDTH - 0.37, TRACK_B)
    via1(cell, 1.25, TRACK_B)
    return cell, (DEG_EN_X, enable_y)


unit = draw_unit("qarray_unit", False)
dummy = draw_unit("qarray_dummy", True)
half, half_en = draw_degenerated("qarray_half", 7.4, 3.9, 1.4, 2.0)
quarter, quarter_en = draw_degenerated("qarray_quarter", 4.4, 2, 0.7, 4.5)


# enable gate: en = qc and not pd, NOR of pd and the inverted code
LOGIC_WIDTH, ENABLE_HEIGHT, HEADER_HEIGHT = 4.3, 4.16, 5.30
COLUMN_A, COLUMN_B, COLUMN_C = 0.4, 1.7, 3.0
PD_X, VDL_X = COLUMN_B + 0.56, 1.455


def logic_frame(cell, top, p_row, p_top):
    substrate_rail(cell, LOGIC_WIDTH)
    well_rail(cell, LOGIC_WIDTH, top)
    rect(cell, NWELL, -0.24, p_row - 0.31, LOGIC_WIDTH + 0.24, top + 0.24)
    rect(cell, PSD, 0.22, p_row - 0.30, COLUMN_C + 0.99, p_top + 0.30)


def draw_enable():
    cell = layout.create_cell("qarray_enable")
    logic_frame(cell, ENABLE_HEIGHT, 2.40, 3.40)
    nmos = pcell("nmos", w="0.3u", l="0.13u", ng="1")
    for x, width in ((COLUMN_A, "0.6u"), (COLUMN_B, "1u"), (COLUMN_C, "1u")):
        place(cell, nmos, x, 0.80)
        place(cell, pcell("pmos", w=width, l="0.13u", ng="1"), x, 2.40)
        rect(cell, GATPOLY, x + 0.34, 1.28, x + 0.47, 2.22)

    # gate pads: qc and pd right of the finger, qcb left of it
    for x in (COLUMN_A, COLUMN_B):
        rect(cell, GATPOLY, x + 0.41, 1.30, x + 0.71, 1.60)
        rect(cell, CONT, x + 0.48, 1.37, x + 0.64, 1.53)
        rect(cell, METAL1, x + 0.41, 1.29, x + 0.71, 1.61)
    rect(cell, GATPOLY, COLUMN_C + 0.04, 1.85, COLUMN_C + 0.36, 2.15)
    rect(cell, CONT, COLUMN_C + 0.11, 1.92, COLUMN_C + 0.27, 2.08)
    rect(cell, METAL1, COLUMN_C + 0.04, 1.85, COLUMN_C + 0.34, 2.15)

    # sources to vss, inverter output, NOR stack
    for x in (COLUMN_A + 0.58, COLUMN_B + 0.07, COLUMN_C + 0.07):
        rect(cell, METAL1, x, 0.40, x + 0.16, 0.80)
    rect(cell, METAL1, COLUMN_A + 0.07, 1.10, COLUMN_A + 0.23, 2.40)
    rect(cell, METAL1, COLUMN_A + 0.58, 2.55, COLUMN_B + 0.23, 2.85)
    rect(cell, METAL1, COLUMN_B + 0.58, 2.55, COLUMN_C + 0.23, 2.85)

    # inverted code to the third gate
    via1(cell, COLUMN_A + 0.15, 2.0)
    rect(cell, METAL2, COLUMN_A + 0.15, 1.87, COLUMN_C + 0.19, 2.13)
    via1(cell, COLUMN_C + 0.19, 2.0)

    # output: both NMOS drains and the PMOS drain
    for x in (COLUMN_B + 0.66, COLUMN_C + 0.66):
        via1(cell, x, 0.95)
        rect(cell, METAL1, x - 0.105, 0.62, x + 0.105, 1.10)
    via1(cell, COLUMN_C + 0.66, 2.90)
    rect(cell, METAL2, COLUMN_C + 0.56, 0.82, COLUMN_C + 0.76, 3.045)
    rect(cell, METAL2, COLUMN_B + 0.66, 0.82, LOGIC_WIDTH, 1.08)

    # code input, pd and vdl risers
    via1(cell, COLUMN_A + 0.56, 1.45)
    rect(cell, METAL2, 0, 1.32, COLUMN_A + 0.705, 1.58)
    via1(cell, PD_X, 1.45)
    via2(cell, PD_X, 1.45)
    rect(cell, METAL2, COLUMN_B + 0.28, 1.32, COLUMN_B + 0.84, 1.58)
    stack(cell, VDL_X, 2.70)
    return cell


def draw_header():
    cell = layout.create_cell("qarray_header")
    logic_frame(cell, HEADER_HEIGHT, 2.60, 4.60)
    place(cell, pcell("pmos", w="2u", l="0.13u", ng="1"), COLUMN_B, 2.60)
    place(cell, pcell("pmos", w="1u", l="0.13u", ng="1"), COLUMN_C, 2.60)
    place(cell, pcell("nmos", w="0.5u", l="0.13u", ng="1"), COLUMN_C, 0.80)

    # one pd gate for all three
    rect(cell, GATPOLY, COLUMN_B + 0.34, 1.55, COLUMN_C + 0.47, 1.85)
    rect(cell, GATPOLY, COLUMN_B + 0.34, 1.55, COLUMN_B + 0.47, 2.42)
    rect(cell, GATPOLY, COLUMN_C + 0.34, 1.48, COLUMN_C + 0.47, 2.42)
    rect(cell, CONT, PD_X - 0.08, 1.62, PD_X + 0.08, 1.78)
    rect(cell, METAL1, COLUMN_B + 0.41, 1.54, COLUMN_B + 0.71, 1.86)
    via1(cell, PD_X, 1.70)
    via2(cell, PD_X, 1.70)
    rect(cell, METAL2, COLUMN_B + 0.28, 1.57, COLUMN_B + 0.84, 1.83)

    # header source to the well rail, drain to vdl
    rect(cell, METAL1, COLUMN_B + 0.07, 4.60, COLUMN_B + 0.23, HEADER_HEIGHT - 0.40)
    rect(cell, METAL1, COLUMN_C + 0.07, 0.40, COLUMN_C + 0.23, 0.80)
    rect(cell, METAL1, COLUMN_B + 0.58, 2.75, COLUMN_C + 0.23, 3.05)
    via1(cell, 2.755, 2.90)
    rect(cell, METAL2, VDL_X, 2.77, 2.755, 3.03)
    via2(cell, VDL_X, 2.90)

    # base enable output
    via1(cell, COLUMN_C + 0.66, 1.05)
    via1(cell, COLUMN_C + 0.66, 3.10)
    rect(cell, METAL2, COLUMN_C + 0.56, 0.92, COLUMN_C + 0.76, 3.245)
    rect(cell, METAL2, COLUMN_C + 0.56, 0.92, LOGIC_WIDTH, 1.18)
    return cell


enable = draw_enable()
header = draw_header()

# top cell
top = layout.create_cell("gustel_qarray")
ROWS, COLUMNS = (-1, 0, 1, 2), range(-1, 12)
ARRAY_WIDTH, ARRAY_HEIGHT = 13 * WIDTH, 4 * HEIGHT


def slot_origin(row, column):
    return (column + 1) * WIDTH, (row + 1) * HEIGHT


def to_array(row, column, x, y):
    x0, y0 = slot_origin(row, column)
    return x0 + x, (y0 + HEIGHT - y) if row % 2 else (y0 + y)


en_points = []
for row in ROWS:
    for column in COLUMNS:
        group = FLOORPLAN.get(row, [None] * 11)[column] if 0 <= column <= 10 else None
        child = {"H": half, "Q": quarter, None: dummy}.get(group, unit)
        x0, y0 = slot_origin(row, column)
        mirrored = row % 2 == 1
        place(top, child, x0, y0 + HEIGHT if mirrored else y0, mirrored)
        if group:
            point = {"H": half_en, "Q": quarter_en}.get(group, UNIT_EN)
            en_points.append((row, GROUP_ENABLE[group], *to_array(row, column, *point)))

# enable buses over the dummy rows, risers from each cell
CHANNEL = {name: -2.1 - 0.5 * index for index, name in enumerate(ENABLES)}
BUS_BOTTOM = {name: 2.0 + 0.5 * index for index, name in enumerate(ENABLES)}
BUS_TOP = {name: ARRAY_HEIGHT - 2.0 - 0.5 * index for index, name in enumerate(ENABLES)}
for name in ENABLES:
    x = CHANNEL[name]
    for y in (BUS_BOTTOM[name], BUS_TOP[name]):
        rect(top, METAL2, x, y - 0.13, 12 * WIDTH, y + 0.13)
        via2(top, x, y)
    rect(top, METAL3, x - 0.1, BUS_BOTTOM[name], x + 0.1, BUS_TOP[name])
for row, name, x, y in en_points:
    bus = BUS_BOTTOM[name] if row == 0 else BUS_TOP[name]
    rect(top, METAL3, x - 0.1, min(y, bus), x + 0.1, max(y, bus))
    via2(top, x, bus)

# row tracks: vdd and bn_q to the left, pair tracks to the right
VSS_X, VDD_X, BNQ_X = -0.6, -1.1, -1.6
LP_X, LN_X = ARRAY_WIDTH - 3.0, ARRAY_WIDTH - 1.4
for row in (0, 1):
    lp_track, ln_track = (TRACK_A, TRACK_B) if row == 0 else (TRACK_B, TRACK_A)
    for track, x, start in ((TRACK_VDD, VDD_X, 12 * WIDTH), (TRACK_BNQ, BNQ_X, 12 * WIDTH),
                            (lp_track, LP_X, WIDTH), (ln_track, LN_X, WIDTH)):
        y = to_array(row, 0, 0, track)[1]
        rect(top, METAL2, x, y - 0.13, start, y + 0.13)
        via2(top, x, y)
for x in (LP_X, LN_X):
    rect(top, METAL3, x - 0.2, to_array(0, 0, 0, TRACK_A)[1], x + 0.2, ARRAY_HEIGHT)

# logic column left of the channel
LOGIC_X = -9.8
heights = [HEADER_HEIGHT] + [ENABLE_HEIGHT] * 6
logic_y = [11.8]
for height in heights[:-1]:
    logic_y.append(logic_y[-1] + height)
logic_top = logic_y[-1] + heights[-1]
outputs = []
for index, (cell, y, height) in enumerate(zip([header] + [enable] * 6, logic_y, heights)):
    mirrored = index % 2 == 1
    place(top, cell, LOGIC_X, y + height if mirrored else y, mirrored)

    def local(value):
        return y + height - value if mirrored else y + value

    name = ENABLES[index]
    out_y = local(1.05 if index == 0 else 0.95)
    rect(top, METAL2, LOGIC_X + LOGIC_WIDTH, out_y - 0.13, CHANNEL[name], out_y + 0.13)
    via2(top, CHANNEL[name], out_y)
    if index:
        outputs.append((f"qc{6 - index}", local(1.45)))
for x in (PD_X, VDL_X):
    rect(top, METAL3, LOGIC_X + x - 0.1, logic_y[0], LOGIC_X + x + 0.1, logic_top)

# logic rails, shared by neighbours, to the supply collectors
rails = logic_y + [logic_top]
for index, y in enumerate(rails):
    low, high = max(y - 0.40, rails[0]), min(y + 0.40, logic_top)
    x = VSS_X if index % 2 == 0 else VDD_X
    rect(top, METAL1, LOGIC_X + LOGIC_WIDTH, low, x, high)
    stack(top, x, (low + high) / 2)

# array rails to the vss collector
for y in (HEIGHT, 3 * HEIGHT):
    rect(top, METAL1, VSS_X, y - 0.40, 0, y + 0.40)
    stack(top, VSS_X, y)
for x, low in ((VSS_X, logic_y[0]), (VDD_X, logic_y[1] - 0.2), (BNQ_X, to_array(0, 0, 0, TRACK_BNQ)[1])):
    rect(top, METAL3, x - 0.1, low, x + 0.1, ARRAY_HEIGHT)


# ports, in the schematic's order
def port(name, level, x1, y1, x2, y2):
    rect(top, PIN[level], x1, y1, x2, y2)
    top.shapes(TEXT[level]).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


port("lp", 3, LP_X - 0.2, ARRAY_HEIGHT - 0.5, LP_X + 0.2, ARRAY_HEIGHT)
port("ln", 3, LN_X - 0.2, ARRAY_HEIGHT - 0.5, LN_X + 0.2, ARRAY_HEIGHT)
for name, y in outputs:
    port(name, 2, LOGIC_X, y - 0.13, LOGIC_X + 0.5, y + 0.13)
port("bn_q", 3, BNQ_X - 0.1, ARRAY_HEIGHT - 0.5, BNQ_X + 0.1, ARRAY_HEIGHT)
port("pd", 3, LOGIC_X + PD_X - 0.1, logic_top - 0.5, LOGIC_X + PD_X + 0.1, logic_top)
port("vdd", 3, VDD_X - 0.1, ARRAY_HEIGHT - 0.5, VDD_X + 0.1, ARRAY_HEIGHT)
port("vss", 3, VSS_X - 0.1, ARRAY_HEIGHT - 0.5, VSS_X + 0.1, ARRAY_HEIGHT)

target = os.path.join("build", "gds", "gustel_qarray.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print(f"wrote {target}")
