# Bank benches: memory and the save list

## Symptom

The first runs of the bank's benches side by side were killed by the kernel (ngspice exit -9), and the first
trimmed-bank deck stopped with "no data saved for Noise analysis; analysis not run" at every corner.

## Cause

Every instance of the kit's devices carries its own copy of the binned models, so one extracted bank netlist
of about 2,600 devices takes about 4.5 GB in ngspice, and with every node saved an AC sweep over all 32 codes
took 6.4 GB. Four such runs and a fifth fill the machine's 24 GB. The save list that keeps the AC and transient
vectors small, written ahead of the .noise sweeps, also left those sweeps nothing to write.

## Fix

Every bank deck saves only the outputs and currents that its bench reads, and the noise deck runs its .noise
sweeps before its save line. CI runs signoff/bank.toml on four cores beside the other configurations on four
(Makefile, BANK_JOBS and OTHER_JOBS), which peaks near 20 GB. The bank's THD benches, whose decks hold one slice,
are in signoff/bank_thd.toml and run on the other four cores after the channel.
