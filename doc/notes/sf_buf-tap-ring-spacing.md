# Tap ring over the source column of sf_buf

## Symptom

The first drawing of sf_buf failed DRC (`signoff run signoff/sf_buf.toml --only drc,lvs`) in three places: the
kit's licon.14 (a poly contact 0.19 um or more from diffusion) between the top unit's gate contacts and the n-tap
row over the column, nsdm.1 (0.38 um between implants) where the side strips of the tap ring stopped 0.6 um
short of the top row, and met1.2 where the gate strap ended under the top row's metal.

## Cause

The top row sat 0.6 um over the column's last diffusion, as a tap row does beside a device whose gate contact
faces away from it. Here the top unit's gate contact faces the row, so the row must clear the contact too.

## Fix

The top row sits 1.0 um over the column and the side strips run up into it, so the ring is one tap and its
metal one piece. LVS and DRC pass at the first run after that.
