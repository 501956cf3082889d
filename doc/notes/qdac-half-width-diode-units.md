# Half-width units in the vtailq diode

## Symptom

For the q2 bit we first wrote the vtailq diode as four W=2 L=19.4 units in place of the two W=4 L=19.4 units
that it had been. qratio then gave ratio_q0 to ratio_q3 of 0.619, 0.407, 0.301 and 0.197 at typical, against
0.980, 0.654, 0.491 and 0.327 before (`signoff sim signoff/qdac.toml qratio --corner typical --schematic`).
Lengthening the units cannot close that gap, because L=20 (the longest with a model) only brought ratio_q0 to
0.639. With the tail copy also built from four W=2 units, ratio_q0 came back to 0.975, but ratio_q3 stayed 4.4 %
low and the q2 step read 0.790 instead of 0.800.

## Cause

A W=2 PMOS is not half of a W=4 one in the kit's model. At L=19.4 it carries 0.79 of the W=4 device, so four of
them make a diode 1.58 times as strong as the two units they replaced. Its subthreshold slope differs as well, so
the current ratio between a W=2 diode and OTA3's W=4 tail units moves with the current. That spread the four
codes apart, and it also pulled the q2 step, because switching in the fifth unit lowers the diode's current
density by 4/5.

## Fix

The diode units are now full tail units (W=4 L=19.5), four always on and a fifth that q2 switches in, each with
its own W=2 L=2 cascode. The diode then has the shape of the tail at every code and every q2 setting. Four full
units need twice the current of two, so we cut the NMOS diode from six cells to three, which doubles the leg
currents without touching the tail copy. Extracted, the ratios with q2 low stay within 0.2 % of the old ones at
typical and slow_cold and within about 0.5 % at fast_hot, and the step is 0.7995 at all three corners. A cascode
shared by the four always-on units gave 0.7993, so the cascode arrangement matters much less here than the
width.

The cost is current. At typical, code 13 and Q code 2, qdac draws 6.46 nA instead of 5.02 nA, and the channel
draws 111.2 nW instead of 108.6 nW (schematics, `signoff sim signoff/channel.toml power --corner typical
--schematic`).
