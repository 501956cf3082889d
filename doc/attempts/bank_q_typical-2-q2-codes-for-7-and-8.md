# bank_q_typical_low, attempt 2: Q code 110 for channels 7 and 8

Row: bank_q_typical_low and bank_q_typical_high (within 10 % of Table 3.1 at typical).

Tried: Q code 110 (q2 and q1 high) for channels 7 and 8, whose Table 3.1 Q (3.29 and 3.36) is lowest among the
half-C channels, the others as before.

Figure: channel 7 2.984 (-9.3 %), channel 8 2.989 (-11.0 %), channels 9 to 12 +7.4 to +9.3 % at typical. The
worst is channel 8 at -11.0 % at typical and -15.3 % at slow_cold, and channels 9 to 12 read +15.7 to +15.8 %
at fast_hot.

Run: `signoff sim signoff/bank.toml trim --corner typical,slow_cold,fast_hot,slow_cold_caplow,fast_hot_lowvdd_caphigh`
(typical), every block extracted but bank_ref.
