"""Device-drawing functions for sky130A shared by the layout scripts: a MOS finger with its contacts,
a tap, a well, a via stack and a labelled pin."""
import gdstk

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
PSDM, NSDM, LVTN = (94, 20), (93, 44), (125, 44)
POLY, NPC, LICON = (66, 20), (95, 20), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3 = (69, 20), (69, 44), (70, 20), (70, 44)
MET4, VIA4, MET5, CAPM = (71, 20), (71, 44), (72, 20), (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# transistor rules, um
SD = 0.29           # contacted source or drain length, as the schematic's ad = 0.29 w
CUT = 0.17
CUT_PITCH = 0.4
TAP_WIDTH = 0.41

# metal stack from li up: (metal, cut above it, cut size, enclosure of the cut below, enclosure of the cut above)
STACK = [LI, MET1, MET2, MET3, MET4, MET5]
CUTS = {LI: (MCON, 0.17), MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2), MET4: (VIA4, 0.8)}
ENCLOSURE = {LI: 0.08, MET1: 0.085, MET2: 0.085, MET3: 0.09, MET4: 0.19, MET5: 0.31}
MIN_PAD = {LI: 0.17, MET1: 0.32, MET2: 0.37, MET3: 0.5, MET4: 0.5, MET5: 1.6}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_finger(cell, x, y, w, l, pmos):
    """One contacted finger with its diffusion corner at (x, y); returns the x of its left contacts, gate
    and right contacts, and the lowest y of its contact metal."""
    length = SD + l + SD
    rect(cell, DIFF, x, y, x + length, y + w)
    rect(cell, PSDM if pmos else NSDM, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    # gate with its contact below the diffusion
    gate = x + SD + l / 2
    rect(cell, POLY, x + SD, y - 0.25, x + SD + l, y + w + 0.13)
    rect(cell, POLY, gate - max(l / 2, 0.135), y - 0.58, gate + max(l / 2, 0.135), y - 0.25)
    square(cell, LICON, gate, y - 0.415, CUT)
    rect(cell, NPC, gate - 0.185, y - 0.6, gate + 0.185, y - 0.23)
    rect(cell, LI, gate - 0.085, y - 0.62, gate + 0.085, y - 0.25)
    square(cell, MCON, gate, y - 0.415, CUT)

    # contact columns
    count = int((w - 0.16 - CUT) / CUT_PITCH) + 1
    first = y + (w - (count - 1) * CUT_PITCH) / 2
    columns = [x + 0.145, x + SD + l + 0.145]
    for column in columns:
        for index in range(count):
            square(cell, LICON, column, first + index * CUT_PITCH, CUT)
            square(cell, MCON, column, first + index * CUT_PITCH, CUT)
        rect(cell, LI, column - 0.085, first - 0.165, column + 0.085, first + (count - 1) * CUT_PITCH + 0.165)
    return columns[0], gate, columns[1], first - 0.145


def draw_tap(cell, x, y, height, ntap):
    rect(cell, TAP, x, y, x + TAP_WIDTH, y + height)
    rect(cell, NSDM if ntap else PSDM, x - 0.125, y - 0.125, x + 0.535, y + height + 0.125)
    count = int((height - 0.24 - CUT) / CUT_PITCH) + 1
    first = y + (height - (count - 1) * CUT_PITCH) / 2
    for index in range(count):
        square(cell, LICON, x + 0.205, first + index * CUT_PITCH, CUT)
        square(cell, MCON, x + 0.205, first + index * CUT_PITCH, CUT)
    rect(cell, LI, x + 0.12, first - 0.165, x + 0.29, first + (count - 1) * CUT_PITCH + 0.165)
    return x + 0.205, first - 0.145


def draw_well(cell, x0, y0, x1, y1, lvt=False):
    """N-well around the diffusion box (x0, y0)-(x1, y1), with the lvt implant over it where asked."""
    if lvt:
        rect(cell, LVTN, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, NWELL, x0 - 0.45, y0 - 0.45, x1 + 0.45, y1 + 0.45)


def draw_via(cell, x, y, bottom, top, pad=0.0):
    """Cuts from metal bottom up to metal top centred on (x, y), each metal with a square landing pad
    of at least its minimum area, or pad where that is larger."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError("a via stack needs its top above its bottom")
    for index in range(low, high + 1):
        metal = STACK[index]
        size = MIN_PAD[metal]
        if index > low:
            size = max(size, CUTS[STACK[index - 1]][1] + 2 * ENCLOSURE[metal])
        if index < high:
            size = max(size, CUTS[metal][1] + 2 * ENCLOSURE[metal])
            square(cell, CUTS[metal][0], x, y, CUTS[metal][1])
        square(cell, metal, x, y, max(size, pad))


def draw_pin(cell, net, layer, x0, y0, x1, y1):
    """A port: its metal, the pin shape over it and its label at the centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label = LABEL[layer]
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=label[0], texttype=label[1]))
