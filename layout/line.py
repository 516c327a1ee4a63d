#!/usr/bin/env python3
"""INV-NOR line of ip/line.spice as one unit array: python3 layout/line.py OUT.gds"""

import math
import sys
from pathlib import Path

import gdstk

from shapes import ACTIV, METAL, NWELL, POLY, PSD, box, column, contact, label, poly_contact, stack, via


# the flip-flop has 26 devices, with a 2.0 um tail and a 2.5 um driver that need fingers. The kit's
# flip-flops take 27 sites for 32 devices at one row height, so it is planned as a double-height
# cell (7.56 um) of 15 sites, and the unit pitch is those 15 sites of 0.48 um.
PITCH = 15 * 0.48
HEIGHT = 6.6
STAGES = 64
LENGTH = STAGES * PITCH

# spines are Metal3 and Metal4 in parallel, 0.103 ohm/sq each at the worst corner, so 0.0515 ohm/sq,
# along rows of 460.8 um, at the 16.2 mA peak drawn from vmon when clear falls (power testbench, typical)
# vmon, shared by both rows, fed at both ends and the centre: 16.2 mA * 0.0515 * 460.8 / (32 * 2.2) = 5.5 mV
VMON_HALF = 1.1
# vss, one per row, same feeds: 8.1 mA * 0.0515 * 460.8 / (32 * 1.2) = 5.0 mV
VSS_WIDTH = 1.2
# clear, one per row, fed from the centre: 3.25 mA * 0.0515 * 230.4 / (2 * 2.58) = 7.5 mV.
# It keeps 0.8 um from the rails, because at 0.24 um the side coupling made the clear net 1.0 pF.
CLEAR_SPAN = (VMON_HALF + 0.8, HEIGHT - 0.12 - VSS_WIDTH - 0.8)
VSS_SPAN = (HEIGHT - 0.12 - VSS_WIDTH, HEIGHT - 0.12)

LINK_Y = 0.7
TAP_X = {"i": 1.06, "n": 2.775}


def draw_unit():
    unit = gdstk.Cell("line_unit")

    # wells and implant
    box(unit, NWELL, 0, 0, PITCH, 2.80)
    box(unit, PSD, 0, 0.45, PITCH, 2.80)

    # inverter pmos, 0.5 um, and nmos, two fingers of 1.0 um
    box(unit, ACTIV, 0.40, 0.92, 1.21, 1.42)
    box(unit, ACTIV, 0.40, 3.42, 1.72, 4.42)
    box(unit, POLY, 0.74, 0.55, 0.87, 4.60)
    box(unit, POLY, 1.25, 2.20, 1.38, 4.60)
    box(unit, POLY, 0.74, 2.20, 1.38, 2.33)
    column(unit, 0.55, 0.92, 1.42)
    column(unit, 1.06, 0.92, 1.42)
    for x in (0.55, 1.06, 1.57):
        column(unit, x, 3.42, 4.42)
    box(unit, METAL[1], 0.47, 0, 0.63, 1.30)
    box(unit, METAL[1], 0.98, 1.04, 1.14, 4.39)
    box(unit, METAL[1], 0.47, 3.45, 0.63, HEIGHT)
    box(unit, METAL[1], 1.49, 3.45, 1.65, 4.91)

    # input from the previous stage, contacted below the pmos so that the turn stays short
    box(unit, POLY, 0.74, 0.55, 1.21, 0.85)
    contact(unit, 1.06, LINK_Y)
    box(unit, METAL[1], 0.88, 0.57, 1.24, 0.83)
    via(unit, 1, 1.06, LINK_Y)
    box(unit, METAL[2], 0, LINK_Y - 0.1, 1.21, LINK_Y + 0.1)

    # nor pmos strip: mid | i | n | i | mid | clear | vmon | clear | mid | clear | vmon | clear | mid
    # fingers of 1.5 um, two data (3 um) and four clear (6 um)
    start = 2.10
    box(unit, ACTIV, start, 0.92, start + 3.36, 2.42)
    gates = [start + 0.34 + 0.51 * index for index in range(6)]
    for x in gates:
        box(unit, POLY, x, 0.74, x + 0.13, 2.62)
    drains = [start + 0.15] + [x + 0.13 + 0.19 for x in gates[:-1]] + [start + 3.36 - 0.15]
    for x, net in zip(drains, ["mid", "n", "mid", "vmon", "mid", "vmon", "mid"]):
        column(unit, x, 0.92, 2.42)
        if net == "mid":
            box(unit, METAL[1], x - 0.08, 1.03, x + 0.08, 2.69)
        elif net == "vmon":
            box(unit, METAL[1], x - 0.08, 0, x + 0.08, 2.31)
        else:
            box(unit, METAL[1], x - 0.105, 1.03, x + 0.105, 2.31)
            via(unit, 1, x, 1.30)
    box(unit, METAL[1], drains[0] - 0.08, 2.49, drains[-1] + 0.08, 2.69)

    # data gates, and the i wire from the inverter drains
    box(unit, POLY, gates[0], 2.49, gates[1] + 0.13, 3.15)
    box(unit, POLY, gates[0], 2.49, gates[0] + 0.13, 3.825)
    contact(unit, drains[1], 3.0)
    box(unit, METAL[1], 0.91, 2.87, drains[1] + 0.18, 3.13)
    via(unit, 1, 1.06, 3.0)

    # clear gates, and the via stack to the spine
    box(unit, POLY, gates[2], 2.49, gates[5] + 0.13, 2.62)
    box(unit, POLY, gates[2], 2.49, gates[2] + 0.13, 3.825)
    box(unit, POLY, gates[3], 2.49, gates[4] + 0.13, 3.15)
    poly_contact(unit, drains[4], 3.0)
    stack(unit, drains[4], 3.0, 1, 4)

    # nor nmos, 0.15 um each, sharing the n contact; contact pads as the kit's pcell draws them
    box(unit, ACTIV, 2.07, 3.495, 3.96, 3.645)
    for x in (2.22, 2.79, 3.81):
        box(unit, ACTIV, x - 0.15, 3.42, x + 0.15, 3.72)
        contact(unit, x, 3.57)
    box(unit, METAL[1], 2.14, 3.44, 2.30, 4.91)
    box(unit, METAL[1], 3.73, 3.44, 3.89, 4.91)
    box(unit, METAL[1], 2.64, 3.41, 2.94, 3.73)
    via(unit, 1, 2.79, 3.57)

    # tap wires to the flip-flop edge, n also to the next stage
    box(unit, METAL[2], 0.96, 2.85, 1.16, HEIGHT)
    box(unit, METAL[2], 2.66, LINK_Y - 0.1, 2.89, HEIGHT)
    box(unit, METAL[2], 2.66, LINK_Y - 0.1, PITCH, LINK_Y + 0.1)

    # decoupling nmos, gate on vmon, under the vss spine
    box(unit, ACTIV, 1.85, 4.63, 6.90, 6.06)
    box(unit, POLY, 1.48, 4.97, 7.08, 5.72)
    for y in (4.78, 5.91):
        for index in range(14):
            contact(unit, 2.085 + index * 0.34, y)
    box(unit, METAL[1], 1.49, 4.65, 6.90, 4.91)
    box(unit, METAL[1], 1.85, 5.78, 6.90, HEIGHT)
    for x in (3.0, 5.0, 6.6):
        box(unit, METAL[1], x, 4.65, x + 0.3, HEIGHT)
    contact(unit, 1.63, 5.345)
    box(unit, METAL[1], 1.47, 5.19, 1.79, 5.50)
    via(unit, 1, 1.63, 5.345)
    box(unit, METAL[2], 1.53, -0.2, 1.73, 5.49)

    # substrate tie and vss rail at the flip-flop edge
    box(unit, PSD, 0, HEIGHT - 0.36, PITCH, HEIGHT)
    box(unit, ACTIV, 0, HEIGHT - 0.33, PITCH, HEIGHT - 0.03)
    for index in range(15):
        contact(unit, 0.24 + index * 0.48, HEIGHT - 0.18)
    box(unit, METAL[1], 0, HEIGHT - 0.39, PITCH, HEIGHT)
    for x in (3.9, 5.6, 6.75):
        stack(unit, x, HEIGHT - 0.31, 1, 4)

    # clear and vss spines
    for level in (3, 4):
        box(unit, METAL[level], 0, CLEAR_SPAN[0], PITCH, CLEAR_SPAN[1])
        box(unit, METAL[level], 0, VSS_SPAN[0], PITCH, VSS_SPAN[1])
    return unit


def draw_centre():
    """vmon rail and well tie shared by both rows, one pitch long"""
    centre = gdstk.Cell("line_centre")
    box(centre, NWELL, 0, -0.5, PITCH, 0.5)
    box(centre, METAL[1], 0, -0.39, PITCH, 0.39)
    box(centre, METAL[2], 0, -0.2, PITCH, 0.2)
    for level in (3, 4):
        box(centre, METAL[level], 0, -VMON_HALF, PITCH, VMON_HALF)
    for index in range(15):
        contact(centre, 0.24 + index * 0.48, 0)
    for index in range(10):
        stack(centre, 0.36 + index * 0.72, 0, 1, 4)
    return centre


def draw_load():
    """stage 128's loads, in the place of flip-flop 128: one nmos gate of 0.38 um on each tap"""
    load = gdstk.Cell("line_load")
    for x in TAP_X.values():
        box(load, ACTIV, x - 0.405, 0.77, x + 0.405, 1.15)
        box(load, POLY, x - 0.065, 0.59, x + 0.065, 1.58)
        box(load, POLY, x - 0.15, 1.28, x + 0.15, 1.58)
        contact(load, x, 1.43)
        box(load, METAL[1], x - 0.18, 1.30, x + 0.18, 1.56)
        via(load, 1, x, 1.43)
        half = 0.115 if x == TAP_X["n"] else 0.1
        box(load, METAL[2], x - half, -0.4, x + half, 1.58)
        for side in (-0.255, 0.255):
            contact(load, x + side, 0.96)
            box(load, METAL[1], x + side - 0.08, -0.39, x + side + 0.08, 1.09)
    return load


def strap(cell, x, spans):
    """a Metal5 strap at x across the spans, with via4 rows to the Metal4 below each span"""
    box(cell, METAL[5], x - 0.5, min(y for y, _ in spans), x + 0.5, max(y for _, y in spans))
    for y0, y1 in spans:
        for column_x in (x - 0.25, x + 0.25):
            y = y0 + 0.2
            while y + 0.2 <= y1:
                via(cell, 4, column_x, y)
                y += 0.44


def draw_line():
    unit, centre, load = draw_unit(), draw_centre(), draw_load()
    line = gdstk.Cell("line")

    # row 1 runs left to right above the centre, row 2 back right to left, turned about it
    for index in range(STAGES):
        line.add(gdstk.Reference(unit, (index * PITCH, 0)))
        line.add(gdstk.Reference(unit, (LENGTH - index * PITCH, 0), rotation=math.pi))
        line.add(gdstk.Reference(centre, (index * PITCH, 0)))
    line.add(gdstk.Reference(load, (PITCH, -HEIGHT), rotation=math.pi))
    box(line, ACTIV, 0, -0.15, LENGTH, 0.15)
    box(line, NWELL, -0.3, -2.8, LENGTH + 0.3, 2.8)
    for side in (1, -1):
        box(line, PSD, -0.2, side * (HEIGHT - 0.36), LENGTH + 0.2, side * HEIGHT)

    # taps
    for stage in range(1, 2 * STAGES):
        for net, x in TAP_X.items():
            if stage <= STAGES:
                label(line, 2, f"{net}{stage}", (stage - 1) * PITCH + x, HEIGHT - 0.2)
            else:
                label(line, 2, f"{net}{stage}", LENGTH - (stage - STAGES - 1) * PITCH - x, -HEIGHT + 0.2)

    # launch into stage 1, and the turn from stage 64 to stage 65
    box(line, METAL[2], -0.8, LINK_Y - 0.1, 0, LINK_Y + 0.1)
    label(line, 2, "launch", -0.6, LINK_Y)
    box(line, METAL[2], LENGTH, LINK_Y - 0.1, LENGTH + 0.7, LINK_Y + 0.1)
    box(line, METAL[2], LENGTH + 0.5, -LINK_Y - 0.1, LENGTH + 0.7, LINK_Y + 0.1)
    box(line, METAL[2], LENGTH, -LINK_Y - 0.1, LENGTH + 0.7, -LINK_Y + 0.1)

    # rails carried past the row ends to their feeds
    for level in (3, 4):
        for x0, x1 in ((-3.3, 0), (LENGTH, LENGTH + 3.3)):
            box(line, METAL[level], x0, -VMON_HALF, x1, VMON_HALF)
            box(line, METAL[level], x0, VSS_SPAN[0], x1, VSS_SPAN[1])
            box(line, METAL[level], x0, -VSS_SPAN[1], x1, -VSS_SPAN[0])

    # feeds on Metal5 at both ends and the centre; clear from the centre only
    middle = LENGTH / 2
    for x in (-1.4, middle - 2.4, LENGTH + 1.4):
        strap(line, x, [(-VSS_SPAN[1], -VSS_SPAN[0]), VSS_SPAN])
        label(line, 5, "vss", x, VSS_SPAN[0] + 0.6)
    for x in (-2.7, middle + 2.4, LENGTH + 2.7):
        strap(line, x, [(-VMON_HALF, VMON_HALF)])
        label(line, 5, "vmon", x, 0)
    strap(line, middle, [(-CLEAR_SPAN[1], -CLEAR_SPAN[0]), CLEAR_SPAN])
    label(line, 5, "clear", middle, CLEAR_SPAN[0] + 1.0)
    return line


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/line.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("line", unit=1e-6, precision=1e-9)
    line = draw_line()
    library.add(line, *line.dependencies(True))
    library.write_gds(output)
