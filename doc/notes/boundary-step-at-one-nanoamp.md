# Coarse-boundary step at fast_hot with a 1 nA fine stage

## Symptom

With the fine stage of fdac at about 1 nA instead of 2.5 nA, the model bench predicted a step of 1.41 % across
the coarse boundaries at fast_hot against the row's 1.5 % floor (`model_boundary_step_min`), and the dac deck
gave 1.49 % between codes 15 and 16 (`signoff sim signoff/channel.toml dac --corner fast_hot`).

## Cause

The s cell is five W=7.93 L=20 in series under a cascode, and a series stack does not track the unit leg's
self-cascoded cells over temperature. At the lower current density s came out 3.08 % at typical, 3.02 % at
slow_cold and 3.22 % at fast_hot, against 2.96 to 3.08 % before. The boundary step is G/(1 + 7s) - 1, so the
7s of a hot part eats it.

## Fix

The s cells are now W=7.69, which sets s to 2.99 % at typical and 3.12 % at fast_hot. With the fine stage's copy
later cut to 0.40 of its diode, the smallest step is 2.16 % on the dac deck and the boundary steps span 2.04 to
3.54 % in the model over the five corners (`signoff run signoff/channel.toml`), so the largest step rose from
3.47 to 3.88 % against the 5 % row. The model's trimmed-error budget now reads 3.80 % at fast_hot_lowvdd_caphigh
against 4 %, because the trim table's typical ratios differ most from a hot part's near the boundaries.
