# bank_q_typical_high, attempt 1: the plan's Q codes

Rows: bank_q_typical_high and bank_q_typical_low (Q at each channel's Q code against Table 3.1, within 10 % at
typical), and bank_q_high (within 15 % at every corner).

Tried: the plan's Q codes, 011 for every channel from 5 to 12, with bank_ref at its first counts.

Figure: channels 7 to 12 at 3.695 to 3.716, +12.7 % (channel 7), +10.6 % (channel 8), +9.3 % down to +7.4 %
(channels 9 to 12). Channels 1 to 6 within -5.1 to +6.7 %.

Run: `signoff sim signoff/bank.toml trim --corner typical` (the trim bench then printed Q beside the trimmed
f0), on the extracted blocks with bank_ref from its schematic.
