# bank_centring_high, attempt 1: cell counts from the plan's first estimate

Row: bank_centring_high and bank_centring_low (f0 at code 16 within 2 % of each centre at typical).

Tried: bank_ref's counts from the plan's first a_k, raised or lowered by kb's fall with current (a_k to the
power 1.094), one leg unit below a_k of 0.9 and two above (channel 1: one unit into 83 cells).

Figure: on the schematics, channel 1 +30.7 %, channels 2 to 12 +6.8 to +17.0 %; the extracted core's Cbp and Clp
take about 6 % off (+23 % for channel 1).

Run: `signoff sim signoff/bank.toml codes --corner typical --schematic` (the bench that is now trim's readings).
