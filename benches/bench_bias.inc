* Bench-only bias fixture: ideal reference currents into diode-connected kit devices

.subckt bench_bias vtail vtailq vbn vbnq vcasn vcasp vbuf vdd vss it=7.5n itq=3.75n ibuf=4n icas=60n

* tail gate, cascoded as in the OTA
XTAIL ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
XTAILC vtail vcasp ntail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ITAIL vtail vss {it}

* damping tail gate
XTAILQ ntailq vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
XTAILQC vtailq vcasp ntailq vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ITAILQ vtailq vss {itq}

* fold sink gates, 0.75 of each tail
XSINK nsink vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
XSINKC vbn vcasn nsink vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ISINK vdd vbn {0.75*it}
XSINKQ nsinkq vbnq vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
XSINKQC vbnq vcasn nsinkq vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ISINKQ vdd vbnq {0.75*itq}

* cascode gates
* Long, narrow diodes at a high bench current, so the cascodes they bias sit near 0.2 V
* from the rail even in weak inversion, where the offset grows only as UT ln(ratio).
XCASN vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=1 mult=1
ICASN vdd vcasn {icas}
XCASP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=1 mult=1
ICASP vcasp vss {icas}

* vbuf line, the tree's 1 nA buffer diode as four units at 4 nA
XBUF vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
IBUF vbuf vss {ibuf}

.ends bench_bias
