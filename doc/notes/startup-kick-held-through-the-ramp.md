# Power-up kick released before the ramp ended

## Symptom

With the reference diode grown to 45 cells and the bias legs at 1 nA, the startup bench settled in 11.88 ms
at ss, 70 C, 1.62 V (`ss_hot_low` of benches/crossings.toml) and 9.69 ms at fast_hot_lowvdd_caphigh, against
the 10 ms row. bp and lp stayed near 0 V for 3 ms, and vtailq came down only after 5 ms.

## Cause

The kick capacitor (0.2 pF) was charged by the sense copy of the buffer diode during the 100 us supply ramp,
so the kick node sat at 0.58 V at 0.1 ms and the kick devices, whose |VT| is near 1 V, were already off at
1.62 V. vnref then charged 8,800 um2 of reference diode and the DAC legs from the 5 nA reference alone. cref
followed vnref, and the coarse legs pulled vtail down from near vdd at a fraction of their final current. A long
PMOS on cref was already in place, but it too needs the kick node low.

## Fix

The kick capacitor is now 1.8 pF (30 um square), which holds the kick node near 0.1 V through the ramp. The
kick then drives iref, cref and qdac's cell gate qin above their final values for about 0.15 ms, and the
diodes pull them back within a millisecond. Settling is 1.03 to 1.40 ms at the five corners in
`signoff run signoff/channel.toml`, limited by the filter's own ring-down.
