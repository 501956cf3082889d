"""Drawing primitives for the layout scripts: SKY130 layers, devices, taps, vias, straps and labels."""

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = None

NWELL = layout.layer(64, 20)
DIFF = layout.layer(65, 20)
TAP = layout.layer(65, 44)
POLY = layout.layer(66, 20)
LICON = layout.layer(66, 44)
NPC = layout.layer(95, 20)
NSDM = layout.layer(93, 44)
PSDM = layout.layer(94, 20)
LI = layout.layer(67, 20)
MCON = layout.layer(67, 44)
MET1 = layout.layer(68, 20)
VIA1 = layout.layer(68, 44)
MET2 = layout.layer(69, 20)
VIA2 = layout.layer(69, 44)
MET3 = layout.layer(70, 20)
VIA3 = layout.layer(70, 44)
MET4 = layout.layer(71, 20)
CAPM = layout.layer(89, 44)
TEXT = {LI: layout.layer(67, 5), MET1: layout.layer(68, 5), MET2: layout.layer(69, 5),
        MET3: layout.layer(70, 5), MET4: layout.layer(71, 5)}

GRID = 0.005
WIDTH = {MET1: 0.23, MET2: 0.32, MET3: 0.4, MET4: 1.0}


def start(name):
    """The top cell that every primitive below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    layout.write(path)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, x, y, text):
    top.shapes(TEXT[layer]).insert(db.DText(text, db.DTrans(x, y)))


def fit(length, size, pitch, margin):
    """Cuts of one size on a pitch that fit in a length, and the offset of the first one."""
    count = int((length - 2 * margin - size) / pitch + 1e-6) + 1
    offset = (length - size - (count - 1) * pitch) / 2
    return count, int(offset / GRID + 1e-6) * GRID


def cuts(layer, x, y, size, count, pitch, vertical):
    for i in range(count):
        cx = x + (0 if vertical else i * pitch)
        cy = y + (i * pitch if vertical else 0)
        box(layer, cx, cy, cx + size, cy + size)


# vias and straps

def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mcon(x, y):
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def strap(layer, x1, y1, x2, y2, width=None):
    """A straight horizontal or vertical strap between two points, ends flush with them."""
    half = (width or WIDTH[layer]) / 2
    if x1 == x2:
        box(layer, x1 - half, y1, x1 + half, y2)
    else:
        box(layer, x1, y1 - half, x2, y1 + half)


# devices

def mos(x, y, w, l, kind, gate="top"):
    """Gate from x to x + l across diffusion y to y + w, its contact row above it (gate="top") or below it.
    Source and drain are met1 strips up the left and right ends of the diffusion.
    Returns the strap x of source, drain and gate, and the y of the gate contact."""
    implant = PSDM if kind == "p" else NSDM
    box(DIFF, x - 0.29, y, x + l + 0.29, y + w)
    box(implant, x - 0.415, y - 0.125, x + l + 0.415, y + w + 0.125)

    if gate == "top":
        head = y + w + 0.26
        box(POLY, x, y - 0.13, x + l, head + 0.25)
    else:
        head = y - 0.26 - 0.17
        box(POLY, x, head - 0.08, x + l, y + w + 0.13)
    count, offset = fit(l, 0.17, 0.34, 0.08)
    cuts(LICON, x + offset, head, 0.17, count, 0.34, False)
    box(NPC, x + offset - 0.1, head - 0.1, x + l - offset + 0.1, head + 0.27)
    box(LI, x + offset - 0.08, head, x + l - offset + 0.08, head + 0.17)
    middle = x + l / 2
    mcon(middle, head + 0.085)
    box(MET1, middle - 0.145, head + 0.085 - 0.145, middle + 0.145, head + 0.085 + 0.145)

    for side in (x - 0.225, x + l + 0.055):
        count, offset = fit(w, 0.17, 0.34, 0.04)
        cuts(LICON, side, y + offset, 0.17, count, 0.34, True)
        li_bottom, li_top = y + offset - 0.08, y + w - offset + 0.08
        box(LI, side, li_bottom, side + 0.17, li_top)
        count, offset = fit(li_top - li_bottom, 0.17, 0.36, 0)
        cuts(MCON, side, li_bottom + offset, 0.17, count, 0.36, True)
        box(MET1, side - 0.03, li_bottom + offset - 0.06, side + 0.2, li_top - offset + 0.06)
    return x - 0.14, x + l + 0.14, middle, head + 0.085


def tap(x1, y1, x2, y2, kind, metal=False):
    """Tap strip with its contacts on li1; with metal, also mcons and met1 over the whole strip."""
    implant = NSDM if kind == "n" else PSDM
    box(TAP, x1, y1, x2, y2)
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(LI, x1, y1, x2, y2)
    vertical = (y2 - y1) > (x2 - x1)
    length, across = (y2 - y1, x2 - x1) if vertical else (x2 - x1, y2 - y1)
    side = int((across - 0.17) / 2 / GRID + 1e-6) * GRID

    def contacts(layer, pitch, margin):
        count, offset = fit(length, 0.17, pitch, margin)
        if vertical:
            cuts(layer, x1 + side, y1 + offset, 0.17, count, pitch, True)
        else:
            cuts(layer, x1 + offset, y1 + side, 0.17, count, pitch, False)

    contacts(LICON, 0.34, 0.12)
    if metal:
        contacts(MCON, 0.36, 0.06)
        box(MET1, x1, y1, x2, y2)


def mim(x, y, w, l):
    """MIM unit: capm and met4 top plate from (x, y), via3 array, met3 bottom plate drawn apart."""
    box(CAPM, x, y, x + w, y + l)
    box(MET4, x, y, x + w, y + l)
    nx, ox = fit(w, 0.2, 0.4, 0.14)
    ny, oy = fit(l, 0.2, 0.4, 0.14)
    for i in range(nx):
        cuts(VIA3, x + ox + i * 0.4, y + oy, 0.2, ny, 0.4, True)
