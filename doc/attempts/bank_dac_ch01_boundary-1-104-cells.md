# bank_dac_ch01_boundary_min, attempt 1: channel 1 at 104 cells

Row: bank_dac_ch01_boundary_min (the smallest step across a coarse boundary of the DAC fed from channel 1's
reference line, at least 1.5 %).

Tried: channel 1's diode at 104 cells (a_k 0.087).

Figure: 0.109 % at typical (code 23 to 24), 0.88 % and more at the other corners, smallest step 0.144 %.

Run: `signoff run signoff/bank.toml`, bench dac_ch01.
