# Start-up slowed by the follower on vtail

## Symptom

With sf_buf's source moved from vbuf to vtail and each slice on its own kick, the channel's start-up row went
from 1.29 to 1.48 ms over the five corners to 5.28 to 6.59 ms (`signoff run signoff/channel.toml`, bench
startup). In the bank, channel 7 takes 9.54 ms at fast_hot_lowvdd_caphigh against its 10 ms
(`signoff run signoff/bank.toml`, bench startup).

## Cause

bp and lp settle in about 0.4 ms, and out is what settles late. The kick leaves fdac's coarse gate cref near
0.66 V against its final 0.27 V, and cref comes back through its sub-nanoamp fine copy with a time constant
of about 2 ms in channel 6, longer in the channels with less current. vtail follows cref, and the follower's
source now hangs on vtail, so out carries the same slow tail. With the source moved back to vbuf in a copy of
the deck the channel settled in 1.42 ms at typical. The slice's kick is not the cause: a sense of four units,
which lets kick go within about 30 us of the ramp, moved the settle time by less than 0.3 %
(doc/notes/slice_kick-release-time.md).

## Fix

None yet. The follower stays on vtail, which channel 12 needs to slew its load, and both rows are met. A
kick that leaves cref nearer its final level would shorten both.
