* Power-up kick of one channel slice

.subckt slice_kick kick vbuf vdd vss

* The capacitor holds kick low through the supply ramp, so the slice's long kick PMOS devices (cref in
* fdac, qin in qdac, and the slice's diode in a bank's reference) pour current into their nodes until the
* sense, a copy of the tree's 1 nA buffer diode, has charged kick to vdd. In a channel the tree's own kick
* pulls vbuf low during the ramp, so the sense carries far more than 1 nA and kick is released 0.2 to 0.5 ms
* after the ramp. A sense of four units released it within 30 us and left channel 7 of the bank 2.5 % nearer
* its start-up limit, so it stays one unit.
* The three W=1 L=10 kick gates load kick with about 170 fF while they conduct. The bank's start-up needs
* eight times that, and 32 x 32 um keeps more than ten times at the low-capacitance corner.
xsense kick vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the buffer diode, 1 nA
xkickcap kick vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1 mult=1 $ 2.07 pF, 1.83 to 2.32 pF over the corners

.ends slice_kick
