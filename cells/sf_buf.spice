* PMOS source-follower output buffer

.subckt sf_buf in out vbuf vdd vss

* follower, well on its source so there is no body effect
* lvt W=1 L=8 puts out near 1.16 V at 8 nA and still leaves the current source 0.2 V at ss, 0 C, 1.62 V
XMF vss in out out sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1

* current source, 8 nA from vbuf
* W=2 L=8 as in the bias contract; 8 nA slews 2 pF at 4 V/ms
XMB out vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1

.ends sf_buf
