# Scaled copies by series stacks or narrow PMOS

## Symptom

The first bias bench run at typical gave a tail current of 6.39 nA at code 16 instead of 7.5 nA, and the tail at vtailq carried 0.59 of the tail at vtail at Q code 2 instead of 0.50. In the DAC, a fine leg s built from four W=7.56 L=20 devices in series gave s = 3.64 % instead of 3.0 %, which left the step across each coarse boundary at 0.14 %.

## Cause

The diodes that set vtail and vtailq were two W=2 L=8 devices in series, meant to be half of the OTA tail, and the Q legs were chains of six. In the sky130 models a series stack does not scale as 1/n. Two W=2 L=8 in series carry 0.59 of one, six carry 0.23, and two W=3 L=10 carry 0.56. The ratio also moves with current, because the stack has a slightly different subthreshold slope. With the six-device chains as the tail diode, the tail copy gained 4 % from code 0 to code 31, which by that slope would have cost about 6 % on the Q ratio of 1/3.

Scaling by width is no better for the PMOS. A W=1 L=8 carries as much as W=2 L=8 at typical (0.94 to 1.06 across corners), and W=1.2 or W=1.5 carry about 0.95.

## Fix

Every copy of an OTA device is now scaled by length at the OTA's width. W=2 L=16 carries 0.50 of W=2 L=8 within 0.3 % at every corner and at 4.7 and 11.3 nA, and W=2 L=12 carries 0.666. The tail diodes in fdac and qdac are W=2 L=16, the buffer bias diode is W=2 L=16.4, and the Q DAC takes one W=2 L=16 copy of the tail and makes its weights with identical NMOS cells.

Series stacks remain only where a fixed ratio at one gate voltage is needed, in the fine legs. There the 2s and 4s legs are two and four copies of the s cell, and the s cell (five W=7.93 L=20 in series) was sized by simulation to give s = 3.0 % at typical. It stays within 2.96 to 3.08 % at slow_cold, fast_hot and fast_hot_lowvdd_caphigh. The fold-sink copy needed one trim as well, since W=3 L=20 carries a little less than half of W=3 L=10, so its PMOS feed is W=2 L=15.5.
