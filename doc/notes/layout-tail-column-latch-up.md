# Latch-up distance in the tail column

## Symptom

The first drawing of the five-unit tails put each column above channel A with an n-tap row over it, and Magic's
full rules failed LU.3 (p-diffusion more than 15 um from an n-tap) at the middle units, first on the left side
of each column and then, with a tap strip there, on the right (`signoff run signoff/core.toml --only drc,lvs`).

## Fix

Each column now has an n-tap strip with metal on both sides and one over it, all joined to the sources' vdd
strap, so no point of a unit is more than about 11 um from a tap. The core passes DRC and LVS and grew from
183 by 94 um to 183 by 122 um.
