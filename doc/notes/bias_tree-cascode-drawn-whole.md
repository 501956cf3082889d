# Self-cascode tops of the bias tree drawn whole

## Symptom

Before drawing, we tried the W=28 L=2 top device of every cell in the reference diode and the two NMOS legs as
parallel fingers, which would have made each cell a compact 7 um high row. LVS would have merged the fingers
back into W=28, but the bias deck moved. With four W=7 fingers the buffer source current (ibuf_na) rose from
4.026 to 4.103 nA at typical (1.9 %) and to 2.8 % above the schematic at fast_hot, the vcasn leg followed it
(ileg_casn_ratio 1.030 against 1.002), and the OTA tail fell 0.85 % (itail_na 7.707 against 7.773). Three
fingers of W=9.335 still moved ibuf_na by 1.3 % and two of W=14 by 0.6 %.

## Cause

W=14 and W=9.335 fall in the same model bin as W=28 (W of 7 um or more, L from 2 to 4 um), so the shift comes
from the width terms inside the bin, as in qdac's cascodes. In the tree it does not cancel between the
reference and the legs, although every cell would change alike. The reference cells run with their drains at
the diode voltage (0.25 V at typical), while the legs' drains sit on vbuf and vcasp, 0.4 to 0.7 V higher, so
anything that changes the cascode's dependence on drain voltage moves the legs against the reference. We did
not look for the term.

## Fix

Each top device is drawn as one W=28 finger turned a quarter, along the foot of its cell, with the W=7 L=20
bottom device above it. The drawn cell is 29.4 by 13.6 um including its routing channel, and the extracted
bias deck matches the schematic to the last printed digit at typical, slow_cold and fast_hot (`signoff run
signoff/bias_tree.toml`).
