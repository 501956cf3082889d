"""Layout of sf_buf: the lvt follower in its own n-well at out, the 4 nA source in the vdd well."""

import sys

from primitives import MET1, NWELL, box, label, layout, mos, start, strap, tap, write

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

# current source, four W=2 L=20 units in a column
# n-tap strips on both sides keep every unit within the latch-up distance of a tap.
PITCH = 3.6
Y0 = 7.0
units = [mos(2.0, Y0 + k * PITCH, 2, 20, "p") for k in range(4)]
b_s, b_d, b_g, _ = units[0]
column_top = Y0 + 3 * PITCH + 2
ring_top = column_top + 1.0
box(NWELL, 0.6, Y0 - 0.8, 23.4, ring_top + 0.6)
tap(1.0, Y0, 1.41, ring_top, "n", metal=True)
tap(22.6, Y0, 23.01, ring_top, "n", metal=True)
tap(1.0, ring_top, 23.01, ring_top + 0.41, "n", metal=True)
label(MET1, 12.0, ring_top + 0.205, "vdd")

# sources to the left tap, drains and gates up the column
for k in range(4):
    box(MET1, 1.0, Y0 + k * PITCH + 0.6, b_s + 0.1, Y0 + k * PITCH + 1.4)
strap(MET1, b_d, Y0, b_d, column_top)
strap(MET1, b_g, units[0][3], b_g, units[-1][3], 0.29)
label(MET1, b_g, units[-1][3], "vbuf")

# out: the source column's drains to the follower's source
strap(MET1, b_d, 5.2, b_d, Y0)
strap(MET1, f_s - 0.1, 5.2, b_d + 0.115, 5.2, 0.4)
strap(MET1, f_s, 3.7, f_s, 5.4, 0.23)

write(sys.argv[1])
