* PMOS source-follower output buffer

.subckt sf_buf in out vbuf vdd vss

* follower, well on its source so there is no body effect
* lvt W=1 L=8 puts out near 1.12 V at 4 nA and still leaves the current source 0.26 V at ss, 0 C, 1.62 V
XMF vss in out out sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1

* current source, 4 nA from vbuf
* Four units of the bias tree's W=2 L=20 buffer diode, which carries 1 nA. 4 nA slews 2 pF at
* 2 V/ms, enough for 75 mV peak at 954 Hz.
XMB out vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4

.ends sf_buf
