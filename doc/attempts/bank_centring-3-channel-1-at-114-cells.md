# bank_centring_high, attempt 3: channel 1 at 114 cells

Row: bank_centring_high (f0 at code 16 within 2 % of the centre at typical), channel 1.

Tried: 114 cells in channel 1's diode, from attempt 2's +6.2 % at the 0.66 power.

Figure: the DAC on channel 1's line then steps back across code 24 (-0.04 %, smallest step -0.009 %,
`signoff sim signoff/bank.toml dac_ch01 --corner typical`), so channel 1's trim table could not be written and
its centring was not measured. Channel 1 went back to 104 cells and +6.2 %.

Out of reach with this fdac: channel 1's fine stage runs at about 2 pA an s cell, where the stacks' junction
leakage takes the coarse boundary step away (doc/notes/bank-channel-1-fine-stage.md). Centring channel 1 needs
less current still, so it needs a fine stage that holds its ratios there first.
