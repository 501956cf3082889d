# Bank benches: CI's time

## Symptom

On eight 2.0 GHz Xeon cores `.ci/run` passed its 7,200 s: the bank's benches alone took over 8,000 s on four
cores, and trimmed stopped at signoff's time-out of 30 minutes a run at slow_cold and slow_cold_caplow.

## Cause

Run one at a time at typical (`signoff sim signoff/bank.toml BENCH --corner typical`, four of them side by
side), with the default sparse solver, trim took 454 s, trimmed 1,490 s, startup 936 s and thd_a 775 s.
ngspice's own counts (`rusage all`) on the trimmed deck show where the time goes:

- Each whole-bank deck spends about 45 s expanding the kit's subcircuits and parsing before it simulates.
- Each AC sweep, .noise sweep and transient finds the operating point anew: about 710 Newton iterations of
  dynamic gmin stepping, 60 s with the sparse solver and 24 s with KLU. trimmed ran twelve .noise sweeps, one
  AC sweep and one transient on one deck, and first read the bank at three codes where it uses one.
- A tone in thd_a is 8,008 time points of two iterations each on one slice, bias_tree and bank_ref, and 70 %
  of its time is the devices' load, which no solver changes.

Nodesets from a first operating point did not help: KLU refuses them, and with the sparse solver 1,818 of them
took 80 s of load for five iterations, while with 342 of them gmin stepping came back and took 505 s.

## Fix

- Every bank deck but the noise deck runs under KLU (benches/bank.py, `bank_deck`), since ngspice runs no
  .noise under KLU. Its figures match the sparse runs to the printed digits (trim, trimmed, startup) or within
  0.0002 points of THD; a whole-bank AC sweep with its operating point fell from about 90 s to about 40 s.
- trimmed splits in two: noise (the twelve .noise sweeps and the AC sweep that refers them to the input, at the
  noise row's three corners) and trimmed (supply current and isolation, under KLU, at every corner). Both trim
  from one reading at code 16.
- The THD benches, whose decks hold one slice and take under 1 GB, move to signoff/bank_thd.toml, which
  `make test` runs on every core once the bank and the channel are done, in place of four cores beside
  the whole bank's 4.5 GB decks. bank.toml and bank_thd.toml include signoff/bank_common.toml.

Five of them side by side, beside a run of signoff/channel.toml on four cores, trim then took 283 s, trimmed
343 s, noise 996 s, startup 498 s and thd_a 664 s.

`.ci/run` on a clean clone on the same machine then took 4,936 s: the bank 3,373 s beside the other
configurations (its noise bench 15 to 28 minutes a corner), then the bank's THD 1,542 s on eight cores.
