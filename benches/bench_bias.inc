* Bench-only bias fixture: ideal reference currents into diode-connected kit devices

.subckt bench_bias vtail vtailq vbn vcasn vcasp vbuf vdd vss it=7.5n itq=3.75n ibuf=8n icas=60n

* tail gate, cascoded as in the OTA
XTAIL ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
XTAILC vtail vcasp ntail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ITAIL vtail vss {it}

* damping tail gate
XTAILQ ntailq vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
XTAILQC vtailq vcasp ntailq vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ITAILQ vtailq vss {itq}

* fold sink gate
XSINK nsink vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
XSINKC vbn vcasn nsink vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
ISINK vdd vbn {it}

* cascode gates
* Long, narrow diodes at a high bench current, so the cascodes they bias sit near 0.2 V
* from the rail even in weak inversion, where the offset grows only as UT ln(ratio).
XCASN vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=1 mult=1
ICASN vdd vcasn {icas}
XCASP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=1 mult=1
ICASP vcasp vss {icas}

* buffer current source gate
XBUF vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
IBUF vbuf vss {ibuf}

.ends bench_bias
