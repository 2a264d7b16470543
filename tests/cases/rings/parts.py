# Guard-ring test parts

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


def start():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def write(layout):
    layout.write(sys.argv[1])


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


# Draw a transistor with its gate centred on x, y
def nmos(cell, x, y, width=1.0, length=0.13):
    box(cell, ACTIV, x - 0.4, y - width / 2, x + 0.4, y + width / 2)
    box(cell, GATPOLY, x - length / 2, y - width / 2 - 0.18, x + length / 2, y + width / 2 + 0.18)
    for side in (-0.28, 0.28):
        box(cell, CONT, x + side - 0.08, y - 0.08, x + side + 0.08, y + 0.08)


def pmos(cell, x, y, width=1.0, length=0.13):
    nmos(cell, x, y, width, length)
    box(cell, PSD, x - 0.58, y - width / 2 - 0.18, x + 0.58, y + width / 2 + 0.18)
    box(cell, NWELL, x - 0.71, y - width / 2 - 0.31, x + 0.71, y + width / 2 + 0.31)


# Draw the four sides of a ring, the bottom one split when a gap is asked for
def sides(left, bottom, right, top, width, gap):
    middle = (left + right) / 2
    bottoms = [(left, middle - 0.25), (middle + 0.25, right)] if gap else [(left, right)]
    return ([(first, bottom, last, bottom + width) for first, last in bottoms]
            + [(left, top - width, right, top), (left, bottom, left + width, top), (right - width, bottom, right, top)])


# Draw ring sides on Activ, with pSD for a substrate ring and contacts on two sides
def ring(cell, left, bottom, right, top, gap, contacts, implant):
    width = 0.3
    for side in sides(left, bottom, right, top, width, gap):
        box(cell, ACTIV, *side)
        if implant:
            box(cell, PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    if contacts:
        for x in (left + 0.15, right - 0.15):
            for y in (bottom + 0.15, (bottom + top) / 2, top - 0.15):
                box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def p_ring(cell, left, bottom, right, top, gap=False, contacts=True):
    ring(cell, left, bottom, right, top, gap, contacts, implant=True)


# Paint the n-well over the whole ring unless asked for a band under its sides
def n_ring(cell, left, bottom, right, top, gap=False, contacts=True, filled=True):
    ring(cell, left, bottom, right, top, gap, contacts, implant=False)
    if filled:
        box(cell, NWELL, left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)
    else:
        well_band(cell, left, bottom, right, top)


# Paint the n-well under the ring sides only, leaving the inside as substrate
def well_band(cell, left, bottom, right, top):
    for side in sides(left, bottom, right, top, 0.3, False):
        box(cell, NWELL, side[0] - 0.3, side[1] - 0.3, side[2] + 0.3, side[3] + 0.3)
