# PFET W=0.42 L=20 stops the simulation at ss

## Symptom

A characterisation deck with a sky130_fd_pr__pfet_01v8 of W=0.42 L=20 ran at tt and ff but stopped at ss with "Fatal: Pclm = -0.00102272 is not positive" from the BSIM4 parameter check of bin pshort_model.41.

## Cause

In the ss corner the fitted PCLM of that bin (W 0.42 to 0.55 um, L 8 to 20 um) goes negative, which ngspice refuses.

## Fix

The characterisation moved to W=0.55, and no PFET in bias_tree, fdac or qdac is narrower than 1 um.
