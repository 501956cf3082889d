# bank_centring_high, attempt 2: counts from the first bank run

Row: bank_centring_high (f0 at code 16 within 2 % of the centre at typical).

Tried: every count scaled from attempt 1's readings, with the extracted capacitance, by f0 going as the 0.92
power of current (channel 1: one unit into 104 cells).

Figure: channels 2 to 12 within -1.0 to +1.8 %, channel 1 +6.2 % (132.8 Hz against 125 Hz). Channel 1's f0 moved
only as the 0.66 power of its current, less than the other channels'.

Run: `signoff sim signoff/bank.toml codes --corner typical`, every block extracted but bank_ref.
