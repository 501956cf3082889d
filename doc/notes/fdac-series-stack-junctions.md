# Junction leakage of the s cells at 70 C

## Symptom

The first extraction of the drawn fdac matched the schematic on the dac deck at typical and slow_cold, but not
at fast_hot. There the smallest step rose from 1.96 to 2.42 % and the tail current at code 31 fell by 1.4 %
(`signoff sim signoff/fdac.toml dac --corner fast_hot`, run once with `--schematic` and once without). The fine
step s at the tail was 2.83 % on the extraction and 3.02 % on the schematic.

## Cause

An s cell carries about 30 pA through five L=20 devices in series. The schematic gave every device of the stack
a full contacted end on both sides (as = ad = 2.23 um2, ps = pd = 15.96 um), so each inner node had twice the
junction of the 0.3 um of bare diffusion that is drawn there. At ff and 70 C the leakage of one inner node is a
few pA, which is several percent of the cell current, and it raised s. At 37 C and below it is negligible. The
s of 3.12 % at fast_hot quoted in doc/notes/boundary-step-at-one-nanoamp.md includes this extra leakage.

## Fix

The schematic now splits each drawn inner region between its two devices (as = ad = 1.19 um2, ps = pd = 8.2 um
at W=7.9), and the coarse tops, the fine diode and copy and the switches get the same treatment, so schematic
and extraction agree at every corner. Without the extra leakage s no longer rises at 70 C, and it had fallen to
2.92 % at typical with the new coarse fingers, so the s cells went from W=7.69 to W=7.9 to bring s back to
3.0 % (doc/notes/fdac-coarse-finger-counts.md). The extracted fdac now gives steps of 2.47 to 3.63 % at
typical, slow_cold and fast_hot (`signoff run signoff/fdac.toml`).
