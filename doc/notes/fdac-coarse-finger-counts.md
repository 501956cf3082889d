# Coarse finger counts of fdac

## Design

The coarse legs are 16, 20, 25 and 31 fingers of W=2.415 L=20 (773 um2 for leg 0), interleaved with the seven
fingers of the reference diode in one row. The drawn ratios are 1.25, 1.25 and 1.24 against G = 1.246, and the
mirror gives 1.2474, 1.2478 and 1.2382 at typical on the dac deck. The step from code 23 to code 24 is
therefore the smallest coarse step and the other two are the largest. Each leg's fingers share one strapped
mid node, so the schematic keeps one instance per level with m = mult = N. The reference fingers are W=2.31,
trimmed so that the tail at code 16 stays at 7.771 nA (7.773 nA before the split).

## What moved

With the s cells as they were (W=7.69), the model bench put the boundary steps at 1.84 % (fast_hot) to 3.75 %
(slow_cold), against 2.04 to 3.54 % with the single wide legs, and the largest step of the dac deck over the 20
mismatch samples at typical rose from 4.18 to 4.83 % (limit 5 %). The equal fingers had also taken s at the tail
from 2.96 to 2.93 %.

No small set of equal fingers does better. The smallest set whose three ratios all lie within 0.35 % of G is
36, 45, 56 and 70 (207 fingers of 1.07 um), and with two ratios still at 1.25 it lifts only the low boundary.
Keeping every ratio between 1.2405 and 1.2478 takes 303 fingers of 0.73 um (53, 66, 82 and 102). We kept 16,
20, 25 and 31 and widened the s cells to W=7.9, which puts s back at 3.0 % at typical and lowers all three
boundary steps by about 0.4 points. The junction correction of doc/notes/fdac-series-stack-junctions.md removed
the hot-corner lift of s at the same time.

| Figure, schematic | Wide legs | Fingers, W=7.69 | Fingers, W=7.9 |
|---|---|---|---|
| Model boundary step, lowest over the five corners | 2.04 % | 1.84 % | 2.38 % |
| Model boundary step, highest over the five corners | 3.54 % | 3.75 % | 3.38 % |
| Largest dac step, 20 samples at typical | 4.18 % | 4.83 % | 4.40 % |

The commands were `signoff sim signoff/channel.toml model` and `signoff sim signoff/channel.toml dac --samples 20
--corner typical`.
