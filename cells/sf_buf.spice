* PMOS source-follower output buffer

.subckt sf_buf in out vbias vdd vss

* follower, well on its source so there is no body effect
* lvt W=1 L=8 puts out near 1.12 V at 4.5 nA and still leaves the current source 0.26 V at the signal's
* peak at ss, 0 C, 1.62 V, and 0.19 V at channel 12's 15 nA
XMF vss in out out sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1

* current source from the channel's vtail
* Three of the OTA tail's five W=4 L=20 units, 0.6 I_T (4.6 nA in channel 6), so the follower scales
* with each channel of a bank and tracks the trim. Channel 12 needs 5.8 nA to slew 2 pF at 80 mV
* peak and 5756 Hz, and 0.6 of its 24.8 nA tail gives 15 nA.
XMB out vbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3 mult=3

.ends sf_buf
