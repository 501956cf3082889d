# Channel 1's fine stage at 0.09 of channel 6's current

## Symptom

fdac fed from channel 1's reference line (bench dac_ch01 of signoff/bank.toml) steps 3.6, 2.7, 3.3 and 1.8 %
over the first fine codes instead of about 3 % each, and the step across the coarse boundary at code 24 falls
to 0.1 % with 104 reference cells and to -0.04 % with 114 (typical). The bank's table run shows the same in
f0: 0.87, 0.87 and 0.11 % across codes 8, 16 and 24 in channel 1, 2.00, 2.00 and 1.23 % in channel 2, and 2.3
to 3.2 % in every channel from 3 up.

## Cause

Channel 1's tail scale is 0.087, so each s cell of the fine stage carries about 2 pA and each unit cell 9 pA.
The s cells are series stacks with bare diffusion at their inner nodes, and junction leakage there, already
worth 0.2 points of s at 70 C in channel 6 (doc/notes/boundary-step-at-one-nanoamp.md), is about twelve times
larger against channel 1's current. The s, 2s and 4s legs then no longer add as 1, 2 and 4, and 7s nearly
equals the coarse ratio's 24.6 %, so the coarse boundary step is nearly gone. This is the plan's R29 at about
four times the size it expected.

## Fix

Not mended in this step. Channel 1's diode keeps 104 cells rather than the 114 that would centre code 16 on
125 Hz, because 114 make the DAC step back at code 24 and its trim table could not be written. Its code 16 then
reads about 6 % above its centre, and its own trim table takes it back (code 13 or 14). The centring row at
typical and channel 1's DAC rows (monotonic and boundary steps) stand in signoff/pending with their figures.
A fine stage that holds its ratios at 2 pA a cell needs an fdac change that every other channel would share,
and it is left to the next step of the bank.
