#!/usr/bin/env python3
"""Strobe tree of ip/strobe.spice above the flip-flop bank: python3 layout/strobe.py OUT.gds"""

import math
import sys
from pathlib import Path

import gdstk

from shapes import ACTIV, METAL, NWELL, POLY, PSD, box, column, contact, label, poly_contact, stack, via


PITCH = 15 * 0.48
COLUMNS = 64
LENGTH = COLUMNS * PITCH
CENTRE = LENGTH / 2
GROUP = 8 * PITCH

# Heights are band coordinates, measured outward from the far edge of the flip-flop row (y = 15.72
# in row 1). The band holds two cell rows: the leaf drivers next to the bank, the group, row and
# trunk drivers beyond them, sharing the vdd rail and n-well between them.
BANK_EDGE = 6.60 + 9.12

# Nothing below Metal3 comes within 0.35 um of the bank's edge, so the overlay stays clean whatever
# rail or implant the flip-flop draws there.
LEAF_VSS = (0.35, 0.74)
LEAF_TIE = (0.395, 0.695)

# The leaf rise draws an estimated 10 mA a row for about 40 ps from 0.6 um of Metal1 at 0.135 ohm/sq.
# Fed from the core's grid once a group (57.6 um) that is 10 mA / 8 * 57.6 * 0.225 / 8, about 3 mV;
# the Metal5 supply straps here only join the two rows and feed nothing.
VDD_RAIL = (3.48, 4.08)
VDD_TIE = (3.63, 3.93)
DRIVER_VSS = (7.36, 7.75)
DRIVER_TIE = (7.40, 7.70)
WELL = (2.09, 5.95)

# leaf driver, in the column's own x
LEAF_NMOS = (1.05, 1.45)
LEAF_PMOS = (2.40, 3.15)
LEAF_SOURCE = 2.80
LEAF_INPUT = 1.80
LEAF_OUTPUT = 4.80
VSS_LINK = 0.50
PAD_Y = -0.50
LEAF_MIDDLE = (LEAF_NMOS[1] + LEAF_PMOS[0]) / 2

# drivers of row B: every finger pair shares one gate line
DRIVER_PMOS = 4.35
DRIVER_NMOS = 6.26
DRIVER_GAP = 5.91

# tracks on Metal4: the group trees over the leaf row, the row trees over the flip-flops
GROUP_TRACKS = (3.35, 2.65, LEAF_MIDDLE)
ROW_TRACKS = (-2.0, -3.0, -4.0)
TRUNK_TRACK = 4.60
ROOT_TRACK = 6.60

# Each group tree ends at the leaf inputs, so its centre sits at their mean and its driver's input
# at a fixed offset; the row tree is centred on the mean of those inputs in the same way.
GROUP_CENTRE = 3.5 * PITCH + LEAF_INPUT
GROUP_INPUT = GROUP_CENTRE - 1.98
ROW_CENTRE = 3.5 * GROUP + GROUP_INPUT

# trunk straps on Metal5 across the line, clear of its own straps at 228.0, 230.4 and 232.8
TRUNK_STRAPS = (CENTRE - 5.4, CENTRE + 5.4)
TRUNK_DRIVER = CENTRE - 12.9
ROW_DRIVER = CENTRE - 6.4

# supply straps on Metal5 that join the two rows' rails, each mirrored about the centre
VDD_STRAPS = (7 * PITCH + 3.0, LENGTH - 7 * PITCH - 3.0)
VSS_STRAPS = (15 * PITCH + 3.0, LENGTH - 15 * PITCH - 3.0)


def jog(cell, x, y0, y1, both=True):
    """a Metal3 rise from a Metal4 track at y0 to another at y1, or to a driver's via stack"""
    low, high = min(y0, y1), max(y0, y1)
    box(cell, METAL[3], x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via(cell, 3, x, y0)
    if both:
        via(cell, 3, x, y1)


def track(cell, x0, x1, y):
    box(cell, METAL[4], min(x0, x1) - 0.145, y - 0.15, max(x0, x1) + 0.145, y + 0.15)


def draw_rails(half):
    box(half, METAL[1], 0, LEAF_VSS[0], LENGTH, LEAF_VSS[1])
    box(half, PSD, -0.05, LEAF_VSS[0], LENGTH + 0.05, LEAF_VSS[1])
    box(half, ACTIV, 0, LEAF_TIE[0], LENGTH, LEAF_TIE[1])
    box(half, METAL[1], 0, VDD_RAIL[0], LENGTH, VDD_RAIL[1])
    box(half, ACTIV, 0, VDD_TIE[0], LENGTH, VDD_TIE[1])
    box(half, METAL[1], 0, DRIVER_VSS[0], LENGTH, DRIVER_VSS[1])
    box(half, PSD, -0.05, DRIVER_VSS[0] - 0.03, LENGTH + 0.05, DRIVER_VSS[1] + 0.02)
    box(half, ACTIV, 0, DRIVER_TIE[0], LENGTH, DRIVER_TIE[1])
    for index in range(int(LENGTH / 0.48)):
        x = 0.24 + index * 0.48
        for tie in (LEAF_TIE, VDD_TIE, DRIVER_TIE):
            contact(half, x, sum(tie) / 2)

    # wells and implant of both pmos rows, the implant 0.3 um past every gate
    box(half, NWELL, -0.3, WELL[0], LENGTH + 0.3, WELL[1])
    box(half, PSD, 0, LEAF_PMOS[0] - 0.30, LENGTH, LEAF_PMOS[1] + 0.30)
    box(half, PSD, 0, DRIVER_PMOS - 0.30, LENGTH, DRIVER_PMOS + 1.55)

    # the two vss rails meet in metal as well as through the substrate
    for index in range(COLUMNS):
        x = index * PITCH + VSS_LINK
        if not ROW_DRIVER - 2 * PITCH < x < ROW_DRIVER + 2 * PITCH:
            box(half, METAL[2], x - 0.1, sum(LEAF_VSS) / 2 - 0.145, x + 0.1, sum(DRIVER_VSS) / 2 + 0.145)
            via(half, 1, x, sum(LEAF_VSS) / 2)
            via(half, 1, x, sum(DRIVER_VSS) / 2)


def draw_leaf():
    """one leaf inverter in its column, input up to Metal4 and output on Metal3 down to the strobe pad"""
    leaf = gdstk.Cell("strobe_leaf")
    gate = LEAF_SOURCE + 0.19
    drain = LEAF_SOURCE + 0.51
    box(leaf, ACTIV, LEAF_SOURCE - 0.15, LEAF_NMOS[0], drain + 0.15, LEAF_NMOS[1])
    box(leaf, ACTIV, LEAF_SOURCE - 0.15, LEAF_PMOS[0], drain + 0.66, LEAF_PMOS[1])

    # nmos one finger of 0.4 um, pmos two of 0.75 um joined above the pmos
    box(leaf, POLY, gate, LEAF_NMOS[0] - 0.18, gate + 0.13, LEAF_PMOS[1] + 0.31)
    box(leaf, POLY, gate + 0.51, LEAF_PMOS[0] - 0.18, gate + 0.64, LEAF_PMOS[1] + 0.31)
    box(leaf, POLY, gate, LEAF_PMOS[1] + 0.18, gate + 0.64, LEAF_PMOS[1] + 0.31)

    _, end = column(leaf, LEAF_SOURCE, *LEAF_NMOS)
    box(leaf, METAL[1], LEAF_SOURCE - 0.08, LEAF_VSS[1] - 0.05, LEAF_SOURCE + 0.08, end + 0.05)
    nmos_drain, _ = column(leaf, drain, *LEAF_NMOS)
    for x in (LEAF_SOURCE, drain + 0.51):
        start, _ = column(leaf, x, *LEAF_PMOS)
        box(leaf, METAL[1], x - 0.08, start - 0.05, x + 0.08, VDD_RAIL[0] + 0.05)
    _, pmos_drain = column(leaf, drain, *LEAF_PMOS)
    box(leaf, METAL[1], drain - 0.105, nmos_drain - 0.05, drain + 0.105, pmos_drain + 0.05)

    # input, from the group track down to the gate
    middle = LEAF_MIDDLE
    box(leaf, POLY, LEAF_SOURCE - 0.15, middle - 0.15, gate + 0.13, middle + 0.15)
    contact(leaf, LEAF_SOURCE, middle)
    box(leaf, METAL[1], LEAF_SOURCE - 0.18, middle - 0.13, LEAF_SOURCE + 0.18, middle + 0.13)
    via(leaf, 1, LEAF_SOURCE, middle)
    box(leaf, METAL[2], LEAF_INPUT - 0.145, middle - 0.1, LEAF_SOURCE + 0.145, middle + 0.1)
    stack(leaf, LEAF_INPUT, middle, 2, 4)

    # output, to the pad of the flip-flop below
    out = middle + 0.30
    via(leaf, 1, drain, out)
    box(leaf, METAL[2], drain - 0.145, out - 0.1, LEAF_OUTPUT + 0.145, out + 0.1)
    via(leaf, 2, LEAF_OUTPUT, out)
    box(leaf, METAL[3], LEAF_OUTPUT - 0.1, PAD_Y, LEAF_OUTPUT + 0.1, out + 0.145)
    box(leaf, METAL[3], LEAF_OUTPUT - 0.2, PAD_Y - 0.2, LEAF_OUTPUT + 0.2, PAD_Y + 0.2)
    return leaf


def driver(cell, x0, fingers, pmos, nmos, output):
    """an inverter of row B whose sources sit at x0 + 0.51 i; returns the x of its input stack"""
    right = x0 + fingers * 0.51
    box(cell, ACTIV, x0 - 0.15, DRIVER_PMOS, right + 0.15, DRIVER_PMOS + pmos)
    box(cell, ACTIV, x0 - 0.15, DRIVER_NMOS, right + 0.15, DRIVER_NMOS + nmos)
    for index in range(fingers):
        gate = x0 + 0.19 + index * 0.51
        box(cell, POLY, gate, DRIVER_PMOS - 0.18, gate + 0.13, DRIVER_NMOS + nmos + 0.18)

    for index in range(fingers + 1):
        x = x0 + index * 0.51
        top_start, top_end = column(cell, x, DRIVER_PMOS, DRIVER_PMOS + pmos)
        bottom_start, bottom_end = column(cell, x, DRIVER_NMOS, DRIVER_NMOS + nmos)
        if index % 2 == 0:
            box(cell, METAL[1], x - 0.08, VDD_RAIL[1] - 0.05, x + 0.08, top_end + 0.05)
            box(cell, METAL[1], x - 0.08, bottom_start - 0.05, x + 0.08, DRIVER_VSS[0] + 0.05)
        else:
            box(cell, METAL[1], x - 0.08, top_start - 0.05, x + 0.08, DRIVER_GAP)
            box(cell, METAL[1], x - 0.08, DRIVER_GAP, x + 0.08, bottom_end + 0.05)
    box(cell, METAL[1], x0 + 0.43, DRIVER_GAP - 0.13, right - 0.43, DRIVER_GAP + 0.13)
    stack(cell, output, DRIVER_GAP, 1, 3)

    # gates joined in the gap between the devices, contacted left of the first source
    entry = x0 - 0.45
    box(cell, POLY, entry, DRIVER_GAP - 0.065, right - 0.19, DRIVER_GAP + 0.065)
    poly_contact(cell, entry, DRIVER_GAP)
    stack(cell, entry, DRIVER_GAP, 1, 3)
    return entry


def draw_group(half, start):
    """group driver at the centre of eight columns and its tree down to their leaf inputs"""
    centre = start + GROUP_CENTRE
    entry = driver(half, centre - 1.53, 6, 0.47, 0.70, centre)

    first, second, third = GROUP_TRACKS
    jog(half, centre, first, DRIVER_GAP, both=False)
    track(half, centre - 4 * PITCH / 2, centre + 4 * PITCH / 2, first)
    for x in (centre - 2 * PITCH, centre + 2 * PITCH):
        jog(half, x, first, second)
        track(half, x - PITCH, x + PITCH, second)
        for x2 in (x - PITCH, x + PITCH):
            jog(half, x2, second, third)
            track(half, x2 - PITCH / 2, x2 + PITCH / 2, third)
    return entry


def draw_row(half):
    """row driver at the row's centre and its tree to the eight group inputs"""
    driver(half, ROW_DRIVER, 16, 1.25, 0.32, ROW_CENTRE)
    first, second, third = ROW_TRACKS
    jog(half, ROW_CENTRE, first, DRIVER_GAP, both=False)
    track(half, ROW_CENTRE - 2 * GROUP, ROW_CENTRE + 2 * GROUP, first)
    for x in (ROW_CENTRE - 2 * GROUP, ROW_CENTRE + 2 * GROUP):
        jog(half, x, first, second)
        track(half, x - GROUP, x + GROUP, second)
        for x2 in (x - GROUP, x + GROUP):
            jog(half, x2, second, third)
            track(half, x2 - GROUP / 2, x2 + GROUP / 2, third)
            for x3 in (x2 - GROUP / 2, x2 + GROUP / 2):
                jog(half, x3, third, DRIVER_GAP, both=False)


def draw_trunk(half, height):
    """half of the trunk driver, the trunk to this row's driver and half of the root on TopMetal1"""
    output = TRUNK_DRIVER + 1.53
    entry = driver(half, TRUNK_DRIVER, 6, 0.30, 0.66, output)
    row_entry = ROW_DRIVER - 0.45

    # trunk, over the drivers and across the line on both straps
    jog(half, output, TRUNK_TRACK, DRIVER_GAP, both=False)
    jog(half, row_entry, TRUNK_TRACK, DRIVER_GAP, both=False)
    track(half, output, TRUNK_STRAPS[1], TRUNK_TRACK)
    for x in TRUNK_STRAPS:
        via(half, 4, x, TRUNK_TRACK)
        box(half, METAL[5], x - 0.5, -height, x + 0.5, TRUNK_TRACK + 0.3)

    # root, from the centre of the line up to the trunk driver's input
    jog(half, entry, ROOT_TRACK, DRIVER_GAP, both=False)
    track(half, entry, CENTRE, ROOT_TRACK)
    via(half, 4, CENTRE, ROOT_TRACK)
    box(half, METAL[5], CENTRE - 0.31, ROOT_TRACK - 0.2, CENTRE + 0.31, ROOT_TRACK + 0.71)
    via(half, 5, CENTRE, ROOT_TRACK + 0.40)
    box(half, METAL[6], CENTRE - 0.82, -height, CENTRE + 0.82, ROOT_TRACK + 1.03)


def draw_half():
    """row 1's band and tree; row 2's is the same cell turned about the line's centre"""
    half = gdstk.Cell("strobe_half")
    band = gdstk.Cell("strobe_band")
    draw_rails(band)
    leaf = draw_leaf()
    for index in range(COLUMNS):
        band.add(gdstk.Reference(leaf, (index * PITCH, 0)))
    for group in range(COLUMNS // 8):
        draw_group(band, group * GROUP)
    draw_row(band)
    draw_trunk(band, BANK_EDGE)

    # supply straps across the line, so both rows' rails are one net each
    for x in VDD_STRAPS:
        stack(band, x, sum(VDD_RAIL) / 2, 1, 5)
        box(band, METAL[5], x - 0.5, -BANK_EDGE, x + 0.5, sum(VDD_RAIL) / 2 + 0.3)
    for x in VSS_STRAPS:
        stack(band, x, sum(DRIVER_VSS) / 2, 1, 5)
        box(band, METAL[5], x - 0.5, -BANK_EDGE, x + 0.5, sum(DRIVER_VSS) / 2 + 0.3)

    half.add(gdstk.Reference(band, (0, BANK_EDGE)))
    return half


def draw_strobe():
    half = draw_half()
    strobe = gdstk.Cell("strobe")
    strobe.add(gdstk.Reference(half, (0, 0)))
    strobe.add(gdstk.Reference(half, (LENGTH, 0), rotation=math.pi))

    # leaves on the flip-flops' strobe pads, row 2 turned like the bank's
    pad = BANK_EDGE + PAD_Y
    for k in range(1, COLUMNS + 1):
        label(strobe, 3, f"strobe{k}", (k - 1) * PITCH + LEAF_OUTPUT, pad)
        label(strobe, 3, f"strobe{k + COLUMNS}", LENGTH - (k - 1) * PITCH - LEAF_OUTPUT, -pad)
    label(strobe, 6, "strobe_root", CENTRE, 0)
    for x, side in ((1.0, 1), (LENGTH - 1.0, -1)):
        label(strobe, 1, "vdd", x, side * (BANK_EDGE + sum(VDD_RAIL) / 2))
        label(strobe, 1, "vss", x, side * (BANK_EDGE + sum(LEAF_VSS) / 2))
    return strobe


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/strobe.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("strobe", unit=1e-6, precision=1e-9)
    strobe = draw_strobe()
    library.add(strobe, *strobe.dependencies(True))
    library.write_gds(output)
