# bank_q_typical_high, attempt 3: channel 8 back at 011

Rows: bank_q_typical_high (within 10 % of Table 3.1 at typical) and bank_q_high (within 15 % at every corner).

Tried: channel 7 at 110 and channel 8 at 011, the code of each that lands nearer its Table 3.1 Q with room at
the other corners. A half-C channel has nothing between about 2.99 and 3.71 at typical (the half strap raises Q
by about 15 % near Q code 3, doc/notes/core-half-strap.md), so the one lands 11.0 % under channel 8's 3.36 and
the other 10.6 % over it.

Figure: channel 8 at 3.715, +10.6 % at typical, and +16.2 % at fast_hot, where channels 9 to 12 read +15.7 to
+15.8 %. Channel 7 at 110 reads -9.3 % at typical and -6.1 % at fast_hot.

Run: `signoff run signoff/bank.toml`.

Out of reach with these codes: the Q steps of qdac (1, 2/3, 1/2, 1/3 and 4/5 of each) leave a gap of 24 % around
channel 8's Q in a half-C channel. A finer step or a half-strap Q correction is a change to qdac or the core
that every channel shares.
