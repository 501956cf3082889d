# Extracted core: more node capacitance than the estimate

## Symptom

With bpf_core simulated from its extraction, f0 at code 16 and Q code 2 falls from 954.5 Hz to 930.8 Hz at
the typical corner (`make trim-table`, both runs), and the core bench gives Cbp/Clp = 1.012 where the
schematic gave 1.000 (`signoff sim signoff/channel.toml core --corner typical`).

## Cause

The schematic carried 150 fF of estimated wiring on each of bp and lp. The extraction gives Cbp = 4.376 pF and
Clp = 4.325 pF against 4.233 pF on both before, so the wiring inside the core is closer to 280 fF on bp and
230 fF on lp. The plate wiring beside each MIM unit adds about 42 fF, and bp also runs the longer riser and
bus to the OTA row, the 20 fF that couples it to lp and the outputs of three OTAs.

## Fix

None in the sizes. The trim table's ratios moved by at most 0.003 % (it was written again from the typical
extracted run), so the trim simply picks a code about one step higher. The reach rows keep wide margins
(code 0 at most 733 Hz, code 31 at least 1157 Hz), and every row of the channel is met on the extracted core
(`signoff run signoff/channel.toml`). C1 could be drawn about 0.28 um shorter to bring Cbp/Clp back to 1,
but that would take 0.6 % off Q at Q code 3, whose margin at slow_cold is 3.6 %. The node-balance row in
signoff/core.toml (within 2 % of 1) keeps the skew in sight.
