# Via stack beside the kick capacitor

## Symptom

The first drawing of slice_kick failed met3.6 (met3 area at least 0.24 um2) in both the kit's KLayout deck
and Magic's rules, at the via stack that takes the sense drain up to the capacitor's top plate
(`signoff run signoff/slice_kick.toml --only drc,lvs`).

## Cause

The stack's met3 was only the pads of via2 and via3, 0.4 um square, which is 0.16 um2. A stack on a longer
met3 strap, as in bias_tree, never meets the rule.

## Fix

The stack now has a met3 pad 0.6 um square. It also sits 1.36 um beyond the bottom plate, because the kit's
capm.2b_a keeps any other met3 at least 1.2 um from a bottom plate (capm plus 0.14 um), which is far more
than the ordinary met3 spacing. DRC and LVS pass with the sense device and its well drawn under the capacitor.
