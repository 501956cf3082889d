# Implant spacing between separate diffusions

## Symptom

The first drawing of qdac failed the kit's KLayout rules nsdm.1 and psdm.1 (implant spacing at least 0.38 um)
between every pair of neighbouring cells and PMOS devices (`signoff run signoff/qdac.toml --only drc,lvs`).

## Cause

The cells and devices sat 0.6 um apart. That is more than twice the diffusion spacing, but each device draws
its implant 0.125 um beyond its diffusion, so the implant edges were only 0.35 um apart.

## Fix

Separate diffusions of one type are now 0.8 um apart, so the implant edges keep 0.55 um. Diffusions that
can share a contact column (a cell's bottom device and its cascode fingers, the two series switches of
leg l) are drawn in one piece instead.
