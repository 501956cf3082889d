"""Layout of bpf_core: four bulk-driven OTA slices over an eight-unit MIM array."""

import sys

from primitives import (GRID, MET1, MET2, MET3, MET4, NWELL, Tracks, box, label, mim, mos, mcon, start, strap, tap,
                        via1, via2, via3, write)

start("bpf_core")


# OTA slice

SLICE = 46.0
PITCH = 0.8

# rows, bottom up
Y_VSS = 0.5          # p-tap row and vss bus under the NMOS row
Y_NMOS = 1.5
Y_C = 5.4            # channel C, over the NMOS row
Y_RING_LOW = 10.6    # p-tap row under the input wells
Y_INPUT = 11.69
Y_RING_HIGH = 22.7
Y_B = 23.9           # channel B, between the input wells and the PMOS row
Y_VDD_TAP = 31.9
Y_PMOS = 32.81
Y_A = 37.1           # channel A, over the PMOS row
Y_TAIL = 41.0        # column of tail units, over channel A
TAIL_PITCH = 5.2

# met2 tracks of each channel, bottom up
CHANNELS = ((Y_C, ("vcasn", "vbn", "vbnq", "foldp", "foldn", "mirror_c", "out")),
            (Y_B, ("in", "vcm", "bp", "lp", "source", "mirror_b", "loadd", "loado",
                   "ntail", "vdd")),
            (Y_A, ("vcasp", "mirror_a", "vtail", "vtailq")))
SHARED = ("vcasn", "vbn", "vbnq", "in", "vcm", "bp", "lp", "vdd", "vcasp", "vtail", "vtailq")

# each track is drawn at the end, across every via placed on it
tracks = Tracks()
for base, names in CHANNELS:
    for n, shared in enumerate(names):
        if shared in SHARED:
            tracks[shared] = (base + n * PITCH, [])
drop, land, draw_tracks = tracks.drop, tracks.land, tracks.draw


def ota(x0, name, inp, inn, out, tail, sink):
    for base, names in CHANNELS:
        for n, local in enumerate(names):
            if local not in SHARED:
                tracks[f"{name}/{local}"] = (base + n * PITCH, [])

    def net(local):
        return f"{name}/{local}"

    # tail, five W=4 L=20 units in a column over channel A; sources left, drains right
    # Tap strips on both sides of the column and a row over it keep every unit within the latch-up distance.
    units = [mos(x0 + 2.0, Y_TAIL + k * TAIL_PITCH, 4, 20, "p") for k in range(5)]
    t_s, t_d, t_g, _ = units[0]
    tail_top = Y_TAIL + 5 * TAIL_PITCH
    strap(MET1, t_s, Y_TAIL, t_s, tail_top + 0.2)
    strap(MET1, t_d, Y_TAIL, t_d, Y_TAIL + 4 * TAIL_PITCH + 4)
    strap(MET1, t_g, Y_TAIL, t_g, units[-1][3], 0.29)
    tap(x0 + 1.0, Y_TAIL, x0 + 1.41, tail_top, "n", metal=True)
    tap(x0 + 22.6, Y_TAIL, x0 + 23.01, tail_top, "n", metal=True)
    tap(x0 + 1.0, tail_top, x0 + 23.01, tail_top + 0.41, "n", metal=True)
    label(MET1, x0 + 12.0, tail_top + 0.205, "vdd")

    # rest of the PMOS row in the vdd well
    tc_s, tc_d, tc_g, tc_head = mos(x0 + 11.08, Y_PMOS, 2, 2, "p")
    ldc_s, ldc_d, ldc_g, ldc_head = mos(x0 + 14.66, Y_PMOS, 2, 2, "p")
    ld_s, ld_d, ld_g, ld_head = mos(x0 + 18.24, Y_PMOS, 3, 10, "p")
    lo_s, lo_d, lo_g, lo_head = mos(x0 + 29.82, Y_PMOS, 3, 10, "p")
    loc_s, loc_d, loc_g, loc_head = mos(x0 + 41.4, Y_PMOS, 2, 2, "p")

    # PMOS gates to channel A; the tail's gate strap comes down from its column
    drop(t_g, Y_TAIL, tail, 0.29)
    for gate, head in ((tc_g, tc_head), (ldc_g, ldc_head), (loc_g, loc_head)):
        drop(gate, head, "vcasp", 0.29)
    drop(ld_g, ld_head, net("mirror_a"), 0.29)
    drop(lo_g, lo_head, net("mirror_a"), 0.29)

    # PMOS sources and drains down to channel B, vdd sources through the well tap
    strap_end = Y_PMOS + 0.1
    for pin in (ld_s, lo_s):
        drop(pin, strap_end, "vdd")
        mcon(pin, Y_VDD_TAP + 0.205)
    drop(t_s, Y_TAIL, "vdd")
    mcon(t_s, Y_VDD_TAP + 0.205)
    label(MET1, t_s, Y_VDD_TAP + 0.205, "vdd")
    drop(t_d, Y_TAIL, net("ntail"))
    drop(tc_s, strap_end, net("ntail"))
    drop(tc_d, strap_end, net("source"))
    drop(ldc_s, strap_end, net("loadd"))
    drop(ld_d, strap_end, net("loadd"))
    drop(ldc_d, strap_end, net("mirror_b"))
    drop(lo_d, strap_end, net("loado"))
    drop(loc_s, strap_end, net("loado"))
    drop(loc_d, strap_end, out)

    # input pair, each device in its own well with its own n-tap; gates to the ring
    pins = []
    for well_x, bulk in ((x0 + 19.5, inp), (x0 + 23.76, inn)):
        box(NWELL, well_x, Y_INPUT - 0.18, well_x + 2.85, Y_INPUT + 10.18)
        tap_x = well_x + 0.18
        tap(tap_x, Y_INPUT, tap_x + 0.41, Y_INPUT + 10, "n", metal=True)
        drop(tap_x + 0.205, Y_INPUT + 9, bulk)
        label(MET1, tap_x + 0.205, Y_INPUT + 5, bulk)
        s, d, g, head = mos(well_x + 1.38, Y_INPUT, 10, 1, "p")
        strap(MET1, g, head, g, Y_RING_HIGH + 0.35, 0.29)
        mcon(g, Y_RING_HIGH + 0.205)
        pins.append((s, d))
    (p_s, p_d), (n_s, n_d) = pins
    drop(p_s, Y_INPUT + 9, net("source"))
    drop(n_s, Y_INPUT + 9, net("source"))
    label(MET1, p_s, Y_INPUT + 5, net("source"))
    drop(p_d, Y_INPUT + 1, net("foldp"))
    drop(n_d, Y_INPUT + 1, net("foldn"))

    # p-tap ring around the input wells; its lower row runs the full width
    ring_left, ring_right = x0 + 18.59, x0 + 27.52
    tap(ring_left, Y_RING_HIGH, ring_right, Y_RING_HIGH + 0.41, "p")
    for column in (ring_left, x0 + 22.85, ring_right - 0.41):
        tap(column, Y_RING_LOW + 0.41, column + 0.41, Y_RING_HIGH, "p")

    # NMOS row over the vss tap row
    cp_s, cp_d, cp_g, cp_head = mos(x0 + 7.5, Y_NMOS, 2, 2, "n")
    sp_s, sp_d, sp_g, sp_head = mos(x0 + 11.08, Y_NMOS, 3, 10, "n")
    sn_s, sn_d, sn_g, sn_head = mos(x0 + 22.66, Y_NMOS, 3, 10, "n")
    cn_s, cn_d, cn_g, cn_head = mos(x0 + 34.24, Y_NMOS, 2, 2, "n")

    drop(cp_g, cp_head, "vcasn", 0.29)
    drop(cn_g, cn_head, "vcasn", 0.29)
    drop(sp_g, sp_head, sink, 0.29)
    drop(sn_g, sn_head, sink, 0.29)

    strap_end = Y_NMOS + 0.5
    drop(cp_s, strap_end, net("foldp"))
    drop(sp_d, strap_end, net("foldp"))
    drop(sn_d, strap_end, net("foldn"))
    drop(cn_s, strap_end, net("foldn"))
    drop(cp_d, strap_end, net("mirror_c"))
    drop(cn_d, strap_end, net("out"))

    # fold sink sources tie the vss bus to the lower ring row
    for pin in (sp_s, sn_s):
        strap(MET1, pin, Y_VSS, pin, Y_RING_LOW + 0.35)
        mcon(pin, Y_RING_LOW + 0.205)

    # mirror and output between channels on met3
    mirror_x = x0 + 12.0
    strap(MET3, mirror_x, tracks[net("mirror_c")][0], mirror_x, tracks[net("mirror_a")][0])
    for local in ("mirror_c", "mirror_b", "mirror_a"):
        land(mirror_x, net(local))
    out_x = x0 + 38.0
    strap(MET3, out_x, tracks[net("out")][0], out_x, tracks[out][0])
    land(out_x, net("out"))
    land(out_x, out)

    # port labels on the gate straps
    label(MET1, t_g, Y_TAIL - 1.0, tail)
    label(MET1, tc_g, tc_head + 1.0, "vcasp")
    label(MET1, sp_g, sp_head + 0.5, sink)
    label(MET1, cp_g, cp_head + 0.5, "vcasn")


# OTA row, left to right; OTA2 and OTA4 set f0 together, so they sit side by side
for index, (name, inp, inn, out, tail, sink) in enumerate((
        ("xota1", "in", "vcm", "bp", "vtail", "vbn"),
        ("xota2", "bp", "vcm", "lp", "vtail", "vbn"),
        ("xota4", "vcm", "lp", "bp", "vtail", "vbn"),
        ("xota3", "vcm", "bp", "bp", "vtailq", "vbnq"))):
    ota(index * SLICE, name, inp, inn, out, tail, sink)
row_right = 4 * SLICE

# vdd well and its tap row, vss tap row, lower ring row
box(NWELL, 0.6, Y_VDD_TAP - 0.18, row_right - 0.6, Y_TAIL + 5 * TAIL_PITCH + 0.59)
tap(0.8, Y_VDD_TAP, row_right - 0.8, Y_VDD_TAP + 0.41, "n")
tap(0.5, Y_VSS, row_right - 0.5, Y_VSS + 0.41, "p", metal=True)
tap(0.5, Y_RING_LOW, row_right - 0.5, Y_RING_LOW + 0.41, "p")
label(MET1, 1.0, Y_VSS + 0.205, "vss")


# capacitor array, C1 C2 C1 C2 over C2 C1 C2 C1 so that a gradient cancels in Cbp/Clp
C1 = (22.36, 22.265)
C2 = (22.36, 22.36)
GAP = 3.0
ARRAY_X = 40.0
UPPER_ROW = -4.5                       # top edge of the upper row
LOWER_ROW = UPPER_ROW - 22.36 - GAP    # top edge of the lower row
BP_BUS = -2.5
LP_BUS = LOWER_ROW - 22.36 - 2.0
BP_RISER = 60.0
LP_RISER = 36.5


def column_x(column):
    return ARRAY_X + column * (22.36 + GAP)


units = {}
for column in range(4):
    x = column_x(column)
    for row, top_edge, size in (("upper", UPPER_ROW, C1 if column % 2 == 0 else C2),
                                ("lower", LOWER_ROW, C2 if column % 2 == 0 else C1)):
        mim(x, top_edge - size[1], *size)
        units[row, column] = (x, top_edge - size[1], top_edge)
array_right = ARRAY_X + 4 * 22.36 + 3 * GAP

# bottom plates: one met3 sheet, tied to the vss bus by two narrow straps in the column
# gaps. The straps are 0.3 wide to stay 1.34 from capm, and the sheet stops at the
# array's edge so that the bp bus above it does not load bp with more plate area than lp.
box(MET3, ARRAY_X - 0.14, LOWER_ROW - 22.36 - 0.14, array_right + 0.14, UPPER_ROW + 0.14)
for column in (1, 3):
    x, y = ARRAY_X + column * (22.36 + GAP) - GAP / 2, Y_VSS + 0.205
    strap(MET3, x, UPPER_ROW, x, y, 0.3)
    via2(x, y)
    via1(x - 0.6, y)
    box(MET2, x - 0.76, y - 0.185, x, y + 0.185)

# top plate buses, bp above the array and lp below, with their risers to channel B
# The right half (C1c, C1d, C2c, C2d) has its own short buses on the same lines, bp2 and lp2, so that a
# half-C channel that ties them to vss keeps no strapped-out wiring on bp or lp.
right_gap = column_x(3) + 22.36 + GAP / 2
left_gap = column_x(3) - GAP / 2
strap(MET4, ARRAY_X + 10.0, BP_BUS, column_x(1) + 22.36 + GAP / 2 + 0.5, BP_BUS)
strap(MET4, LP_RISER - 0.5, LP_BUS, column_x(1) - GAP / 2 + 0.5, LP_BUS)
strap(MET4, column_x(2) + 11.18 - 0.5, BP_BUS, right_gap + 0.5, BP_BUS)
strap(MET4, column_x(2) + 11.18 - 0.5, LP_BUS, left_gap + 0.5, LP_BUS)
label(MET4, right_gap, BP_BUS, "bp2")
label(MET4, left_gap, LP_BUS, "lp2")
for x, bus_y, net in ((BP_RISER, BP_BUS, "bp"), (LP_RISER, LP_BUS, "lp")):
    y = tracks[net][0]
    strap(MET4, x, bus_y, x, y + 1.1)
    land(x, net)
    strap(MET3, x, y, x, y + 0.9)
    via3(x, y + 0.9)
    label(MET4, x, bus_y, net)


# top plate straps
def strap_up(row, column):
    """Straight up from the top edge to the bp bus."""
    x, bottom, top_edge = units[row, column]
    strap(MET4, x + 11.18, top_edge, x + 11.18, BP_BUS)


def strap_down(row, column):
    """Straight down from the bottom edge to the lp bus."""
    x, bottom, top_edge = units[row, column]
    strap(MET4, x + 11.18, LP_BUS, x + 11.18, bottom)


def strap_side(row, column, side, bus_y):
    """Out of one side into the column gap, then along the gap to a bus."""
    x, bottom, top_edge = units[row, column]
    middle = round((bottom + top_edge) / 2 / GRID) * GRID
    if side == "left":
        edge, gap_x, corner = x, x - GAP / 2, x - GAP / 2 - 0.5
    else:
        edge, gap_x, corner = x + 22.36, x + 22.36 + GAP / 2, x + 22.36 + GAP / 2 + 0.5
    strap(MET4, edge, middle, corner, middle)
    strap(MET4, gap_x, middle, gap_x, bus_y)


strap_up("upper", 0)                        # C1a
strap_side("lower", 1, "right", BP_BUS)     # C1b
strap_up("upper", 2)                        # C1c
strap_side("lower", 3, "right", BP_BUS)     # C1d
strap_side("upper", 1, "left", LP_BUS)      # C2a
strap_down("lower", 0)                      # C2b
strap_side("upper", 3, "left", LP_BUS)      # C2c
strap_down("lower", 2)                      # C2d

draw_tracks()
write(sys.argv[1])
