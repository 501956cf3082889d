"""Layout of slice_kick: the kick capacitor over the sense unit and its well, a p-tap row at vss."""

import sys

from primitives import (MET1, MET3, MET4, NWELL, box, label, mim, mos, start, strap, tap, via1, via2, via3,
                        write)

start("slice_kick")

# vss tap row along the bottom
tap(0.5, 0.5, 33.5, 0.91, "p", metal=True)
label(MET1, 1.0, 0.705, "vss")

# sense units in the vdd well, a tap row under and over them
# Each unit keeps its gate contact on top, so the rows stack on a plain pitch with no shared implant.
SENSE_UNITS = 1
Y_NTAP = 1.8
PITCH = 3.2
rows = [Y_NTAP + 1.01 + index * PITCH for index in range(SENSE_UNITS)]
y_top_tap = rows[-1] + 3.0
box(NWELL, 1.3, Y_NTAP - 0.2, 22.7, y_top_tap + 0.61)
tap(1.71, Y_NTAP, 22.29, Y_NTAP + 0.41, "n", metal=True)
tap(1.71, y_top_tap, 22.29, y_top_tap + 0.41, "n", metal=True)
label(MET1, 12.0, Y_NTAP + 0.205, "vdd")
units = [mos(2.0, row, 2, 20, "p") for row in rows]
source, drain, gate, _ = units[0]

# sources to both taps, drains and gates up the column
strap(MET1, source, Y_NTAP, source, y_top_tap + 0.41)
if SENSE_UNITS > 1:
    strap(MET1, drain, rows[0] + 1.0, drain, rows[-1] + 1.0)
    strap(MET1, gate, units[0][3], gate, units[-1][3], 0.29)
label(MET1, gate, units[0][3], "vbuf")

# kick capacitor over the units
# The bottom plate reaches down over the p-tap row, where its vias to vss stay clear of capm.
mim(1.0, 1.5, 32, 32)
box(MET3, 0.86, 0.5, 33.14, 33.64)
for x in (2.0, 12.0, 22.0, 32.0):
    via1(x, 0.705)
    via2(x, 0.705)
label(MET4, 17.0, 17.5, "kick")

# drains to the top plate
# The via stack keeps 1.2 um of met3 spacing from the bottom plate, which the kit's capm.2b_a asks for.
X_STACK = 34.8
Y_KICK = rows[0] + 1.0
strap(MET1, drain, Y_KICK, X_STACK, Y_KICK)
via1(X_STACK, Y_KICK)
via2(X_STACK, Y_KICK)
via3(X_STACK, Y_KICK)
box(MET3, X_STACK - 0.3, Y_KICK - 0.3, X_STACK + 0.3, Y_KICK + 0.3)
strap(MET4, 32.0, Y_KICK, X_STACK + 0.3, Y_KICK)

write(sys.argv[1])
