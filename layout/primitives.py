"""Drawing primitives for the layout scripts: SKY130 layers, devices, taps, vias, straps and labels."""

from contextlib import contextmanager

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

GAP = 0.3    # diffusion between two gates of one strip


@contextmanager
def drawing_into(cell):
    """Draw into another cell for a while, such as a device that is placed turned."""
    global top
    saved, top = top, cell
    try:
        yield cell
    finally:
        top = saved


def contact_column(x, y1, y2):
    """Contacts up a diffusion region from y1 to y2 whose licon column starts at x; returns the met1 x."""
    count, offset = fit(y2 - y1, 0.17, 0.34, 0.04)
    cuts(LICON, x, y1 + offset, 0.17, count, 0.34, True)
    li_bottom, li_top = y1 + offset - 0.08, y2 - offset + 0.08
    box(LI, x, li_bottom, x + 0.17, li_top)
    count, offset = fit(li_top - li_bottom, 0.17, 0.36, 0)
    cuts(MCON, x, li_bottom + offset, 0.17, count, 0.36, True)
    box(MET1, x - 0.03, li_bottom + offset - 0.06, x + 0.2, li_top - offset + 0.06)
    return x + 0.085


def contact_row(x1, x2, y):
    """Contacts along a diffusion region from x1 to x2 whose licon row starts at y; returns the met1 y."""
    count, offset = fit(x2 - x1, 0.17, 0.34, 0.04)
    cuts(LICON, x1 + offset, y, 0.17, count, 0.34, False)
    li_left, li_right = x1 + offset - 0.08, x2 - offset + 0.08
    box(LI, li_left, y, li_right, y + 0.17)
    count, offset = fit(li_right - li_left, 0.17, 0.36, 0)
    cuts(MCON, li_left + offset, y, 0.17, count, 0.36, False)
    box(MET1, li_left + offset - 0.06, y - 0.03, li_right - offset + 0.06, y + 0.2)
    return y + 0.085


def poly_contact(x1, y1, x2, y2):
    """Licons on a poly pad from (x1, y1) to (x2, y2) with npc, li, mcons and met1 over them."""
    box(POLY, x1, y1, x2, y2)
    vertical = y2 - y1 > x2 - x1
    if vertical:
        count, offset = fit(y2 - y1, 0.17, 0.34, 0.08)
        x = round((x1 + x2 - 0.17) / 2, 3)
        cuts(LICON, x, y1 + offset, 0.17, count, 0.34, True)
        box(NPC, x - 0.1, y1 + offset - 0.1, x + 0.27, y2 - offset + 0.1)
        box(LI, x, y1 + offset - 0.08, x + 0.17, y2 - offset + 0.08)
        count, inner = fit(y2 - y1 - 2 * offset, 0.17, 0.36, 0)
        cuts(MCON, x, y1 + offset + inner, 0.17, count, 0.36, True)
        box(MET1, x - 0.03, y1 + offset + inner - 0.06, x + 0.2, y2 - offset - inner + 0.06)
        return x + 0.085
    count, offset = fit(x2 - x1, 0.17, 0.34, 0.08)
    y = round((y1 + y2 - 0.17) / 2, 3)
    cuts(LICON, x1 + offset, y, 0.17, count, 0.34, False)
    box(NPC, x1 + offset - 0.1, y - 0.1, x2 - offset + 0.1, y + 0.27)
    box(LI, x1 + offset - 0.08, y, x2 - offset + 0.08, y + 0.17)
    count, inner = fit(x2 - x1 - 2 * offset, 0.17, 0.36, 0)
    cuts(MCON, x1 + offset + inner, y, 0.17, count, 0.36, False)
    box(MET1, x1 + offset + inner - 0.06, y - 0.03, x2 - offset - inner + 0.06, y + 0.2)
    return y + 0.085


def strip(x, y, w, lengths, kind, contacted=(), joined=False, gate="top"):
    """Gates in series along one diffusion from x, W = w up from y, each gate's poly contact above it
    (gate="top") or below it. Both ends and the inner regions listed in contacted get contact columns;
    joined ties every gate into one poly bar under one met1 strap. Returns the met1 x of every region
    (None where bare), the middle x of every gate, and the met1 y of the gate contacts."""
    gates, at = [], x
    for length in lengths:
        gates.append(at)
        at += length + GAP
    end = at - GAP
    box(DIFF, x - 0.29, y, end + 0.29, y + w)
    box(PSDM if kind == "p" else NSDM, x - 0.415, y - 0.125, end + 0.415, y + w + 0.125)

    if gate == "top":
        head = y + w + 0.26
        poly_low, poly_high, bar = y - 0.13, head + 0.25, (y + w + 0.18, head + 0.25)
    else:
        head = y - 0.26 - 0.17
        poly_low, poly_high, bar = head - 0.08, y + w + 0.13, (head - 0.08, y - 0.18)
    for start_x, length in zip(gates, lengths):
        box(POLY, start_x, poly_low, start_x + length, poly_high)
    if joined:
        poly_contact(x, bar[0], end, bar[1])
        strap(MET1, x - 0.2, head + 0.085, end + 0.2, head + 0.085, 0.29)
    else:
        for start_x, length in zip(gates, lengths):
            count, offset = fit(length, 0.17, 0.34, 0.08)
            cuts(LICON, start_x + offset, head, 0.17, count, 0.34, False)
            box(NPC, start_x + offset - 0.1, head - 0.1, start_x + length - offset + 0.1, head + 0.27)
            box(LI, start_x + offset - 0.08, head, start_x + length - offset + 0.08, head + 0.17)
            middle = start_x + length / 2
            mcon(middle, head + 0.085)
            box(MET1, middle - 0.145, head + 0.085 - 0.145, middle + 0.145, head + 0.085 + 0.145)

    regions = [contact_column(x - 0.225, y, y + w)]
    for index, (start_x, length) in enumerate(zip(gates[:-1], lengths[:-1]), start=1):
        regions.append(contact_column(start_x + length + 0.065, y, y + w) if index in contacted else None)
    regions.append(contact_column(end + 0.055, y, y + w))
    return regions, [g + length / 2 for g, length in zip(gates, lengths)], head + 0.085


def mos(x, y, w, l, kind, gate="top"):
    """One gate from x to x + l across diffusion y to y + w, its contact row above it (gate="top") or below it.
    Returns the met1 x of source and drain, the gate's middle x and the met1 y of its contact."""
    (source, drain), (middle,), contact = strip(x, y, w, [l], kind, gate=gate)
    return source, drain, middle, contact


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


# met2 tracks

class Tracks(dict):
    """Horizontal met2 tracks by name, each (y, x of every via on it), drawn at the end across its vias."""

    def drop(self, x, from_y, name, width=0.23):
        """Met1 strap from a device terminal to the track, with its via."""
        y = self[name][0]
        strap(MET1, x, from_y, x, y, width)
        via1(x, y)
        self[name][1].append(x)

    def land(self, x, name):
        """Via2 from a met3 riser onto the track."""
        via2(x, self[name][0])
        self[name][1].append(x)

    def draw(self):
        for y, xs in self.values():
            strap(MET2, min(xs) - 0.3, y, max(xs) + 0.3, y)
