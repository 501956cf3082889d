# Bottom-plate sheet under the bp bus

## Symptom

The first drawn core gave Cbp/Clp of 1.013 to 1.018 at typical, slow_cold and fast_hot
(`signoff run signoff/core.toml`), close to the 1.02 limit of the node-balance row.

## Cause

The met3 sheet that joins the eight bottom plates to vss reached up to the vss bus of the OTA row, so it ran
under the met4 bp bus above the array. The lp bus below the array crossed no met3, so bp carried that extra
plate-to-plate area alone.

## Fix

The sheet now stops at the edge of the array and reaches the vss bus through two 0.3 um met3 straps in the
column gaps, which are free above the array. Cbp/Clp is 1.010 to 1.014 on the same run. The rest of the skew is
bp's longer riser and bus to the OTA row (doc/notes/extracted-core-capacitance.md).
