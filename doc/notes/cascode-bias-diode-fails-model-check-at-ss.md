# Cascode bias diode fails the model check at ss

## Symptom

The OTA bench ran at the typical, fast_hot and fast_hot_lowvdd_caphigh corners but not at
slow_cold. There ngspice stopped with "Transient op failed, timestep too small" after gmin and
source stepping, and the singular-matrix warnings named the source node of the vcasn diode in
`benches/bench_bias.inc`.

## Cause

The vcasn and vcasp diodes of the bench fixture were drawn at the kit's narrowest width,
W=0.42 L=20. At the ss process section that geometry falls into a bin (nshort_model.41 and
pshort_model.41) whose derived channel-length modulation parameter comes out negative. A run of the
diode alone at ss shows it directly: "Fatal: Pclm = -0.00432268 is not positive" for the nfet_01v8
and the same for the pfet_01v8. Inside the signoff run the device produces no usable current, so
the operating point has no solution.

## Fix

Both diodes were widened to W=0.5 L=20. The bench then converges at every corner, and at slow_cold
(ss, 1.62 V, 0 C) it leaves the fold sinks 220 mV of VDS, the tail 247 mV of VSD and the mirror
loads 276 mV of VSD.

Any kit device at W=0.42 should be run once at ss before it is used, because the tt section of the
same bin is well behaved.
