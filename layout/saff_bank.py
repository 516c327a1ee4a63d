#!/usr/bin/env python3
"""StrongARM flip-flop bank of ip/saff_bank.spice, pitch-matched to the line, and the flip-flop alone:
python3 layout/saff_bank.py BANK.gds [SAFF.gds]"""

import math
import sys
from pathlib import Path

import gdstk

from shapes import ACTIV, METAL, NWELL, POLY, PSD, box, column, contact, label, via


PITCH = 15 * 0.48
# the output latch finds no room beside the sense amplifier and its drivers in two rows of 3.78, so
# it sits in a band above the vdd rail, which makes the cell 1.56 um taller than the line planned
HEIGHT = 9.12
LINE_HEIGHT = 6.6
COLUMNS = 64
LENGTH = COLUMNS * PITCH

# Xbleed's channel length; the cell leaves room for up to 4 um
BLEED_LENGTH = 4.0

TAP_X = {"i": 1.06, "n": 2.775}
TAP_HALF = {"i": 0.1, "n": 0.115}
# the line's stage-128 loads sit under the dummy with their gate contacts on the tap axes, just below
# the flip-flop's own, so the dummy moves its input gates and their contacts off those axes
DUMMY_GATE = {"i": 1.465, "n": 2.175}
DUMMY_CONTACT = {"i": 1.54, "n": 2.145}
STROBE_PAD = (4.80, HEIGHT - 0.50)
STROBE_X = 4.55
Q_X = 6.95
LANE_SET, LANE_RESET = 4.53, 4.94
# reset_b runs to its inverter on metal2 just under the latch pmos row, clear of set_b
RESET_TRACK = 5.20
# set_b runs to its inverter on metal3, low over the latch nmos, a layer and a track away from reset_b
SET_TRACK = 4.28
# the inverter pmos sits lower than the latch row, on an n-well step that the latch nmos leaves room for
INVERTER_PMOS, INVERTER_WELL = 4.86, 4.54
SET_CONTACT, RESET_CONTACT = 5.05, (6.45, 4.495)
SET_RISE = 5.75
TAIL_LANE = 2.87
INPUT_BOTTOM, INPUT_GATE = 1.83, 1.55
TAIL_GATE = 2.38
OUTPUT_GATE = 3.39
DRIVE_GATE = (6.40, 6.38)
RAIL = (7.04, 7.56)
# the vdd rail steps up where the driver's drains sit under it
RAIL_NARROW = 7.28

# latch band above the vdd rail
BAND_PMOS = 7.80
BAND_GAP = 8.34
BAND_NMOS = 8.72
WELL_TOP = 8.335
VSS_LINE = 8.96
VSS_STRAP = 0.40
SET_GATE = (5.50, 8.165)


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


def rise(cell, x, y, flat=False):
    """metal2 and metal3 pads with via2 over a via1 whose metal1 landing is drawn by the caller;
    flat keeps the metal2 pad 0.29 high"""
    via(cell, 1, x, y)
    via(cell, 2, x, y)
    if flat:
        box(cell, METAL[2], x - 0.28, y - 0.145, x + 0.22, y + 0.145)
    else:
        box(cell, METAL[2], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(cell, METAL[3], x - 0.19, y - 0.19, x + 0.19, y + 0.19)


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
    box(cell, METAL[1], 0, RAIL[0], 4.40, RAIL[1])
    box(cell, METAL[1], 4.40, RAIL_NARROW, 6.85, RAIL[1])
    box(cell, METAL[1], 6.85, RAIL[0], PITCH, RAIL[1])
    box(cell, NWELL, 0, 4.61, PITCH, WELL_TOP)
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
    box(cell, ACTIV, 0.48, INPUT_BOTTOM, 3.18, 2.63)
    for column_x in (0.63, 1.92, 3.03):
        for y in (2.04, 2.38):
            contact(cell, column_x, y)
        box(cell, METAL[1], column_x - 0.08, 1.91, column_x + 0.08, 2.51)
    gates, contacts = (DUMMY_GATE, DUMMY_CONTACT) if dummy else (TAP_X, TAP_X)
    for net in TAP_X:
        box(cell, POLY, gates[net] - 0.065, INPUT_GATE, gates[net] + 0.065, 2.81)
        poly_contact(cell, contacts[net], INPUT_GATE)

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

    # tail, two fingers, gates joined above and strobe contacted beside them
    tail_columns, tail_gates = chain(3.55, [0.13, 0.13])
    strip(cell, 0.55, 1.5, tail_columns, tail_gates)
    box(cell, POLY, tail_gates[0][0], 2.23, 4.95, 2.36)
    poly_contact(cell, 4.80, TAIL_GATE)
    via1(cell, 4.80, TAIL_GATE, upper="h")
    landing(cell, 4.80, TAIL_GATE)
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
        m1(cell, column_x, 5.45, column_x, RAIL[0] + 0.1)

    # inner nodes
    m1(cell, 0.63, 2.38, 0.63, 5.45)
    m1(cell, 0.63, 4.15, 0.7, 4.15)
    via1(cell, 3.03, 2.45)
    landing(cell, 3.03, 2.45)
    m2(cell, 3.03, 2.45, 3.03, 3.80)
    m2(cell, 3.03, 3.80, pmos_columns[6], 3.80)
    via1(cell, pmos_columns[6], 3.80, upper="h")
    m1(cell, pmos_columns[6], 3.80, pmos_columns[6], 5.45)

    # cross coupling: reset_b on metal2, set_b on metal3 from the latch to its inverter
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
    via1(cell, pmos_columns[4], SET_TRACK, upper="h")
    rise(cell, pmos_columns[4], SET_TRACK, flat=True)
    via1(cell, pmos_columns[2], RESET_TRACK)
    box(cell, METAL[2], set_gate - 0.265, SET_TRACK - 0.18, set_gate + 0.025, LANE_SET + 0.1)
    via(cell, 2, set_gate - 0.12, SET_TRACK)
    box(cell, METAL[3], set_gate - 0.31, SET_TRACK - 0.19, set_gate + 0.07, SET_TRACK + 0.19)
    box(cell, METAL[3], set_gate - 0.12, SET_TRACK - 0.1, SET_CONTACT, SET_TRACK + 0.1)
    m2(cell, pmos_columns[2], RESET_TRACK, reset_gate + 0.25, RESET_TRACK)
    box(cell, METAL[2], reset_gate + 0.105, LANE_RESET - 0.1, reset_gate + 0.395, RESET_TRACK + 0.1)

    # strobe trunk, on metal1 where the latch lanes cross it
    m1(cell, 4.20, 5.95, STROBE_X, 5.95)
    m1(cell, STROBE_X, 3.70, STROBE_X, 6.60)
    via1(cell, STROBE_X, 3.70)
    via1(cell, STROBE_X, 6.60)
    m2(cell, 4.80, TAIL_GATE, STROBE_X, TAIL_GATE)
    m2(cell, STROBE_X, TAIL_GATE, STROBE_X, 3.70)
    rise(cell, STROBE_X, 6.60)
    box(cell, METAL[3], STROBE_X - 0.1, 6.60, STROBE_X + 0.1, STROBE_PAD[1])
    box(cell, METAL[3], STROBE_PAD[0] - 0.2, STROBE_PAD[1] - 0.2, STROBE_PAD[0] + 0.2, STROBE_PAD[1] + 0.2)

    draw_output(cell)

    # taps, or in the dummy the input gates tied off: inn (the i gate) to vdd, inp (the n gate) to vss
    if not dummy:
        for net, x in TAP_X.items():
            half = TAP_HALF[net]
            box(cell, METAL[2], x - half, 0, x + half, INPUT_GATE + 0.145)
            via(cell, 1, x, INPUT_GATE)
            landing(cell, x, INPUT_GATE)
    else:
        inn, inp = DUMMY_CONTACT["i"], DUMMY_CONTACT["n"]
        m1(cell, inn, INPUT_GATE, inn, 1.90)
        via1(cell, inn, 1.90)
        m2(cell, 0.25, 1.90, inn, 1.90)
        m2(cell, 0.25, 1.90, 0.25, 3.54)
        m1(cell, inp, 0, inp, INPUT_GATE)
    return cell


def draw_output(cell):
    # set and reset inverters, gates shared by the nmos below the n-well edge and the pmos above it
    columns = [5.60, 6.17, 6.82]
    gates = [(5.82, 0.13), (6.39, 0.13)]
    strip(cell, 3.90, 0.15, columns, gates)
    box(cell, NWELL, 4.60, INVERTER_WELL, PITCH, 4.61)
    box(cell, PSD, 5.25, INVERTER_PMOS - 0.30, PITCH, 4.95)
    strip(cell, INVERTER_PMOS, 1.0, columns, gates)
    for gate_x, length in gates:
        box(cell, POLY, gate_x, 3.72, gate_x + length, INVERTER_PMOS + 1.18)
    for column_x in (columns[0], columns[2]):
        box(cell, METAL[1], column_x - 0.08, 3.36, column_x + 0.08, INVERTER_PMOS + 0.5)
    box(cell, METAL[1], columns[1] - 0.08, 0, columns[1] + 0.08, 4.105)

    # set_b lands on metal3 left of the set column, reset_b on metal2 between the gates
    box(cell, POLY, SET_CONTACT - 0.15, SET_TRACK - 0.065, gates[0][0] + 0.13, SET_TRACK + 0.065)
    poly_contact(cell, SET_CONTACT, SET_TRACK)
    landing(cell, SET_CONTACT, SET_TRACK)
    rise(cell, SET_CONTACT, SET_TRACK)
    reset_x = RESET_CONTACT[0]
    box(cell, POLY, reset_x - 0.15, RESET_CONTACT[1] - 0.15, reset_x + 0.15, RESET_CONTACT[1] + 0.15)
    contact(cell, *RESET_CONTACT)
    via1(cell, *RESET_CONTACT)
    box(cell, METAL[1], reset_x - 0.105, RESET_CONTACT[1] - 0.215, reset_x + 0.105, RESET_CONTACT[1] + 0.215)
    m2(cell, 3.38, RESET_TRACK, reset_x, RESET_TRACK)
    m2(cell, reset_x, RESET_CONTACT[1], reset_x, RESET_TRACK)

    # inverter vdd up to the driver's middle vdd column, clear of the driver gate contact
    box(cell, METAL[1], 5.89, INVERTER_PMOS + 0.91, columns[1] + 0.08, INVERTER_PMOS + 1.07)
    box(cell, METAL[1], 5.89, INVERTER_PMOS + 0.91, 6.05, 6.70)
    box(cell, METAL[1], 5.89, 6.60, 6.07, 6.85)

    # set_bar_n and drive_n below them on their vss column, gates contacted from above
    box(cell, ACTIV, 5.51, 2.37, 6.83, 3.12)
    box(cell, ACTIV, 6.05, 2.17, 6.83, 2.37)
    for column_x, bottom in ((5.66, 2.37), (6.17, 2.37), (6.68, 2.17)):
        column(cell, column_x, bottom, 3.12)
        box(cell, METAL[1], column_x - 0.08, bottom + 0.075, column_x + 0.08, 3.045)
    box(cell, POLY, 5.85, 2.19, 5.98, 3.54)
    box(cell, POLY, 6.36, 1.99, 6.49, 3.54)
    for x in (5.83, 6.51):
        box(cell, POLY, x - 0.15, 3.24, x + 0.15, 3.54)
        contact(cell, x, OUTPUT_GATE)
        box(cell, METAL[1], x - 0.08, OUTPUT_GATE - 0.13, x + 0.08, OUTPUT_GATE + 0.13)
    box(cell, METAL[1], columns[0] - 0.08, 3.36, 5.91, 3.52)
    box(cell, METAL[1], 6.43, 3.36, columns[2] + 0.08, 3.52)

    # q driver pmos, four fingers under the vdd rail, gates joined below
    drive_columns = [4.97, 5.48, 5.99, 6.50, 7.01]
    drive_gates = [(5.16, 0.13), (5.67, 0.13), (6.18, 0.13), (6.69, 0.13)]
    box(cell, PSD, 4.55, 6.42, PITCH + 0.14, RAIL[1])
    strip(cell, 6.60, 0.625, drive_columns, drive_gates)
    box(cell, POLY, 5.16, 6.23, 6.90, 6.53)
    box(cell, POLY, DRIVE_GATE[0] - 0.15, DRIVE_GATE[1] - 0.15, DRIVE_GATE[0] + 0.15, DRIVE_GATE[1] + 0.15)
    contact(cell, *DRIVE_GATE)
    landing(cell, *DRIVE_GATE)
    for column_x in drive_columns[::2]:
        box(cell, METAL[1], column_x - 0.08, 6.78, column_x + 0.08, 7.30)
    for column_x in drive_columns[1::2]:
        via1(cell, column_x, 6.91)
        landing(cell, column_x, 6.91)
    box(cell, METAL[2], 5.38, 6.81, Q_X + 0.1, 7.01)

    draw_latch(cell)


def draw_latch(cell):
    set_bar_x, hold_x, keep_x = 6.52, 2.82, 1.00

    # keep and hold inverters, pmos below the gap and nmos above it, and set_bar_p alone
    keep_columns, keep_gates = chain(keep_x - 0.15, [0.5], spacing=0.22)
    hold_columns, hold_gates = chain(keep_columns[-1] + 0.36, [0.13], spacing=0.22)
    set_columns, set_gates = chain(5.80, [0.13], spacing=0.22)
    for columns, gates in ((keep_columns, keep_gates), (hold_columns, hold_gates)):
        strip(cell, BAND_PMOS, 0.15, columns, gates)
        strip(cell, BAND_NMOS, 0.15, columns, gates)
        for gate_x, length in gates:
            box(cell, POLY, gate_x, BAND_PMOS, gate_x + length, BAND_NMOS + 0.15)
    strip(cell, BAND_PMOS, 0.15, set_columns, set_gates)
    box(cell, PSD, 0.50, 7.38, PITCH, WELL_TOP)

    # pmos sources to the rail, nmos sources to the vss line and its strap
    for column_x in (keep_columns[1], hold_columns[1], set_columns[0]):
        box(cell, METAL[1], column_x - 0.08, RAIL[1] - 0.05, column_x + 0.08, BAND_PMOS + 0.1)
    for column_x in (keep_columns[1], hold_columns[1]):
        via1(cell, column_x, 8.85)
        box(cell, METAL[1], column_x - 0.125, BAND_NMOS - 0.055, column_x + 0.125, 9.05)
    box(cell, METAL[2], VSS_STRAP - 0.15, VSS_LINE - 0.1, hold_columns[1] + 0.1, VSS_LINE + 0.1)
    via(cell, 2, VSS_STRAP, VSS_LINE)
    box(cell, METAL[3], VSS_STRAP - 0.1, 0.16, VSS_STRAP + 0.1, VSS_LINE + 0.145)
    box(cell, METAL[1], VSS_STRAP - 0.105, 0, VSS_STRAP + 0.105, 0.50)
    rise(cell, VSS_STRAP, 0.35)

    # drains through the gap, q_b on to the keep gate
    for column_x in (keep_columns[0], hold_columns[0]):
        box(cell, METAL[1], column_x - 0.08, BAND_PMOS, column_x + 0.08, BAND_NMOS + 0.15)
    keep_gate = keep_gates[0][0] + 0.25
    poly_contact(cell, keep_gate, BAND_GAP)
    m1(cell, keep_gate, BAND_GAP, hold_columns[0], BAND_GAP)
    hold_contact = hold_columns[0] + 0.34
    poly_contact(cell, hold_contact, BAND_GAP)

    # q from the driver on metal2
    via1(cell, keep_columns[0], BAND_GAP)
    via1(cell, hold_x, BAND_GAP)
    box(cell, METAL[1], hold_contact - 0.08, BAND_GAP - 0.13, 3.10, BAND_GAP + 0.13)
    m2(cell, keep_columns[0], 7.30, 5.48, 7.30)
    m2(cell, keep_columns[0], 7.30, keep_columns[0], BAND_GAP)
    m2(cell, hold_x, 7.30, hold_x, BAND_GAP)
    box(cell, METAL[2], 5.38, 6.81, 5.58, 7.40)

    # set_bar_p's gate contacted left of its source, low in the band, its drain lifted to metal3
    box(cell, POLY, set_gates[0][0], BAND_PMOS, set_gates[0][0] + 0.13, SET_GATE[1] + 0.07)
    box(cell, POLY, SET_GATE[0], SET_GATE[1] - 0.06, set_gates[0][0] + 0.13, SET_GATE[1] + 0.07)
    poly_contact(cell, *SET_GATE)
    landing(cell, *SET_GATE)
    rise(cell, *SET_GATE)
    via1(cell, set_bar_x, BAND_PMOS + 0.075, vertical=False)
    rise(cell, set_bar_x, BAND_PMOS + 0.075)
    box(cell, METAL[1], set_bar_x - 0.12, BAND_PMOS - 0.055, set_bar_x + 0.23, BAND_PMOS + 0.205)

    # set on metal3 from the top of the set inverter's drain column
    via1(cell, 5.60, SET_RISE)
    rise(cell, 5.60, SET_RISE)
    box(cell, METAL[3], 5.50, SET_RISE, 5.70, SET_GATE[1])

    # set_bar on metal3 to the driver gate and set_bar_n
    rise(cell, *DRIVE_GATE, flat=True)
    via1(cell, 5.66, 2.745)
    rise(cell, 5.66, 2.745)
    box(cell, METAL[3], 5.66, 2.645, 6.56, 2.845)
    box(cell, METAL[3], 6.36, 2.645, 6.56, BAND_PMOS + 0.075)

    # q on metal2 to drive_n
    box(cell, METAL[2], Q_X - 0.1, 2.545, Q_X + 0.1, 7.01)
    via1(cell, 6.68, 2.645)
    box(cell, METAL[2], 6.58, 2.50, Q_X + 0.1, 2.79)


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
    box(bank, NWELL, LENGTH, LINE_HEIGHT + 4.61, LENGTH + 0.4, LINE_HEIGHT + WELL_TOP)
    box(bank, NWELL, -0.4, -LINE_HEIGHT - WELL_TOP, 0, -LINE_HEIGHT - 4.61)

    # the rows' vdd rails joined past the start of the line, on Metal1 which the line leaves free there
    box(bank, METAL[1], -1.0, -LINE_HEIGHT - RAIL[1], -0.6, LINE_HEIGHT + RAIL[1])
    for side in (1, -1):
        box(bank, METAL[1], -1.0, side * (LINE_HEIGHT + RAIL[0]), 0, side * (LINE_HEIGHT + RAIL[1]))

    # pins
    for stage in range(1, 2 * COLUMNS + 1):
        if stage < 2 * COLUMNS:
            for net, x in TAP_X.items():
                label(bank, 2, f"{net}{stage}", *place(stage, x, 0.2))
        label(bank, 3, f"strobe{stage}", *place(stage, *STROBE_PAD))
        if stage < 2 * COLUMNS:
            label(bank, 2, f"q{stage}", *place(stage, Q_X, 5.0))
    for stage in (1, 2 * COLUMNS):
        label(bank, 1, "vss", *place(stage, 0.6, 0.15))
        label(bank, 1, "vdd", *place(stage, 0.6, 7.3))
    return bank


def draw_single():
    """one flip-flop with its ports, as ip/saff.spice names them"""
    single = draw_flip_flop()

    # the neighbours' n-well, which covers the driver fingers at the cell's sides in the bank
    box(single, NWELL, -0.4, 4.61, PITCH + 0.4, WELL_TOP)

    label(single, 2, "inn", TAP_X["i"], 0.2)
    label(single, 2, "inp", TAP_X["n"], 0.2)
    label(single, 3, "strobe", *STROBE_PAD)
    label(single, 2, "q", Q_X, 5.0)
    label(single, 1, "vss", 0.6, 0.15)
    label(single, 1, "vdd", 0.6, 7.3)
    return single


def write(cell, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(output)


if __name__ == "__main__":
    write(draw_bank(), Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/saff_bank.gds"))
    if len(sys.argv) > 2:
        write(draw_single(), Path(sys.argv[2]))
