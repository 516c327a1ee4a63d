#!/usr/bin/env python3
"""StrongARM flip-flop bank of ip/saff_bank.spice, pitch-matched to the line: python3 layout/saff_bank.py OUT.gds"""

import math
import sys
from pathlib import Path

import gdstk

from shapes import ACTIV, METAL, NWELL, POLY, PSD, box, contact, label, via


PITCH = 15 * 0.48
HEIGHT = 7.56
LINE_HEIGHT = 6.6
COLUMNS = 64
LENGTH = COLUMNS * PITCH

# Xbleed's channel length; the cell leaves room for up to 4 um
BLEED_LENGTH = 4.0

TAP_X = {"i": 1.06, "n": 2.775}
TAP_HALF = {"i": 0.1, "n": 0.115}
STROBE_PAD = (4.80, 7.06)
STROBE_X = 4.55
Q_X = 6.50
LANE_SET, LANE_RESET = 4.53, 4.94
TAIL_LANE = 2.87
# the vdd rail steps up where the driver's drains sit under it
RAIL_NARROW = 7.28


def via1(cell, x, y, vertical=True, upper="v"):
    """via1 with the landings it needs, 0.05 of end enclosure along each wire (upper: Metal2 "v" or "h")"""
    via(cell, 1, x, y)
    if vertical:
        box(cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        box(cell, METAL[1], x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    if upper == "v":
        box(cell, METAL[2], x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        box(cell, METAL[2], x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def landing(cell, x, y):
    """Metal1 of the minimum area around a lone contact and via1"""
    box(cell, METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def poly_contact(cell, x, y):
    box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)
    box(cell, METAL[1], x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def wire(cell, level, x0, y0, x1, y1, width):
    """a straight wire of the given width between two points on one axis"""
    half = width / 2
    box(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def m1(cell, x0, y0, x1, y1):
    wire(cell, 1, x0, y0, x1, y1, 0.16)


def m2(cell, x0, y0, x1, y1):
    wire(cell, 2, x0, y0, x1, y1, 0.2)


def strip(cell, y, width, columns, gates):
    """one Activ strip: contacted columns at the given centres, gates given as (start, length).
    Strips narrower than a contact get 0.30 um pads at the columns, as the kit's transistors do."""
    box(cell, ACTIV, columns[0] - 0.15, y, columns[-1] + 0.15, y + width)
    for column_x in columns:
        if width >= 0.30:
            count = int((width - 0.14 + 0.18) / 0.34 + 1e-6)
            start = round((y + width / 2 - (count * 0.34 - 0.18) / 2) / 0.005) * 0.005
            for step in range(count):
                contact(cell, column_x, start + 0.08 + step * 0.34)
            box(cell, METAL[1], column_x - 0.08, start - 0.05, column_x + 0.08, start + count * 0.34 - 0.13)
        else:
            middle = y + width / 2
            box(cell, ACTIV, column_x - 0.15, middle - 0.15, column_x + 0.15, middle + 0.15)
            contact(cell, column_x, middle)
            box(cell, METAL[1], column_x - 0.08, middle - 0.13, column_x + 0.08, middle + 0.13)
    for gate_x, length in gates:
        box(cell, POLY, gate_x, y - 0.18, gate_x + length, y + width + 0.18)


def chain(x, lengths, spacing=0.19):
    """column centres and gates of a row of gates from Activ edge x; narrow strips need a spacing of
    0.22 so that their contact pads keep 0.07 from the gates"""
    columns, gates = [x + 0.15], []
    for length in lengths:
        gates.append((columns[-1] + spacing, length))
        columns.append(columns[-1] + 2 * spacing + length)
    return columns, gates


def draw_flip_flop(dummy=False):
    cell = gdstk.Cell("saff_dummy" if dummy else "saff")

    # rails, n-well and its tie
    box(cell, METAL[1], 0, 0, PITCH, 0.30)
    box(cell, METAL[1], 0, 7.04, 4.40, HEIGHT)
    box(cell, METAL[1], 4.40, RAIL_NARROW, 6.85, HEIGHT)
    box(cell, METAL[1], 6.85, 7.04, PITCH, HEIGHT)
    box(cell, NWELL, 0, 4.61, PITCH, HEIGHT)
    box(cell, PSD, 0, 4.95, PITCH, 6.84)
    box(cell, ACTIV, 0.33, 7.02, 4.10, 7.32)
    for index in range(8):
        contact(cell, 0.48 + index * 0.48, 7.17)

    # substrate tie under the vss rail, clear of the line's own tie below the edge
    box(cell, PSD, 5.10, 0, PITCH, 0.54)
    box(cell, ACTIV, 5.30, 0.21, 7.05, 0.51)
    for index in range(4):
        contact(cell, 5.45 + index * 0.48, 0.36)
    box(cell, METAL[1], 5.30, 0, 7.00, 0.49)

    # input pair on the taps, tail diffusion between
    box(cell, ACTIV, 0.48, 2.13, 3.18, 2.63)
    for column_x in (0.63, 1.92, 3.03):
        contact(cell, column_x, 2.38)
        box(cell, METAL[1], column_x - 0.08, 2.25, column_x + 0.08, 2.51)
    for x in TAP_X.values():
        box(cell, POLY, x - 0.065, 1.91, x + 0.065, 2.81)
        poly_contact(cell, x, 1.91)

    # bleed from inner_reset to tail, gate on vdd through a spine at the cell's left edge
    bleed_right = 1.07 + BLEED_LENGTH
    strip(cell, 3.17, 0.15, [0.63, bleed_right], [(0.85, BLEED_LENGTH)])
    box(cell, POLY, 1.30, 3.39, 1.60, 3.69)
    contact(cell, 1.45, 3.54)
    via1(cell, 1.45, 3.54, upper="h")
    landing(cell, 1.45, 3.54)
    m2(cell, 0.25, 3.54, 1.45, 3.54)
    m2(cell, 0.25, 3.54, 0.25, 7.30)
    via1(cell, 0.25, 7.30)

    # tail, two fingers, strobe contacted beside them
    tail_columns, tail_gates = chain(3.55, [0.13, 0.13])
    strip(cell, 0.50, 1.0, tail_columns, tail_gates)
    box(cell, POLY, tail_gates[0][0], 1.68, 4.95, 1.81)
    poly_contact(cell, 4.80, 1.83)
    via1(cell, 4.80, 1.83, upper="h")
    landing(cell, 4.80, 1.83)
    for column_x in (tail_columns[0], tail_columns[2]):
        m1(cell, column_x, 0.15, column_x, 1.2)

    # tail wiring: inputs, tail device and bleed on one metal1 lane
    m1(cell, 1.92, 2.38, 1.92, TAIL_LANE)
    m1(cell, tail_columns[1], 0.6, tail_columns[1], TAIL_LANE)
    m1(cell, bleed_right, TAIL_LANE, bleed_right, 3.245)
    m1(cell, 1.92, TAIL_LANE, max(bleed_right, tail_columns[1]), TAIL_LANE)

    # latch nmos, sources kept long so that the gate contacts fit beside the drains
    pmos_columns, pmos_gates = chain(0.48, [0.13] * 6, spacing=0.22)
    strip(cell, 4.075, 0.15, [0.63, pmos_columns[2]], [pmos_gates[1]])
    strip(cell, 4.075, 0.15, [pmos_columns[4], pmos_columns[6]], [pmos_gates[4]])

    # latch and precharge pmos: inner_reset vdd reset_b vdd set_b vdd inner_set
    strip(cell, 5.375, 0.15, pmos_columns, pmos_gates)
    for gate_x, _ in (pmos_gates[1], pmos_gates[4]):
        box(cell, POLY, gate_x, 3.895, gate_x + 0.13, 5.705)
    for gate_x, _ in (pmos_gates[0], pmos_gates[2], pmos_gates[3], pmos_gates[5]):
        box(cell, POLY, gate_x, 5.375, gate_x + 0.13, 6.015)
    box(cell, POLY, pmos_gates[0][0], 5.885, 4.35, 6.015)
    poly_contact(cell, 4.20, 5.95)
    for column_x in (pmos_columns[1], pmos_columns[3], pmos_columns[5]):
        via1(cell, column_x, 5.45, vertical=False, upper="h")
        landing(cell, column_x, 5.45)
    m2(cell, 0.25, 5.45, pmos_columns[5], 5.45)

    # inner nodes
    m1(cell, 0.63, 2.38, 0.63, 5.45)
    m1(cell, 0.63, 4.15, 0.7, 4.15)
    via1(cell, 3.03, 2.45)
    landing(cell, 3.03, 2.45)
    m2(cell, 3.03, 2.45, 3.03, 3.80)
    m2(cell, 3.03, 3.80, pmos_columns[6], 3.80)
    via1(cell, pmos_columns[6], 3.80, upper="h")
    m1(cell, pmos_columns[6], 3.80, pmos_columns[6], 5.45)

    # cross coupling: set_b gates on lane a, reset_b gates on lane b
    set_gate, reset_gate = pmos_gates[1][0], pmos_gates[4][0]
    box(cell, POLY, set_gate - 0.27, 4.38, set_gate + 0.03, 4.68)
    contact(cell, set_gate - 0.12, LANE_SET)
    via1(cell, set_gate - 0.12, LANE_SET, upper="h")
    landing(cell, set_gate - 0.12, LANE_SET)
    box(cell, POLY, reset_gate + 0.10, 4.79, reset_gate + 0.40, 5.09)
    contact(cell, reset_gate + 0.25, LANE_RESET)
    via1(cell, reset_gate + 0.25, LANE_RESET, upper="h")
    landing(cell, reset_gate + 0.25, LANE_RESET)
    m1(cell, pmos_columns[2], 4.15, pmos_columns[2], 5.45)
    m1(cell, pmos_columns[4], 4.15, pmos_columns[4], 5.45)
    via1(cell, pmos_columns[4], LANE_SET, upper="h")
    via1(cell, pmos_columns[2], LANE_RESET, upper="h")
    m2(cell, set_gate - 0.12, LANE_SET, pmos_columns[4], LANE_SET)
    m2(cell, pmos_columns[2], LANE_RESET, reset_gate + 0.25, LANE_RESET)

    # strobe trunk, on metal1 where the latch lanes cross it
    m1(cell, 4.20, 5.95, STROBE_X, 5.95)
    m1(cell, STROBE_X, 4.0, STROBE_X, 6.60)
    via1(cell, STROBE_X, 4.0)
    via1(cell, STROBE_X, 6.60)
    box(cell, METAL[2], STROBE_X - 0.1, 6.455, STROBE_PAD[0] + 0.2, STROBE_PAD[1])
    m2(cell, 4.80, 1.83, STROBE_X, 1.83)
    m2(cell, STROBE_X, 1.83, STROBE_X, 4.0)
    box(cell, METAL[2], STROBE_PAD[0] - 0.2, STROBE_PAD[1] - 0.2, STROBE_PAD[0] + 0.2, STROBE_PAD[1] + 0.2)
    via(cell, 2, *STROBE_PAD)
    box(cell, METAL[3], STROBE_PAD[0] - 0.2, STROBE_PAD[1] - 0.2, STROBE_PAD[0] + 0.2, STROBE_PAD[1] + 0.2)

    draw_output(cell)

    # taps, or in the dummy the input gates tied off: inn (the i gate) to vdd, inp (the n gate) to vss,
    # both wired above the line's loads
    if not dummy:
        for net, x in TAP_X.items():
            half = TAP_HALF[net]
            box(cell, METAL[2], x - half, 0, x + half, 2.055)
            via(cell, 1, x, 1.91)
            landing(cell, x, 1.91)
    else:
        m1(cell, 0.25, 1.91, TAP_X["i"], 1.91)
        via1(cell, 0.25, 1.91)
        m2(cell, 0.25, 1.91, 0.25, 3.54)
        m1(cell, TAP_X["n"], 1.91, 3.70, 1.91)
        m1(cell, 3.70, 1.2, 3.70, 1.91)
    return cell


def draw_output(cell):
    # set and reset inverters, gates shared by the nmos below the n-well edge and the pmos above it
    columns = [5.00, 5.57, 6.22]
    gates = [(5.22, 0.13), (5.79, 0.13)]
    strip(cell, 3.90, 0.15, columns, gates)
    box(cell, PSD, 4.60, 4.90, 6.60, 4.95)
    strip(cell, 5.23, 0.5, columns, gates)
    for gate_x, length in gates:
        box(cell, POLY, gate_x, 3.72, gate_x + length, 5.91)
    box(cell, POLY, 5.215, 4.38, 5.515, 4.68)
    contact(cell, 5.365, LANE_SET)
    via(cell, 1, 5.365, LANE_SET)
    box(cell, METAL[1], 5.26, 4.305, 5.47, 4.755)
    box(cell, METAL[2], 5.22, LANE_SET - 0.1, 5.51, LANE_SET + 0.1)
    box(cell, POLY, 5.67, 4.79, 5.97, 5.09)
    contact(cell, 5.82, LANE_RESET)
    via(cell, 1, 5.82, LANE_RESET)
    box(cell, METAL[1], 5.695, 4.76, 5.945, 5.12)
    box(cell, METAL[2], 5.675, LANE_RESET - 0.1, 5.965, LANE_RESET + 0.1)
    m2(cell, 2.91, LANE_SET, 5.365, LANE_SET)
    m2(cell, 3.38, LANE_RESET, 5.82, LANE_RESET)
    for column_x in (columns[0], columns[2]):
        box(cell, METAL[1], column_x - 0.08, 3.845, column_x + 0.08, 5.61)
    box(cell, METAL[1], columns[1] - 0.08, 0, columns[1] + 0.08, 4.105)
    via1(cell, columns[1], 5.48)
    landing(cell, columns[1], 5.48)
    m2(cell, 3.48, 5.45, columns[1], 5.45)

    # q driver pmos, four fingers under the vdd rail, gates joined below
    drive_columns = [4.97, 5.48, 5.99, 6.50, 7.01]
    drive_gates = [(5.16, 0.13), (5.67, 0.13), (6.18, 0.13), (6.69, 0.13)]
    box(cell, PSD, 4.55, 6.42, PITCH + 0.14, HEIGHT)
    strip(cell, 6.60, 0.625, drive_columns, drive_gates)
    box(cell, POLY, 5.16, 6.23, 6.82, 6.53)
    contact(cell, 5.99, 6.38)
    landing(cell, 5.99, 6.38)
    for column_x in drive_columns[::2]:
        box(cell, METAL[1], column_x - 0.08, 6.78, column_x + 0.08, 7.30)
    for column_x in drive_columns[1::2]:
        via1(cell, column_x, 6.91)
        landing(cell, column_x, 6.91)
    box(cell, METAL[2], 5.38, 6.81, 6.60, 7.01)
    box(cell, METAL[2], Q_X - 0.1, 6.81, Q_X + 0.1, HEIGHT)


def place(stage, x, y):
    """a point of cell stage's own frame in the bank's frame, rows as the line places its units"""
    if stage <= COLUMNS:
        return (stage - 1) * PITCH + x, LINE_HEIGHT + y
    return LENGTH - (stage - COLUMNS - 1) * PITCH - x, -LINE_HEIGHT - y


def draw_bank():
    flip_flop, dummy = draw_flip_flop(), draw_flip_flop(dummy=True)
    bank = gdstk.Cell("saff_bank")
    for index in range(COLUMNS):
        bank.add(gdstk.Reference(flip_flop, (index * PITCH, LINE_HEIGHT)))
        last = index == COLUMNS - 1
        bank.add(gdstk.Reference(dummy if last else flip_flop, (LENGTH - index * PITCH, -LINE_HEIGHT), rotation=math.pi))

    # n-well carried past the driver fingers at the two open row ends
    box(bank, NWELL, LENGTH, LINE_HEIGHT + 4.61, LENGTH + 0.4, LINE_HEIGHT + HEIGHT)
    box(bank, NWELL, -0.4, -LINE_HEIGHT - HEIGHT, 0, -LINE_HEIGHT - 4.61)

    # the rows' vdd rails joined past the start of the line, on Metal1 which the line leaves free there
    box(bank, METAL[1], -1.0, -LINE_HEIGHT - HEIGHT, -0.6, LINE_HEIGHT + HEIGHT)
    for side in (1, -1):
        box(bank, METAL[1], -1.0, side * (LINE_HEIGHT + 7.04), 0, side * (LINE_HEIGHT + HEIGHT))

    # pins
    for stage in range(1, 2 * COLUMNS + 1):
        if stage < 2 * COLUMNS:
            for net, x in TAP_X.items():
                label(bank, 2, f"{net}{stage}", *place(stage, x, 0.2))
        label(bank, 3, f"strobe{stage}", *place(stage, *STROBE_PAD))
        if stage < 2 * COLUMNS:
            label(bank, 2, f"q{stage}", *place(stage, Q_X, HEIGHT - 0.1))
    for stage in (1, 2 * COLUMNS):
        label(bank, 1, "vss", *place(stage, 0.6, 0.15))
        label(bank, 1, "vdd", *place(stage, 0.6, 7.3))
    return bank


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/saff_bank.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("saff_bank", unit=1e-6, precision=1e-9)
    bank = draw_bank()
    library.add(bank, *bank.dependencies(True))
    library.write_gds(output)
