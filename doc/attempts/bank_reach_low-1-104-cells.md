# bank_reach_low, attempt 1: channel 1 at 104 cells

Row: bank_reach_low (untrimmed f0 at code 0 at most 0.912 of each centre, every corner).

Tried: channel 1's diode at 104 cells, the other channels as set for centring at typical.

Figure: channel 1 0.941 at fast_hot (117.6 Hz against 125 Hz), every other channel at most 0.773 there and
every channel at most 0.791 at the other four corners. At fast_hot channel 1 reads 40 % above its centre at code
16, where the other channels read 6 to 16 %, so its currents rise by about a quarter more than theirs at 70 C.

Run: `signoff sim signoff/bank.toml trim --corner typical,slow_cold,fast_hot,slow_cold_caplow,fast_hot_lowvdd_caphigh`.

The trim still brings channel 1 within 1.0 % of its centre at fast_hot (code 2), so only the untrimmed reach is
missed.
