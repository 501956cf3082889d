# Start-up time of the rebuilt channel

## Symptom

Once the channel became bias_tree plus one bpf_slice with its own slice_kick, the start-up row (`signoff sim
signoff/channel.toml startup`) read 5.3 to 6.6 ms over the five corners. The channel before it, with the bias
tree's kick alone and the follower's source on vbuf, had settled in 1.3 to 1.5 ms. The kick deck
(benches/kick.sp) released kick about 4 ms after the ramp, so we took the slow release of the kick to be the
cause and made the sense four W=2 L=20 units (4 nA) instead of one.

## Cause

The kick was not the cause. In the channel the tree's own kick drives iref and vnref high during the ramp, so
the buffer leg pulls vbuf down (0.82 V at the end of the ramp at typical, against 0.96 V settled) and the
sense carries a hundred nanoamps or more. The slice's kick is released 0.16 to 0.54 ms after the ramp with one
sense unit, and within about 30 us with four. The kick deck feeds vbuf from a steady 1 nA, which is why it
shows a release of milliseconds.

What settles late is out, not bp or lp, which settle within about 0.4 ms. The kick leaves cref in fdac near
0.66 V against its final 0.27 V, and cref then decays through its own diode with a time constant of about
2 ms. vtail follows cref, and the follower's current source now hangs on vtail, so out carries the same tail
until it is within 5 mV.

| Typical corner, extracted channel | settle_ms | Kick released, ms from the ramp's start |
|---|---|---|
| Sense of one unit | 5.92 | 0.26 |
| Sense of four units | 5.93 | 0.11 |
| Four units, kick held low to 1 ms | 6.71 | 1.01 |
| Four units, no kick (kick on vdd) | 14.70 | none |
| Four units, follower's source on vbuf instead of vtail | 1.42 | 0.11 |

The last three rows come from the startup bench's deck with kick forced by a source, or with sf_buf's gate
moved to vbuf in a copy of bpf_slice. With the follower on vbuf the channel settles in 1.42, 1.25 and 1.60 ms
at typical, slow_cold and fast_hot_lowvdd_caphigh.

## Fix

None in slice_kick. To shorten the start-up, vtail must settle sooner (less overshoot on cref, or a faster path
back from it), or the follower's current source must leave vtail (doc/notes/startup-follower-on-vtail.md).

| Extracted channel, `--corner typical,slow_cold,fast_hot_lowvdd_caphigh` | One unit | Four units |
|---|---|---|
| settle_ms, typical | 5.917 | 5.929 |
| settle_ms, slow_cold | 5.289 | 5.304 |
| settle_ms, fast_hot_lowvdd_caphigh | 6.590 | 6.597 |
| bp and lp offsets, mV | 0.33 to 0.51 and -1.19 to -0.75 | the same |

| Kick deck, extracted (typical, slow_cold, fast_hot) | One unit | Four units |
|---|---|---|
| kick_end_v, V | 0.089, 0.067, 0.117 | 0.092, 0.069, 0.120 |
| release_ms | 3.99, 4.02, 3.89 | 1.37, 1.42, 1.31 |

In the bank the four-unit sense was worse. Channel 7 took 0.978 of its 10 ms at fast_hot_lowvdd_caphigh with
four units against 0.954 with one (`signoff run signoff/bank.toml`, bench startup). We have not split that
difference among the nodes the kick drives. The sense is one unit again, and the four-unit drawing is gone.
