# bank_dac_ch01_boundary_min, attempt 2: channel 1 at 114 cells

Row: bank_dac_ch01_boundary_min (at least 1.5 %).

Tried: channel 1's diode at 114 cells (a_k 0.079), to centre its code 16.

Figure: -0.044 % at typical (code 23 to 24), and the smallest step -0.009 %, so the DAC is no longer monotonic
there.

Run: `signoff sim signoff/bank.toml dac_ch01 --corner typical`.

The boundary step falls with channel 1's current, so no cell count meets this row. The cause and what a fix
needs are in doc/notes/bank-channel-1-fine-stage.md.
