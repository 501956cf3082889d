# OTA mirror pole below 100 f0

## Symptom

The ota bench gives a phase of -121.5 degrees at 100 f0 into 5 pF at every corner and code, where the plan
wanted the non-dominant poles of each OTA above 100 f0 (about -100 degrees at most).

## Cause

The cascoded PMOS mirror load uses W=3 L=10 devices for flicker noise and matching. Their two gates, about
85 fF each, sit on a node whose conductance is the gm of a device at I_T/2, which puts the mirror pole near
57 kHz (60 f0). The fold node near 1 MHz and the pair's drain-to-well capacitance add the rest. Because the
pole and f0 both scale with the tail current, the figure hardly moves across codes and corners.

## Fix

None in the circuit yet. No row is missed: the excess phase raises Q by a few percent, which leaves q_low at
1.02 and q_high at 2.88 or more, and the stability bench reads 86.6 degrees or more at every corner
(`signoff run signoff/channel.toml`). A smaller mirror would trade flicker noise for phase, and the noise
row has 76 uVrms of margin, so that is the knob if Q at code 0 ever comes close to 1.2.

## Later

With the fold sinks at 0.76 of the tail, each branch carries about a quarter of the tail, so the mirror pole fell
to about 30 f0 and Q at code 3 rose by about 3 % at every corner. The mirror kept its size, for the reasons in
q-spread-across-mismatch.md.
