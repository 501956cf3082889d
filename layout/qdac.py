"""Layout of qdac: nine self-cascoded NMOS cells in one row, switches and inverters at its end, PMOS copies above."""

import sys

from primitives import MET1, MET2, NWELL, Tracks, box, label, mcon, mos, start, strap, tap, via1, write

start("qdac")


# rows and channels, bottom up
Y_LOW = 0.5          # channel C, leg drains to the switches
Y_PTAP = 3.6
Y_N = 4.41           # NMOS row
Y_MID = Y_N + 5.0    # mid-node strap inside each cell
Y_B = 16.0           # channel B, between the rows
Y_P = 24.6           # PMOS row, gates below it
Y_NTAP = Y_P + 4.4
PITCH = 0.8

tracks = Tracks()
for base, names in ((Y_LOW, ("qdlsw", "qcsw", "qbsw", "vtailq_low")),
                    (Y_B, ("q0b", "q1b", "q2b", "vtailq", "vbnq", "qinx", "qdc5", "qsx", "vcasp", "vtail"))):
    for n, name in enumerate(names):
        tracks[name] = (round(base + n * PITCH, 3), [])


drop = tracks.drop


def to_ptap(x):
    strap(MET1, x, Y_N + 0.2, x, Y_PTAP + 0.06)
    mcon(x, Y_PTAP + 0.205)


def to_ntap(x, top):
    strap(MET1, x, top - 0.2, x, Y_NTAP + 0.3)


# NMOS cells
# A cell is one diffusion holding the W=10 L=20 bottom device and the four W=10 L=2 fingers of its cascode.
# Its contact columns are vss, mid, drain, mid, drain, mid from the left.
CELL_X = 1.0
CELL_PITCH = 30.5    # diffusion gap 0.8, so that the nsdm edges keep 0.38 apart
FINGER_PITCH = 2.28

# symmetric about the row's centre, so a linear gradient cancels in the diode and in legs a and c; the single
# cells b and l sit either side of the middle diode cell
ORDER = ("dummy", "diode", "a", "c", "b", "diode", "l", "c", "a", "diode", "dummy")
LEG_TRACK = {"a": "vtailq_low", "b": "qbsw", "c": "qcsw", "l": "qdlsw"}


def cell(x, role):
    bottom = mos(x, Y_N, 10, 20, "n")
    fingers = [mos(x + 20.28 + k * FINGER_PITCH, Y_N, 10, 2, "n") for k in range(4)]
    columns = [bottom[0], bottom[1]] + [finger[1] for finger in fingers]
    head = bottom[3]
    right = x + 20.28 + 3 * FINGER_PITCH + 2.29
    to_ptap(columns[0])

    if role == "dummy":
        strap(MET1, x - 0.29, head, right, head, 0.29)
        for column in columns:
            strap(MET1, column, Y_N + 9.8, column, head)
        return

    for column in columns[1::2]:
        via1(column, Y_MID)
    strap(MET2, columns[1], Y_MID, columns[5], Y_MID)
    for column in (columns[2], columns[4]):
        if role == "diode":
            strap(MET1, column, Y_N + 9.8, column, head)
        else:
            drop(column, Y_N + 0.2, LEG_TRACK[role])


for index, role in enumerate(ORDER):
    cell(CELL_X + index * CELL_PITCH, role)

# every cell gate on qin, the dummies' on their own vss straps
Y_GATE = Y_N + 10.345
QIN_LEFT = CELL_X + CELL_PITCH - 0.29
QIN_RIGHT = CELL_X + (len(ORDER) - 2) * CELL_PITCH + 29.41
strap(MET1, QIN_LEFT, Y_GATE, QIN_RIGHT, Y_GATE, 0.29)
label(MET1, QIN_LEFT + 1.0, Y_GATE, "qin")
label(MET1, CELL_X - 0.14, Y_PTAP + 0.205, "vss")
row_right = CELL_X + (len(ORDER) - 1) * CELL_PITCH + 29.41


# switches, inverters and the vbnq sink chain at the row's end
END = row_right
RISER_X = END + 1.2
strap(MET1, RISER_X, tracks["vtailq_low"][0], RISER_X, tracks["vtailq"][0])
for track in ("vtailq_low", "vtailq"):
    via1(RISER_X, tracks[track][0])
    tracks[track][1].append(RISER_X)

switch_b = mos(END + 2.7, Y_N, 0.42, 1, "n")
switch_c = mos(END + 5.2, Y_N, 0.42, 1, "n")
switch_la = mos(END + 7.7, Y_N, 0.42, 1, "n")
switch_lb = mos(END + 8.98, Y_N, 0.42, 1, "n")    # shares qdlx with the one before
box(MET1, switch_la[1] - 0.115, Y_N - 0.2, switch_la[1] + 0.115, Y_N + 0.355)
for switch, source_track, gate_track in ((switch_b, "qbsw", "q0b"), (switch_c, "qcsw", "q1b"),
                                         (switch_la, "qdlsw", "q0b")):
    drop(switch[0], Y_N + 0.2, source_track)
    drop(switch[2], switch[3], gate_track, 0.29)
for switch in (switch_b, switch_c, switch_lb):
    drop(switch[1], Y_N + 0.2, "vtailq_low")
drop(switch_lb[2], switch_lb[3], "q1b", 0.29)

# inverters, each PMOS straight over its NMOS so that gate and drain straps run up together
INVERTERS = (END + 12.2, END + 15.2, END + 18.2)
for x, bit, complement in zip(INVERTERS, ("q0", "q1", "q2"), ("q0b", "q1b", "q2b")):
    n_source, n_drain, n_gate, n_head = mos(x, Y_N, 0.42, 1, "n")
    p_source, p_drain, p_gate, p_head = mos(x, Y_P, 1, 1, "p", gate="bottom")
    to_ptap(n_source)
    to_ntap(p_source, Y_P + 1)
    strap(MET1, n_gate, n_head, p_gate, p_head, 0.29)
    strap(MET1, n_drain, Y_N + 0.2, p_drain, Y_P + 0.8)
    via1(n_drain, tracks[complement][0])
    tracks[complement][1].append(n_drain)
    label(MET1, n_gate, Y_N + 8.0, bit)

SINK_X = END + 21.2
sink_source, sink_drain, sink_gate, sink_head = mos(SINK_X, Y_N, 1.64, 20, "n")
casc_source, casc_drain, casc_gate, casc_head = mos(SINK_X + 21.38, Y_N, 2, 2, "n")
to_ptap(sink_source)
box(MET1, sink_drain - 0.115, Y_N + 0.5, casc_source + 0.115, Y_N + 1.2)
drop(sink_gate, sink_head, "vbnq", 0.29)
drop(casc_drain, Y_N + 0.2, "vbnq")
strap(MET1, casc_gate, casc_head, casc_gate, casc_head + 2.0, 0.29)
label(MET1, casc_gate, casc_head + 1.5, "vcasn")
row_right = SINK_X + 21.38 + 2.29

tap(0.4, Y_PTAP, row_right + 0.4, Y_PTAP + 0.41, "p")


# PMOS row in one vdd well
# qin's two units at the ends and the vtailq diode's five stacks between them, the switched one in the middle,
# so the four always-on units, the fifth and the tail copy share one centre
PMOS = [("kick", 1, 10), ("qincasc", 2, 2), ("qin1", 4, 20)]
for k in (1, 2, 5, 3, 4):
    PMOS += [(f"qdiode{k}", 4, 19.5), (f"qdcasc{k}", 2, 2)]
PMOS += [("qin2", 4, 20), ("qscopy", 4, 20), ("qsccasc", 2, 2), ("qd5sw", 1, 1)]
P_LEFT = END - sum(length + 1.38 for _, _, length in PMOS)

pmos = {}
x = P_LEFT
for name, width, length in PMOS:
    pmos[name] = mos(x, Y_P, width, length, "p", gate="bottom") + (width,)
    x += length + 1.38

# sources at vdd go up into the tap row; the rest go down to channel B or, for qin, to the cells' gate strap
for name in ("kick", "qin1", "qin2", "qscopy") + tuple(f"qdiode{k}" for k in range(1, 6)):
    source, _, _, _, width = pmos[name]
    to_ntap(source, Y_P + width)
for name in ("kick", "qincasc"):
    drain = pmos[name][1]
    strap(MET1, drain, Y_P + 0.2, drain, Y_GATE)

# each diode unit's drain joins its own cascode beside it
for k in range(1, 6):
    drain, source = pmos[f"qdiode{k}"][1], pmos[f"qdcasc{k}"][0]
    box(MET1, drain - 0.115, Y_P + 0.5, source + 0.115, Y_P + 1.2)

CONNECTIONS = [("qincasc", "qinx", None, "vcasp"), ("qin1", None, "qinx", "vtail"), ("qin2", None, "qinx", "vtail"),
               ("qscopy", None, "qsx", "vtailq"), ("qsccasc", "qsx", "vbnq", "vcasp"),
               ("qd5sw", "qdc5", "vtailq", "q2b")]
for k in range(1, 6):
    CONNECTIONS += [(f"qdiode{k}", None, None, "vtailq"), (f"qdcasc{k}", None, "qdc5" if k == 5 else "vtailq", "vcasp")]
for name, source, drain, gate in CONNECTIONS:
    s, d, g, head, _ = pmos[name]
    if source:
        drop(s, Y_P + 0.2, source)
    if drain:
        drop(d, Y_P + 0.2, drain)
    drop(g, head, gate, 0.29)

kick_gate, kick_head = pmos["kick"][2], pmos["kick"][3]
strap(MET1, kick_gate, kick_head, kick_gate, kick_head - 1.5, 0.29)
label(MET1, kick_gate, kick_head - 1.2, "kick")

well_right = INVERTERS[-1] + 1.29 + 0.6
box(NWELL, P_LEFT - 1.0, Y_P - 1.0, well_right, Y_NTAP + 0.41 + 0.4)
tap(P_LEFT - 0.6, Y_NTAP, well_right - 0.4, Y_NTAP + 0.41, "n", metal=True)
label(MET1, P_LEFT, Y_NTAP + 0.205, "vdd")


# tracks and their labels
tracks.draw()
for name in ("vtail", "vcasp", "vtailq", "vbnq"):
    y, xs = tracks[name]
    label(MET2, xs[0], y, name)

write(sys.argv[1])
