# Bank supply port read as the parameter vdd

## Symptom

The first operating point of the whole bank drew 5 nA from the supply, the reference current alone. Every
bias line sat within a millivolt of ground and every channel's response peaked at the lowest frequency of the
sweep.

## Cause

bpf_bank had its supply and ground as the last two of its 113 ports, on the fourteenth continuation line of
its .subckt header. signoff's header defines `.param vdd`, and ngspice's expansion listed every device of the
bank on the node `{vdd}`, the parameter, instead of the port. The same names at the end of bpf_channel's
one-line header, with twelve ports, are read as nodes.

## Fix

bpf_bank takes in, vcm, iref, vdd and vss first and the outputs and code pins after them. The decks of
benches/bank.py instantiate it in that order, and its test checks the order of the instance line.
