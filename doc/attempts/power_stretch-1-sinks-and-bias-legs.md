# power_stretch, attempt 1: OTA3's own sink line, bias legs near 1 nA, sinks at 0.76 of the tail

Row: power_stretch (power at the typical corner, trimmed, Q code 2, at most 150 nW; stretch).

Before: 185.9 nW (103.3 nA) on the extracted core, missed. By block at code 17: OTAs 61.8 nA, fdac 13.0,
bias_tree 9.6, sf_buf 8.0, qdac 5.8, iref 5.0.

Tried, together on the schematic and then on the redrawn core: OTA3's fold sinks on their own gate line vbnq
from qdac; the reference diode at 45 cells so that fdac's fine stage and every bias_tree leg run near 1 nA, the
follower at 4 nA, and every tail copy at 0.40 of the tail; the fold sinks of all four OTAs at 0.77 of their
tails. The crossings then showed 158.3 nW at sf, 70 C, 1.98 V (code 22) against the every-corner row, so the
vtail diode and the two sink copies went to one tail unit (0.20 of a tail), the fine stage's copy to 0.40 of its
diode, and the sinks to 0.76 of the tail. Start-up was run at fast_hot_lowvdd_caphigh after the bias tree's cuts, and at ss, 70 C, 1.62 V and
fast_hot_lowvdd_caphigh on the whole channel after all of them, where it first missed (11.88 ms at ss, 70 C,
1.62 V) until the kick was held through the ramp (doc/notes/startup-kick-held-through-the-ramp.md).

After: 114.9 nW (63.9 nA) at typical, met. By block at code 16: bpf_core 41.6 nA, qdac 5.4, iref 5.0,
fdac 4.5, sf_buf 4.0, bias_tree 3.3. The every-corner row reads 90.4 to 119.4 nW, highest at
fast_hot_lowvdd_caphigh (`signoff run signoff/channel.toml`, bench power), and at most 142.6 nW at the ten
crossings, at sf, 70 C, 1.98 V (`make crossings`).
