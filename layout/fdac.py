"""Layout of fdac: the coarse finger row, the fine cell array and the PMOS diodes, switches at the row ends."""

import sys

from primitives import (DIFF, GAP, LI, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, box, contact_row, label,
                        poly_contact, start, strap, strip, tap, via1, via2, write)

start("fdac")

PITCH = 0.8      # met2 and met3 tracks


# local primitives: vias

def to_met3(x, y):
    """Via1 from met1 at (x, y), and a via2 beside it on to met3; returns the met3 x."""
    via1(x, y)
    via2(x + 0.5, y)
    box(MET2, x - 0.16, y - 0.16, x + 0.69, y + 0.16)
    return x + 0.5


def drop(x, y1, y2, width=0.23):
    """Met1 riser from a terminal at y1 to a met2 track at y2, with its via."""
    strap(MET1, x, y1, x, y2, width)
    via1(x, y2)


def riser(x, y1, y2):
    """Met3 from a via2 on met2 at y1 to another at y2."""
    via2(x, y1)
    via2(x, y2)
    strap(MET3, x, min(y1, y2), x, max(y1, y2))


# coarse finger row
# Reference (r) and legs 0 to 3, in W=2.415 L=20 fingers under one cref gate band. Every group's
# centroid is the row's centre: leg 3 holds the middle, leg 2 and the reference each a triplet
# beside it (-2 -1 +3 and -3 +1 +2), and the rest pair off about the centre.

FINGERS = "321032130231r30213230123103231203132r031230123r223rr2321032130r23130213230132103231203r132031230123"
GROUPS = "0123r"
FINGER = 2.415
REFERENCE = 2.31
COLUMN_GAP = 0.5
END_GAP = 1.1        # the band's contact column and the dummies' own poly
X0 = 6.0
YB = 0.97            # bottom of the gate band
BAND = 20.0

columns, x = [], X0
for index in range(2):
    columns.append(("x", x, FINGER))
    x += FINGER + (COLUMN_GAP if index == 0 else END_GAP)
for group in FINGERS:
    width = REFERENCE if group == "r" else FINGER
    columns.append((group, x, width))
    x += width + COLUMN_GAP
x += END_GAP - COLUMN_GAP
for index in range(2):
    columns.append(("x", x, FINGER))
    x += FINGER + COLUMN_GAP
ROW_END = x - COLUMN_GAP

MID_TRACK = {group: YB + BAND + 0.93 + n * PITCH for n, group in enumerate(GROUPS)}
tracks = {("mid", group): [] for group in GROUPS}

for group, x, width in columns:
    box(DIFF, x, YB - 0.29, x + width, YB + BAND + 0.29)
    bottom = contact_row(x, x + width, YB - 0.225)
    top = contact_row(x, x + width, YB + BAND + 0.055)
    middle = round((x + width / 2) / 0.005) * 0.005
    strap(MET1, middle, 0.2, middle, bottom)
    if group == "x":
        box(LI, x + 0.3, YB + BAND + 0.1, x + width - 0.3, YB + BAND + 0.8)
    else:
        drop(middle, top, MID_TRACK[group])
        tracks["mid", group].append(middle)
box(NSDM, X0 - 1.0, YB - 0.415, ROW_END + 1.0, YB + BAND + 0.415)

# gate band on cref, contacted at both ends; each pair of dummies on its own poly, tied to vss
first, last = columns[2][1], columns[-3][1] + columns[-3][2]
box(POLY, first - 0.2, YB, last + 0.2, YB + BAND)
CREF_LEFT = poly_contact(first - 0.68, YB, first - 0.17, YB + BAND)
CREF_RIGHT = poly_contact(last + 0.17, YB, last + 0.68, YB + BAND)
for left, right, outer in ((columns[0][1], columns[1][1] + FINGER, columns[0][1] - 0.68),
                           (columns[-2][1], columns[-1][1] + FINGER, columns[-1][1] + FINGER + 0.17)):
    box(POLY, left - 0.2, YB, right + 0.2, YB + BAND)
    pad = poly_contact(outer, YB, outer + 0.51, YB + BAND)
    strap(MET1, pad, 0.2, pad, YB + 1.0)

# p-tap rows under and over the fingers; the upper one is li only, so the mid risers cross it
tap(X0 - 3.0, 0.0, ROW_END + 3.0, 0.41, "p", metal=True)
TAP_OVER = YB + BAND + 0.56
tap(X0 - 3.0, TAP_OVER, ROW_END + 3.0, TAP_OVER + 0.41, "p")
for x in (X0 - 2.5, ROW_END + 2.5):
    box(MCON, x - 0.085, TAP_OVER + 0.12, x + 0.085, TAP_OVER + 0.29)
    strap(MET1, x, 0.2, x, TAP_OVER + 0.35)
label(MET1, X0 - 2.5, 0.205, "vss")
label(MET1, X0 - 2.5, TAP_OVER + 0.205, "vss")


# self-cascode tops, one strip of W = 4 x finger, L=2 gates for each group
# Mid and drain regions alternate along a strip and gather on two met2 lines over it. The reference's
# drains are cref itself, so they rise straight into the gate strap.

TOPS_TOP = YB + BAND + 14.5
TAP_TOP = TOPS_TOP + 0.9
SW_TRACK = {group: TAP_TOP + 1.2 + n * PITCH for n, group in enumerate("0123")}
COUNT = {group: FINGERS.count(group) for group in GROUPS}

x = first + 3.0
for group in "r0123":
    width = 4 * (REFERENCE if group == "r" else FINGER)
    y = TOPS_TOP - width
    count = COUNT[group]
    regions, _, head = strip(x, y, width, [2.0] * count, "n", contacted=range(1, count), joined=True)
    mids, drains = regions[::2], regions[1::2]
    mid_line = y + 1.5
    left = regions[0] - 1.2
    for rx in mids:
        via1(rx, mid_line)
    strap(MET2, left, mid_line, mids[-1] + 0.16, mid_line)
    riser(left, mid_line, MID_TRACK[group])
    tracks["mid", group].append(left)
    if group == "r":
        for rx in drains:
            box(MET1, rx - 0.115, TOPS_TOP - 0.5, rx + 0.115, head)
    else:
        drain_line = TOPS_TOP - 1.5
        right = regions[-1] + 1.2
        for rx in drains:
            via1(rx, drain_line)
        strap(MET2, drains[0] - 0.16, drain_line, right, drain_line)
        riser(right, drain_line, SW_TRACK[group])
        tracks["sw", group] = [right]
    x += count * 2.0 + (count - 1) * GAP + 0.58 + 3.0
TOPS_END = x - 3.0

# cref strap over every top's gate contacts, fed from both ends of the finger band
HEAD = TOPS_TOP + 0.345
strap(MET1, CREF_LEFT - 0.115, HEAD, CREF_RIGHT + 0.115, HEAD, 0.29)
for x in (CREF_LEFT, CREF_RIGHT):
    strap(MET1, x, YB + BAND - 1.0, x, HEAD)
tap(X0 - 3.0, TAP_TOP, ROW_END + 3.0, TAP_TOP + 0.41, "p", metal=True)
for x in (X0 - 2.5, ROW_END + 2.5):
    strap(MET1, x, TAP_OVER, x, TAP_TOP + 0.2)
label(MET1, ROW_END + 2.5, TAP_TOP + 0.205, "vss")


# coarse switches at the row's end, f3 then f4 from each leg's drain track to vtail
# The inverters and the fold-sink diode share the row; their gate and drain lines run over it.

SWITCH_Y = SW_TRACK["3"] + 1.0
LINE = {net: SWITCH_Y + 2.1 + n * PITCH for n, net in enumerate(("vtail", "f3", "f3b", "f4", "f4b", "vbn"))}
for net in LINE:
    tracks[net] = []


def rise(x, y, net):
    drop(x, y, LINE[net])
    tracks[net].append(x)


x = TOPS_END + 4.0
for group, gate_nets in zip("0123", (("f3b", "f4b"), ("f3", "f4b"), ("f3b", "f4"), ("f3", "f4"))):
    regions, middles, head = strip(x, SWITCH_Y, 0.42, [1.0, 1.0], "n")
    drop(regions[0], SWITCH_Y + 0.2, SW_TRACK[group])
    tracks["sw", group].append(regions[0])
    rise(regions[-1], SWITCH_Y + 0.2, "vtail")
    for middle, net in zip(middles, gate_nets):
        rise(middle, head, net)
    x += 4.5

regions, middles, head = strip(x, SWITCH_Y, 0.42, [1.0, 1.0], "n", contacted=(1,))
strap(MET1, regions[1], TAP_TOP + 0.2, regions[1], SWITCH_Y + 0.3)
rise(regions[0], SWITCH_Y + 0.2, "f3b")
rise(regions[2], SWITCH_Y + 0.2, "f4b")
rise(middles[0], head, "f3")
rise(middles[1], head, "f4")
SWITCHES_END = x + 2.6

# fold-sink gate: diode and cascode
x = TOPS_END - 26.0
(sink_source, sink_drain), (sink_gate,), head = strip(x, SWITCH_Y, 1.64, [20.0], "n")
(cascode_source, cascode_drain), (cascode_gate,), _ = strip(x + 21.08, SWITCH_Y, 2.0, [2.0], "n")
box(NSDM, x - 0.415, SWITCH_Y - 0.125, x + 23.495, SWITCH_Y + 2.125)
strap(MET1, sink_source, TAP_TOP + 0.2, sink_source, SWITCH_Y + 0.5)
strap(MET1, sink_drain, SWITCH_Y + 0.8, cascode_source, SWITCH_Y + 0.8)
rise(sink_gate, head, "vbn")
rise(cascode_drain, SWITCH_Y + 1.0, "vbn")
strap(MET1, cascode_gate, head, cascode_gate, head + 1.2, 0.29)
label(MET1, cascode_gate, head + 1.0, "vcasn")


# fine array
# Eleven lines, each a unit cell (W=7 L=20 strip, its W=28 L=2 top turned across the line) and an
# s cell (five L=20 and an L=2 gate in series on one W=7.9 strip). Unit cells fill lines 1 to 9
# and s cells lines 2 to 8, so the unit leg and every s leg centre on line 5. Dummies, with every
# terminal on vss, close both ends. Tap rows between the lines keep every finger near vss.

YF = SW_TRACK["3"] + 1.0
S_WIDTH = 7.9
LINE_PITCH = S_WIDTH + 1.5
XU = X0 + 0.5
XT = XU + 21.2                 # unit top, gate contact on its left
X_FSUM = XT + 29.0
XS = X_FSUM + 1.3
S_END = XS + 5 * (20.0 + GAP) + 2.0
SPINE = {leg: S_END + 1.2 + n * PITCH for n, leg in enumerate("124")}
FX = SPINE["4"] + 1.5
X_SWITCH_FSUM = FX + 3.8
LEGS = {2: "4", 3: "2", 4: "4", 5: "1", 6: "4", 7: "2", 8: "4"}
SWITCHED = {3: "1", 5: "2", 7: "4"}
X_VNREF = X0 - 1.0

for line in range(11):
    base = YF + line * LINE_PITCH
    tap(X0 - 3.0, base, X_SWITCH_FSUM + 1.5, base + 0.41, "p", metal=True)
    label(MET1, X_SWITCH_FSUM + 1.0, base + 0.205, "vss")
    diffusion_top = base + 0.68 + S_WIDTH
    head = diffusion_top + 0.345
    dummy = line in (0, 10)

    # unit cell
    regions, _, _ = strip(XU, diffusion_top - 7.0, 7.0, [20.0], "n", joined=True)
    strap(MET1, regions[0], base + 0.2, regions[0], base + 2.0)
    bottom = base + 2.37
    box(DIFF, XT, bottom, XT + 28.0, bottom + 2.58)
    box(NSDM, XU - 0.415, base + 0.535, XT + 28.5, diffusion_top + 0.125)
    box(POLY, XT - 0.2, bottom + 0.29, XT + 28.13, bottom + 2.29)
    gate = poly_contact(XT - 0.68, bottom + 0.29, XT - 0.17, bottom + 2.29)
    mid = contact_row(XT, XT + 28.0, bottom + 0.065)
    drain = contact_row(XT, XT + 28.0, bottom + 2.355)
    box(MET1, regions[1] - 0.115, mid - 0.115, XT + 1.0, mid + 0.115)
    strap(MET1, gate, bottom + 1.0, gate, head)
    if dummy:
        strap(MET1, regions[1], base + 0.2, regions[1], base + 2.0)
        box(MET1, XT + 27.0, drain - 0.115, XT + 28.9, drain + 0.115)
        strap(MET1, XT + 28.7, base + 0.2, XT + 28.7, drain)
        strap(MET1, XU - 0.8, head, XT - 0.2, head, 0.29)
        strap(MET1, XU - 0.7, base + 0.2, XU - 0.7, head)
        continue
    box(MET1, XT + 27.0, drain - 0.115, X_FSUM + 0.16, drain + 0.115)
    via1(X_FSUM, drain)

    # s cell
    leg = LEGS.get(line)
    if leg:
        strap(MET1, X_VNREF, head, S_END + 0.2, head, 0.29)
    else:
        strap(MET1, X_VNREF, head, XT + 1.0, head, 0.29)
    via1(X_VNREF, head)
    regions, _, _ = strip(XS, base + 0.68, S_WIDTH, [20.0] * 5 + [2.0], "n", joined=True,
                          contacted=() if leg else (1, 2, 3, 4, 5))
    strap(MET1, regions[0], base + 0.2, regions[0], base + 1.0)
    if leg:
        box(MET1, regions[-1] - 0.115, base + 4.385, SPINE[leg], base + 4.615)
        via1(SPINE[leg], base + 4.5)
    else:
        for region in regions[1:]:
            strap(MET1, region, base + 0.2, region, base + 1.0)
        strap(MET1, XS - 0.9, head, XS, head, 0.29)
        strap(MET1, XS - 0.75, base + 0.2, XS - 0.75, head)

    # fine switch beside its leg's track, drain on fsum
    if line in SWITCHED:
        leg = SWITCHED[line]
        (source, drain), (middle,), switch_head = strip(FX, base + 3.0, 0.42, [2.0], "n")
        box(MET1, SPINE[leg] - 0.16, base + 3.095, source + 0.115, base + 3.325)
        via1(SPINE[leg], base + 3.21)
        box(MET1, drain - 0.115, base + 3.095, X_SWITCH_FSUM + 0.16, base + 3.325)
        via1(X_SWITCH_FSUM, base + 3.21)
        strap(MET1, middle, switch_head, middle, switch_head + 1.5, 0.29)
        label(MET1, middle, switch_head + 1.2, {"1": "f0", "2": "f1", "4": "f2"}[leg])

FINE_TOP = YF + 11 * LINE_PITCH
tap(X0 - 3.0, FINE_TOP, X_SWITCH_FSUM + 1.5, FINE_TOP + 0.41, "p", metal=True)
strap(MET1, X0 - 2.5, TAP_TOP, X0 - 2.5, FINE_TOP + 0.3)
label(MET1, X0 - 2.5, FINE_TOP + 0.205, "vss")

# vnref spine, the s legs' drain spines, fsum over the top
HEAD_OFFSET = 0.68 + S_WIDTH + 0.345
strap(MET2, X_VNREF, YF + LINE_PITCH + HEAD_OFFSET, X_VNREF, YF + 9 * LINE_PITCH + HEAD_OFFSET)
label(MET2, X_VNREF, YF + 5 * LINE_PITCH + HEAD_OFFSET, "vnref")
for leg in "124":
    lines = [line for table in (LEGS, SWITCHED) for line, name in table.items() if name == leg]
    strap(MET2, SPINE[leg], YF + min(lines) * LINE_PITCH + 3.0, SPINE[leg], YF + max(lines) * LINE_PITCH + 4.7)
FSUM_Y = FINE_TOP + 1.5
strap(MET2, X_FSUM, YF + LINE_PITCH + 4.5, X_FSUM, FSUM_Y)
strap(MET2, X_SWITCH_FSUM, YF + 3 * LINE_PITCH + 3.0, X_SWITCH_FSUM, FSUM_Y)


# PMOS diodes and copies in one n-well at vdd, with the f3 and f4 inverters' PMOS
# Each diode shares its strip with its cascode where the widths agree; the vtail diode and its
# copy are W=4 under W=2 cascodes, so those pairs are two strips joined on met1.

XP = X_SWITCH_FSUM + 5.0
YP_TAP = LINE["vbn"] + 1.5
YP = YP_TAP + 0.91
PMOS_LINE = {net: YP + 5.6 + n * PITCH
             for n, net in enumerate(("vcasp", "fsum", "vtail", "cref", "kick", "f3", "f4", "f3b", "f4b", "vbn"))}
pmos_tracks = {net: [] for net in PMOS_LINE}


def lift(x, y, net):
    drop(x, y, PMOS_LINE[net])
    pmos_tracks[net].append(x)


x = XP
regions, middles, head = strip(x, YP, 1.0, [1.0, 1.0], "p", contacted=(1,))
strap(MET1, regions[1], YP_TAP + 0.2, regions[1], YP + 0.5)
lift(regions[0], YP + 0.5, "f3b")
lift(regions[2], YP + 0.5, "f4b")
lift(middles[0], head, "f3")
lift(middles[1], head, "f4")
x += 2.0 + GAP + 0.58 + 1.5

for width, lengths, gates, drain in ((1.0, [10.0], ("kick",), "cref"),
                                     (2.0, [8.0, 2.0], ("fsum", "vcasp"), "fsum"),
                                     (2.0, [20.0, 2.0], ("fsum", "vcasp"), "cref")):
    regions, middles, head = strip(x, YP, width, lengths, "p")
    strap(MET1, regions[0], YP_TAP + 0.2, regions[0], YP + 0.5)
    lift(regions[-1], YP + 0.5, drain)
    for middle, net in zip(middles, gates):
        lift(middle, head, net)
    x += sum(lengths) + GAP * (len(lengths) - 1) + 0.58 + 1.5

for drain in ("vtail", "vbn"):
    (source, inner), (middle,), head = strip(x, YP, 4.0, [20.0], "p")
    strap(MET1, source, YP_TAP + 0.2, source, YP + 0.5)
    lift(middle, head, "vtail")
    x += 20.58 + 1.0
    (cascode_source, cascode_drain), (cascode_gate,), cascode_head = strip(x, YP, 2.0, [2.0], "p")
    box(MET1, inner - 0.115, YP + 0.885, cascode_source + 0.115, YP + 1.115)
    lift(cascode_drain, YP + 0.5, drain)
    lift(cascode_gate, cascode_head, "vcasp")
    x += 2.58 + 1.5
XP_END = x - 1.5

box(NWELL, XP - 1.2, YP_TAP - 0.5, XP_END + 0.6, YP + 4.9)
tap(XP - 0.8, YP_TAP, XP_END + 0.2, YP_TAP + 0.41, "n", metal=True)
label(MET1, XP - 0.5, YP_TAP + 0.205, "vdd")
for net in ("vcasp", "kick"):
    label(MET2, pmos_tracks[net][0], PMOS_LINE[net], net)

# risers from the PMOS lines to the switch row's lines and to the cref strap
x = SWITCHES_END + 1.0
for net in ("vtail", "f3", "f3b", "f4", "f4b", "vbn"):
    riser(x, LINE[net], PMOS_LINE[net])
    tracks[net].append(x)
    pmos_tracks[net].append(x)
    x += 0.9
CREF_X = to_met3(x - 0.5, HEAD)
riser(CREF_X, HEAD, PMOS_LINE["cref"])
pmos_tracks["cref"].append(CREF_X)
for net in ("vtail", "vbn", "f3", "f4"):
    label(MET2, tracks[net][0], LINE[net], net)

# fsum from the fine array over to the PMOS diode
X_FSUM_RISER = XP - 0.6
strap(MET2, X_FSUM - 0.16, FSUM_Y, X_FSUM_RISER, FSUM_Y)
riser(X_FSUM_RISER, FSUM_Y, PMOS_LINE["fsum"])
pmos_tracks["fsum"].append(X_FSUM_RISER)
for net, xs in pmos_tracks.items():
    strap(MET2, min(xs) - 0.3, PMOS_LINE[net], max(xs) + 0.3, PMOS_LINE[net])


def draw_tracks():
    for key, xs in tracks.items():
        if key in LINE:
            y = LINE[key]
        else:
            y = (MID_TRACK if key[0] == "mid" else SW_TRACK)[key[1]]
        strap(MET2, min(xs) - 0.3, y, max(xs) + 0.3, y)


draw_tracks()
write(sys.argv[1])
