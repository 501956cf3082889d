# Slow start-up of the bias tree

## Symptom

The first channel run settled 8.8 to 11.5 ms after the supply ramp against the 10 ms of the startup row,
missing at four of the five corners (`signoff run signoff/channel.toml`, startup bench, Q code 3).
bp and lp sat near 0.15 V and 0.07 V for the first 4 ms before the filter came up and rang down.

## Cause

The reference diode, the DAC's unit and s legs, the buffer leg and the vcasp leg all hang on iref and
vnref, about 15,000 um2 of gate. The 5 nA reference alone charged that gate in about 3.5 ms, and only then
did the DAC set vtail and vbn and the OTAs start to pull bp and lp up. The filter's own recovery after
that, ringing at Q = 3, takes another 5 to 6 ms.

## Fix

bias_tree now has a power-up kick. A long PMOS sources a few hundred nanoamps into the reference diode
while its gate is held low by a 0.2 pF MIM capacitor. A copy of the buffer diode charges that node to vdd
once the tree runs, and from then on the kick device sits at VSG = 0. vnref is now up in about 0.2 ms,
and the channel settles in 7.2 to 8.3 ms at the five corners. The trimmed centre frequency at typical moved
from 954.23 Hz to 954.50 Hz, and the trim table was written again from the new typical run.
