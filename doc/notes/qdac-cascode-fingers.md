# Cascode fingers in the qdac cells

## Symptom

The first extraction of the drawn qdac gave every Q ratio about 0.4 % above the schematic at typical
(ratio_q3 0.32728 against 0.32592, ratio_q0 0.98036 against 0.97666), although LVS matched
(`signoff run signoff/qdac.toml`). At slow_cold the shift was 0.2 %.

## Cause

Each cell's W=40 L=2 cascode is drawn as four W=10 L=2 fingers in the cell's one diffusion, and netgen merges
them back into W=40, so LVS sees no difference. The model does. When we wrote the cascodes in the schematic
as four W=10 fingers (m=4) and changed nothing else, it gave exactly the extracted ratios. Both widths fall in
the same model bin (W of 7 um or more, L from 2 to 4 um), so the shift comes from the width terms inside it.

## Fix

The schematic now writes each cascode as the drawn fingers (w=10 l=2 m=4 mult=4). The mismatch is unchanged,
because the kit divides it by the same total area. Schematic and extraction agree to 0.01 % at typical,
slow_cold and fast_hot. With the fingers, the 20-sample q run
(`signoff sim signoff/channel.toml q --corner typical,slow_cold --samples 20`) gives Q at Q code 3 from
2.971 to 3.424 and Q at Q code 0 at most 1.139.
