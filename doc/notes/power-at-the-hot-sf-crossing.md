# Power over 150 nW at sf, 70 C, 1.98 V

## Symptom

With the power bench added to `make crossings`, the every-corner power row read 158.3 nW at sf, 70 C, 1.98 V
(`sf_hot_high`, trimmed code 22), against 150 nW. The five corners of CI were all under 133 nW.

## Cause

sf with high capacitance and 70 C reads the lowest f0 before trim, so the trim picks a high code and every tail
runs about 1.3 times its code-16 current, at the highest supply. fdac's vtail diode and vbn copy each carried 0.40
of a tail, 8 nA together at that code, and the fine stage's copy carried as much as its diode.

## Fix

The vtail diode and the vbn and vbnq copies are one tail unit (0.20 of a tail), with the coarse reference and the
sink diodes resized to keep the tail and the sink ratio, and the fine copy is W=2 L=20 (0.40 of its diode). The
vtail diode's mismatch is common to the OTAs it biases, so it needs no more area. The crossing now reads 142.6 nW,
and the five corners 90.4 to 119.4 nW (`make crossings`, `signoff run signoff/channel.toml`).
