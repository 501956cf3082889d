"""Layout of bias_tree: the self-cascoded cell array, the vcasn stack, the PMOS well and the kick capacitor."""

import sys

import klayout.db as db

from primitives import (LI, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, box, drawing_into, label, layout, mcon, mim,
                        mos, start, strap, tap, via1, via2, via3, write)

top = start("bias_tree")


def turned(w, l, kind):
    """mos() turned a quarter: W along x, drain row at y = 0.15 and source row at y = l + 0.43 once placed,
    gate contact at the right end (x = w + 0.345, y = l/2 + 0.29).
    The device is drawn into a cell of its own, and the top cell is flattened before it is written."""
    with drawing_into(layout.create_cell(f"turned_{kind}_{w}_{l}")) as cell:
        mos(0, 0, w, l, kind)
    return cell


def place_turned(cell, l, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(x, y + l + 0.29))))


def bridge(x1, y1, x2, y2, metal=False):
    """Li, p implant and optionally met1 across the gap between two p-taps kept apart for their contacts."""
    box(LI, x1, y1, x2, y2)
    box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if metal:
        box(MET1, x1, y1, x2, y2)


# cell array

COLUMNS, ROWS = 7, 15                  # a dummy column and a dummy row on every side
PITCH_X, PITCH_Y = 29.4, 13.6
TAP_Y = 10.95                          # channel p-tap over each row, from the row's base
TRACK = {"iref": 11.75, "vnref": 12.25, "vbuf": 12.75, "vcasp": 13.25}

# leg cells on the 5 x 13 active grid as (column, row); the centroid of each leg is the grid's centre (2, 6)
BUFFER = [(2, 6), (0, 2), (4, 10), (4, 2), (0, 10), (1, 4), (3, 8), (3, 4), (1, 8)]
CASCODE = [(2, 0), (2, 12), (0, 5), (4, 7), (4, 5), (0, 7), (1, 11), (3, 1), (2, 3), (1, 9), (3, 6)]

LEFT = -1.2                            # left tap column
RIGHT = (COLUMNS - 1) * PITCH_X + 29.1  # right tap column
TOP = (ROWS - 1) * PITCH_Y + TAP_Y + 0.41
SPINE = {net: RIGHT + 1.41 + n for n, net in enumerate(TRACK)}

tracks = {}


def on_track(x, channel, net):
    y = channel * PITCH_Y + TRACK[net]
    via1(x, y)
    tracks.setdefault((channel, net), []).append(x)


top_device = turned(28, 2, "n")


def unit(column, row, role):
    """One self-cascoded cell: W=28 L=2 turned along the row's base, W=7 L=20 over it.
    The bottom device's source goes up to the channel tap, its gate up to a track, and the drain row down to
    a track of the channel below."""
    x, y = column * PITCH_X, row * PITCH_Y
    place_turned(top_device, 2, x, y)
    s, d, g, head = mos(x + 0.29, y + 3.0, 7, 20, "n")
    box(NSDM, x - 0.125, y - 0.125, x + 28.125, y + 10.125)
    strap(MET1, d, y + 2.43, d, y + 3.2)
    strap(MET1, x + 28.345, y + 1.145, x + 28.345, head, 0.29)
    strap(MET1, g, head, x + 28.345, head, 0.29)
    strap(MET1, s, y + 9.8, s, y + TAP_Y + 0.35)
    mcon(s, y + TAP_Y + 0.205)

    if role == "dummy":
        strap(MET1, s, y + 0.035, s, y + 3.2)
        strap(MET1, d, y + 9.8, d, head)
        return

    gate, out = ("iref", "iref") if role == "ref" else ("vnref", role)
    strap(MET1, x + 14, head, x + 14, row * PITCH_Y + TRACK[gate])
    on_track(x + 14, row, gate)
    strap(MET1, x + 6, (row - 1) * PITCH_Y + TRACK[out], x + 6, y + 0.15)
    on_track(x + 6, row - 1, out)


roles = {}
for column, row in BUFFER:
    roles[column, row] = "vbuf"
for column, row in CASCODE:
    roles[column, row] = "vcasp"

for row in range(ROWS):
    for column in range(COLUMNS):
        active = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
        unit(column, row, roles.get((column - 1, row - 1), "ref") if active else "dummy")

# channel taps and the two tap columns that join them
tap(LEFT, -0.5, LEFT + 0.41, TOP, "p", metal=True)
tap(RIGHT, -0.5, RIGHT + 0.41, TOP, "p", metal=True)
for row in range(ROWS):
    y = row * PITCH_Y + TAP_Y
    tap(LEFT + 0.71, y, RIGHT - 0.3, y + 0.41, "p")
    bridge(LEFT + 0.41, y, LEFT + 0.71, y + 0.41)
    bridge(RIGHT - 0.3, y, RIGHT, y + 0.41)
label(MET1, LEFT + 0.205, 100.0, "vss")
label(MET1, RIGHT + 0.205, 100.0, "vss")


# right-hand side: vcasn stack, cascode shift, gate line, PMOS well and kick capacitor

X = RIGHT + 6.0

# p-tap frame around the NMOS devices; the bottom row also carries vss over from the array
Y_TAP = 33.0
tap(RIGHT + 0.71, Y_TAP, X + 31.4, Y_TAP + 0.41, "p", metal=True)
bridge(RIGHT + 0.41, Y_TAP, RIGHT + 0.71, Y_TAP + 0.41, metal=True)
tap(X, Y_TAP + 0.71, X + 0.41, 65.3, "p", metal=True)
tap(X + 22.3, Y_TAP + 0.71, X + 22.71, 65.3, "p", metal=True)
for column in (X, X + 22.3):
    bridge(column, Y_TAP + 0.41, column + 0.41, Y_TAP + 0.71, metal=True)
label(MET1, X + 0.205, 50.0, "vss")
label(MET1, X + 22.505, 50.0, "vss")

# vcasn diode, wide so that its VGS stays near 270 mV
nb_s, nb_d, nb_g, nb_head = mos(X + 1.35, 34.0, 31.25, 20, "n")
box(MET1, X + 0.41, 34.0, nb_s, 65.25)

# cascode shift of the vcasp leg
sh_s, sh_d, sh_g, sh_head = mos(X + 23.65, 34.0, 19.56, 2, "n")
strap(MET1, sh_d, 53.4, sh_d, 55.0)
strap(MET1, sh_g, sh_head, sh_d, sh_head, 0.29)

# gate line to the DAC, gate at vdd
gl_s, gl_d, gl_g, gl_head = mos(X + 27.0, 34.0, 0.42, 4, "n")

# vcasn chain, ten W=2 L=2 in series from the diode's gate to vcasn
Y_CHAIN = 66.8
chain = [mos(X + 1.5 + 2.88 * k, Y_CHAIN, 2, 2, "n") for k in range(10)]
box(NSDM, X + 1.085, Y_CHAIN - 0.125, X + 1.5 + 2.88 * 9 + 2.415, Y_CHAIN + 2.125)
for (_, left_d, _, _), (right_s, _, _, _) in zip(chain, chain[1:]):
    box(MET1, left_d - 0.115, Y_CHAIN + 0.1, right_s + 0.115, Y_CHAIN + 1.9)
first_s, last_d, chain_head = chain[0][0], chain[-1][1], chain[0][3]
strap(MET1, first_s, nb_head, first_s, Y_CHAIN + 0.5)
strap(MET1, first_s, nb_head, nb_d, nb_head, 0.29)
strap(MET1, nb_d, 65.0, nb_d, nb_head)
strap(MET1, last_d, Y_CHAIN + 1.5, last_d, chain_head)
strap(MET1, chain[0][2], chain_head, X + 31.0, chain_head, 0.29)
label(MET1, X + 15.0, chain_head, "vcasn")
tap(X, 69.75, X + 31.4, 70.16, "p", metal=True)
label(MET1, X + 15.0, 69.955, "vss")

# PMOS well at vdd, tap rows under and over the devices, sources on one strap up the left side
box(NWELL, X + 1.2, 70.67, X + 31.6, 87.89)
tap(X + 1.4, 70.85, X + 31.4, 71.26, "n", metal=True)
tap(X + 1.4, 87.3, X + 31.4, 87.71, "n", metal=True)
label(MET1, X + 15.0, 71.055, "vdd")
label(MET1, X + 15.0, 87.505, "vdd")
XP = X + 2.5
cp_s, cp_d, cp_g, cp_head = mos(XP, 72.0, 2, 2, "p")
kk_s, kk_d, kk_g, kk_head = mos(XP, 75.3, 1, 10, "p")
se_s, se_d, se_g, se_head = mos(XP, 77.6, 2, 20, "p")
cn_s, cn_d, cn_g, cn_head = mos(XP, 80.9, 2, 20, "p")
bd_s, bd_d, bd_g, bd_head = mos(XP, 84.2, 2, 20, "p")
strap(MET1, cp_s, 70.85, cp_s, 87.71)

# vcasp leg diode, cpg down to the shift on met3
strap(MET1, cp_d, 73.5, cp_d, cp_head)
strap(MET1, cp_g, cp_head, cp_d, cp_head, 0.29)
via1(cp_d, cp_head)
via2(cp_d, cp_head)
strap(MET3, cp_d, 55.0, cp_d, cp_head)
via2(cp_d, 55.0)
strap(MET2, cp_d, 55.0, sh_d, 55.0)
via1(sh_d, 55.0)

# buffer diode and its two copies on vbuf
strap(MET1, se_g, se_head, se_g, bd_head, 0.29)
strap(MET1, bd_d, 85.8, bd_d, bd_head)
strap(MET1, bd_g, bd_head, bd_d, bd_head, 0.29)

# kick: the sense copy charges the capacitor until the kick device turns off
strap(MET1, kk_g, kk_head, se_d, kk_head, 0.29)
strap(MET1, se_d, kk_head, se_d, 78.0)
strap(MET1, se_d, 78.6, X + 24.5, 78.6)
via1(X + 24.5, 78.6)
via2(X + 24.5, 78.6)
via3(X + 24.5, 78.6)
box(MET3, X + 24.2, 78.3, X + 24.8, 78.9)
strap(MET4, X + 24.5, 30.5, X + 24.5, 78.6)
label(MET4, X + 24.5, 60.0, "kick")

# vcasn source up from the chain
strap(MET1, cn_d, 81.9, X + 31.0, 81.9)
via1(X + 31.0, 81.9)
strap(MET2, X + 31.0, chain_head, X + 31.0, 81.9)
via1(X + 31.0, chain_head)

# gate line's gate to the lower n-tap row on met3
via1(gl_g, gl_head)
via2(gl_g, gl_head)
strap(MET3, gl_g, gl_head, gl_g, 71.055)
via2(gl_g, 71.055)
via1(gl_g, 71.055)

# kick capacitor, bottom plate to the tap row above it
mim(X + 1.0, 1.0, 30, 30)
box(MET3, X + 0.86, 0.86, X + 31.14, 31.14)
strap(MET3, X + 16.0, 31.0, X + 16.0, Y_TAP + 0.205)
via2(X + 16.0, Y_TAP + 0.205)
via1(X + 16.0, Y_TAP + 0.205)


# lines to the spines: (net, device strap x, y of the strap's end, y of the line)
# Each line runs between two channels of the array, where no track lies.
LINES = [("iref", gl_s, 34.2, 35.6),
         ("vnref", gl_d, 34.2, 36.3),
         ("vcasp", sh_s, 45.0, 45.0),
         ("iref", kk_d, 75.65, 75.65),
         ("vbuf", bd_g, bd_head, bd_head)]
for net, x, from_y, y in LINES:
    if from_y != y:
        strap(MET1, x, from_y, x, y)
    via1(x, y)
    strap(MET2, SPINE[net], y, x, y)
    via2(SPINE[net], y)

for (channel, net), xs in tracks.items():
    y = channel * PITCH_Y + TRACK[net]
    strap(MET2, min(xs) - 0.3, y, SPINE[net], y)
    via2(SPINE[net], y)

for net, x in SPINE.items():
    ys = [channel * PITCH_Y + TRACK[net] for channel, track_net in tracks if track_net == net]
    ys += [y for line_net, _, _, y in LINES if line_net == net]
    strap(MET3, x, min(ys) - 0.2, x, max(ys) + 0.2)
    label(MET3, x, max(ys), net)

top.flatten(True)
write(sys.argv[1])
