# Q codes of the half-capacitor channels

## Symptom

With every half-C channel (7 to 12) at Q code 011, as the plan's table gave them, the bank's trim bench read
Q of 3.695 to 3.716 at typical, 7.4 % (channel 12) to 12.7 % (channel 7) above Table 3.1, against the row's
10 % (`signoff sim signoff/bank.toml trim --corner typical`).

## Cause

The half strap raises Q by about 15 % at Q code 3, not by the 1.3 % of sqrt(1.026) that the plan assumed
(doc/notes/core-half-strap.md). The OTAs' parasitic poles scale with the tail current but not with the
capacitor, so in a half-C channel they sit at about half as many multiples of f0.

## Fix

The half-C channels have about 2.99 at Q code 110 (q2 and q1 high) and 3.71 at 011 at typical, nothing
between. Channel 7 (Table 3.1 Q 3.29) takes 110 and reads 2.984, 9.3 % low. Channel 8 (3.36) reads 2.989 at 110,
11.0 % low, and 3.715 at 011, 10.6 % high, so it misses the typical row's 10 % either way. It keeps 011, where
the corners leave more room under the 15 % row, and the typical row stands in signoff/pending with its figure.
Channels 9 to 12 stay at 011, 7 to 9 % above their Table 3.1 Q at typical. model/bank.py holds every channel's
Q code. The runs are `signoff sim signoff/bank.toml trim --corner typical` with each set of codes
(doc/attempts/bank_q_typical-*.md).
