"""Layout of sf_buf: the lvt follower in its own n-well at out, the source's three units in the vdd well."""

import sys

from primitives import MET1, NWELL, PSDM, box, label, layout, mos, start, strap, tap, write

start("sf_buf")
LVTN = layout.layer(125, 44)

# vss tap row along the bottom
tap(0.5, 0.5, 24.5, 0.91, "p", metal=True)
label(MET1, 1.0, 0.705, "vss")

# follower, its well on out
# The gate contact sits below the diffusion, so in lands beside the vss row and out beside the source.
x, y, w, l = 4.0, 3.0, 1, 8
f_s, f_d, f_g, f_head = mos(x, y, w, l, "p", gate="bottom")
box(LVTN, x - 0.18, y - 0.18, x + l + 0.18, y + w + 0.18)
box(NWELL, 2.62, 2.0, 12.6, 4.4)
tap(2.8, 3.0, 3.21, 4.0, "n", metal=True)
box(MET1, 2.8, 3.3, f_s + 0.1, 3.7)
label(MET1, 3.0, 3.5, "out")
strap(MET1, f_d, 0.705, f_d, y + 0.5)
strap(MET1, f_g, 1.5, f_g, f_head, 0.29)
label(MET1, f_g, 1.6, "in")

# current source, three W=4 L=20 units in a column
# The lower two face each other and share one gate contact row, which saves a row's height. The well
# comes down to just over 1.27 um from the follower's, the n-well spacing between two nets.
W, L = 4, 20
Y0 = 5.9
SHARED = W + 0.69
rows = [Y0, Y0 + SHARED, Y0 + SHARED + W + 0.6]
units = [mos(2.0, rows[0], W, L, "p"), mos(2.0, rows[1], W, L, "p", gate="bottom"), mos(2.0, rows[2], W, L, "p")]
b_s, b_d, b_g, _ = units[0]

# The two bare edges are 0.6 um apart, so one implant box spans them to avoid a psdm gap under 0.38 um.
box(PSDM, 1.585, rows[1] + W, 22.415, rows[2])

column_top = rows[2] + W
ring_top = column_top + 1.0
box(NWELL, 0.6, Y0 - 0.18, 23.4, ring_top + 0.6)
tap(1.0, Y0, 1.41, ring_top, "n", metal=True)
tap(22.6, Y0, 23.01, ring_top, "n", metal=True)
tap(1.0, ring_top, 23.01, ring_top + 0.41, "n", metal=True)
label(MET1, 12.0, ring_top + 0.205, "vdd")

# sources to the left tap, drains and gates up the column
for row in rows:
    box(MET1, 1.0, row + 0.6, b_s + 0.1, row + W - 0.6)
strap(MET1, b_d, Y0, b_d, column_top)
strap(MET1, b_g, units[0][3], b_g, units[2][3], 0.29)
label(MET1, b_g, units[2][3], "vbias")

# out: the source column's drains to the follower's source
strap(MET1, b_d, 5.2, b_d, Y0)
strap(MET1, f_s - 0.1, 5.2, b_d + 0.115, 5.2, 0.4)
strap(MET1, f_s, 3.7, f_s, 5.4, 0.23)

write(sys.argv[1])
