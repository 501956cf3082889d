# DAC ratio rows at the crossings

## Symptom

`make crossings` runs every row of signoff/channel.toml at each crossing, the mismatch rows over their 20
samples too. The two Gm-ratio rows (code 0 and code 31 against code 16, relative to the trim table, 3 sigma
about the mean within 1.5 % on either side) are missed at nine of the ten crossings, worst at fs, 70 C, 1.98 V for
code 31 (mean +2.09 %, three sigma 0.70 %) and at ff, 0 C, 1.98 V for code 0 (mean +0.79 %, three sigma 1.02 %)
(`make crossings`, doc/crossings.md).

## Cause

Both rows compare a part's ratios with the table, which holds the typical corner's ratios. At a crossing the
mean of the samples is the corner's own departure from that table, not mismatch: kb rises faster towards low
currents at cold corners (code 0 reads high there), and the s legs grow with temperature (code 31 reads high when
hot). The spread about that mean, 0.64 to 1.02 % at three sigma, is the mismatch that the rows are meant to hold,
and it stays within the 1.5 % allocation at every crossing.

A part's own departure from the table is the trim term of the error budget, which the model bench works out at
each corner from the corner's ratios (`model_budget`), and the trimmed centre frequency itself is held at every
crossing by `f0_trimmed` and `f0_trimmed_mismatch`. Growing the coarse legs would narrow the spread but cannot
move the mean, so the code 31 row would still be missed hot.

## Fix

None in the circuit. The two rows are judged with samples at typical in CI, where their means are -0.15 and
+0.12 %, and now also hold the low side (min -1.5 %), which a lone max left open. That tighter side adds the misses
of code 0 at the hot fs and ss crossings. The misses at the crossings are listed in doc/crossings.md and in the
datasheet.

## With every block drawn

On the wholly extracted channel, with the coarse legs as equal fingers and the s cells at W=7.9 with their drawn
junctions, the rows are missed at eight of the ten crossings (`make crossings`, doc/crossings.md): code 0 at the
five cold crossings, worst +1.81 % at fs, 0 C, 1.98 V, and code 31 at all but the two sf hot crossings, worst
+1.75 % at fs, 70 C, 1.62 V and -1.60 % at sf, 0 C, 1.62 V. The hot departure of code 31 is smaller than before
(its nominal ratio error at fs, 70 C, 1.98 V fell from +2.09 to +0.93 %), because the s cells no longer leak at
70 C, but the cold corners now read code 31 low by about 0.7 %. The cause and the answer stay as above. Every
trimmed-f0 row is met at every crossing, within 938.6 to 975.4 Hz over the samples.
