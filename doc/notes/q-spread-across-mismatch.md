# Q across mismatch after the tails grew

## Symptom

With every OTA tail grown from one W=2 L=8 (16 um2) to five W=4 L=20 units (400 um2) and qdac's two PMOS
copies grown from 32 to 160 um2, Q at Q code 3 still spread from 2.99 to 3.23 over 20 samples at typical
(sigma 0.066, 2.1 %), against about 1.5 % expected from the tails and copies alone
(`signoff sim signoff/channel.toml q --corner typical --schematic --samples 20`). The minimum at slow_cold
was 2.893 against the row's 2.8.

## Cause

We switched off one device group's mismatch at a time by giving it a huge mult, which the kit's mismatch term
divides by but the current does not see. The 20-sample sigma of Q at code 3 then read:

| Mismatch left out | sigma |
|---|---|
| none | 0.066 |
| mirror loads (W=3 L=10) | 0.053 |
| qdac's two PMOS copies | 0.059 |
| the tails | 0.068 |

So the mirror loads give about 1.3 %, qdac's copies about 1 %, and the tails now little. A mirror ratio error
of e moves an OTA's Gm by e/2, because only half of the output current passes the mirror.

A longer mirror (W=3 L=20) is no cure. Its pole falls to about 15 f0 at the new branch current, the excess
phase lifts Q at code 3 to 3.47, and 1/Q' = 1/Q - 2 f0/fp multiplies every relative error by Q'/Q, so the
spread grew to 2.4 % of the larger Q.

## Fix

The mirror stays W=3 L=10. Q at code 3 was centred 3 % higher instead, with the vtailq diode 3 % shorter than
qdac's input copy (W=4 L=19.4 against W=4 L=20), which leaves Q at code 0 at 1.08 or less against 1.2. In
`signoff run signoff/channel.toml` the 20 samples give Q at code 3 of 2.982 to 3.436 at slow_cold and typical
together, and Q at code 0 of 1.035 to 1.130.
