"""Layers and the drawing primitives that the layout scripts share."""

import gdstk

# layer and datatype, from sg13g2.map; level 6 is TopMetal1 and its via TopVia1
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via(cell, level, x, y):
    half = 0.21 if level == 5 else 0.095
    box(cell, VIA[level], x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high, pad=0.19):
    """vias from metal low up to metal high at (x, y), with landing pads on the metals between"""
    for level in range(low, high):
        via(cell, level, x, y)
        if level > low:
            box(cell, METAL[level], x - pad, y - pad, x + pad, y + pad)


def column(cell, x, y0, y1):
    """contacts of a source or drain column centred on x between y0 and y1 (the Activ edges)"""
    count = int((y1 - y0 - 0.14 + 0.18) / 0.34 + 1e-6)
    start = (y0 + y1) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        contact(cell, x, start + 0.08 + index * 0.34)
    return start, start + count * 0.34 - 0.18


def poly_contact(cell, x, y):
    box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)
    box(cell, METAL[1], x - 0.18, y - 0.13, x + 0.18, y + 0.13)


def label(cell, level, name, x, y, half=0.1):
    box(cell, (METAL[level][0], 2), x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(name, (x, y), layer=METAL[level][0], texttype=25))
