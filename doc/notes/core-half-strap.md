# Half strap: less capacitance left and more Q than planned

## Symptom

With bp2 and lp2 tied to vss, the core deck on the extracted core gives Cbp = 2.257 pF and Clp = 2.189 pF at
typical, 0.516 and 0.506 of the full strap's 4.377 and 4.322 pF, where the bank plan assumed 0.535. Cbp/Clp on
the half strap is 1.031 (1.028 at slow_cold, 1.036 at fast_hot) against 1.013 on the full strap. At the same
tail currents Q rises from 2.064 to 2.261 (+9.6 %), and with itq lowered to 2.4 nA, near Q code 3, from 3.296
to 3.835 (+16 %, +14 % at slow_cold, +18 % at fast_hot). The schematic shows the same Q rise (+8.9 % at
typical with the deck's own currents), so it is not the drawing. The runs are `signoff run signoff/core.toml`
and `signoff sim signoff/core.toml core --corner typical --at itq=2.4n`.

## Cause

Most of the core's wiring on bp and lp is the top-plate wiring beside each MIM unit, about 50 fF a unit, and
it leaves with its units. The extraction puts 105 fF on bp2 and 107 fF on lp2, and what stays on the half
strap is about 230 fF on bp and 155 fF on lp (wells, outputs, risers, buses, the follower and the wire
loads), not the 330 and 270 fF of the plan. bp keeps more of it than lp, so the balance moves toward bp.

The Q rise is much larger than the balance explains (sqrt(1.031/1.013) is 0.9 %). The OTAs' parasitic poles,
the mirror pole first (doc/notes/ota-mirror-pole.md), do not scale with C, so against an f0 that nearly
doubles they cost about twice the phase at f0, and excess phase raises Q more the higher Q is. We have not
split the rise among the poles.

## Fix

None in the core. The drawing keeps the strapped-out half's wiring on bp2 and lp2 only, so a half-C channel
carries none of it. The deck prints cbp_half_pf, clp_half_pf, f0_half_hz and q_half at every corner, and
signoff/core.toml prints the two capacitances. Both the current scales of the half-C channels (about 4.5 %
below the plan's first estimate) and their Q codes should be set from these figures, not from 0.535 and
sqrt(1.026).
