# startup, attempt 1: power-up kick in the bias tree

Row: startup (settling after a supply ramp from 0 V, at most 10 ms).

Before: 8.83 to 11.47 ms, missed at slow_cold, slow_cold_caplow, fast_hot and fast_hot_lowvdd_caphigh
(`signoff run signoff/channel.toml`, bench startup, Q code 3, PNPs attached).

Tried: a PMOS kick into the reference diode, held on through the supply ramp by a 0.2 pF capacitor and
turned off by a copy of the buffer diode once the tree runs (cells/bias_tree.spice).

After: 7.23 ms at typical, 8.34 ms at the worst corner (fast_hot_lowvdd_caphigh), met at all five corners
in the same run. Across 20 mismatch samples at fast_hot the settle time was 7.06 to 8.07 ms
(`signoff sim signoff/channel.toml startup --corner fast_hot --samples 20`).
