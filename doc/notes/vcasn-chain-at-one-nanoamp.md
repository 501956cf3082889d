# vcasn low after the cascode legs were cut to 1 nA

## Symptom

With the vcasn leg of bias_tree at 1 nA instead of 3.2 nA, and the wide bottom diode narrowed with
its current (W=100 to W=31.25, L=20), vcasn came out 39 to 49 mV below its earlier value at every
corner (0.714 V against 0.758 V at typical). The vcasp leg, cut from 2.5 nA to 1.22 nA at the same
device densities, moved by less than 1 mV.

## Cause

The top diode of the vcasn stack was still three W=2 L=2 in series, so it ran at a third of its
former density and dropped about 45 mV less. Lengthening a single device to take the lower current
does not keep the drop either. At 1 nA on the new bottom diode, against the old leg at each corner:

| Top diode | vcasn error |
|---|---|
| three W=2 L=2 in series | -39 to -49 mV |
| one W=2 L=12 | -38 to -41 mV |
| one W=2 L=16 | -26 to -31 mV |
| one W=2 L=20 | -17 to -24 mV |
| three W=2 L=6.4 in series | -20 to -23 mV |
| three W=0.625 L=2 in series | -7 to +6 mV |
| ten W=2 L=2 in series | +0.8 to +1.5 mV |

Vt of the long devices differs from that of L=2, so they cannot stand in for a chain of short ones.
Narrow devices get close at typical, but their Vt moves differently with process and temperature.

## Fix

The top diode is now ten W=2 L=2 in series, the fold cascode's own geometry. vcasn is within 1.5 mV
of the 3.2 nA leg at typical, slow_cold, fast_hot, fast_hot_lowvdd_caphigh and ss_hot_low
(`signoff sim signoff/channel.toml bias --corner C`, figure vcasn_v, and
`signoff sim benches/crossings.toml bias --corner ss_hot_low`). The bottom diode at W=31.25 holds
625 um2 of gate, so it needs no kick device of its own.
