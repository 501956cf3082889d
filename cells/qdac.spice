* Q DAC: vtailq = vtail times 1, 2/3, 1/2, 1/3 for q1 q0 = 00, 01, 10, 11

.subckt qdac vtail vcasp vcasn kick q1 q0 vtailq vbnq vdd vss

* code complements
* Inverters use L=1, since a minimum-length PFET leaks about 20 nA at the fast, hot corner.
xinv0p q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv0n q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage
xinv1p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv1n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* tail copy from vtail
* Two of the tail's five W=4 L=20 units, and the vtailq diode below is the same pair of units 3 %
* shorter, so the Q ratios come from the NMOS cells alone with Q at code 3 centred 3 % high. Both
* are 160 um2 because their mismatch lands on Q whole.
xqin qinx vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two tail units, 0.40 I_T
xqincasc qin vcasp qinx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

* NMOS diode, six self-cascoded cells (W=10 L=20 under W=40 L=2)
xqdbot qdmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ six cells, 1200 um2
xqdtop qin qin qdmid vss sky130_fd_pr__nfet_01v8 w=40 l=2 m=6 mult=6 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode, 40x the bottom's W/L

* power-up kick on the cells' gate
* qin holds the diode and leg cells, about 3,400 um2 of gate, which the 3 nA tail copy would take
* milliseconds to charge after vtail settles.
xkickq qin kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* output legs
* Weights in sixths: 2 always on, 1 off by q0, 2 off by q1, and 1 off by either. The sums give
* 6, 4, 3 and 2 sixths, the same products as a 2/3 leg switched by q0 ahead of a mirror halved
* by q1, with one PMOS copy in place of two.
xqabot qamid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ two cells
xqatop vtailq qin qamid vss sky130_fd_pr__nfet_01v8 w=40 l=2 m=2 mult=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode

xqbbot qbmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqbtop qbsw qin qbmid vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode
xqbsw vtailq q0b qbsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q0 low

xqcbot qcmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ two cells
xqctop qcsw qin qcmid vss sky130_fd_pr__nfet_01v8 w=40 l=2 m=2 mult=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode
xqcsw vtailq q1b qcsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q1 low

xqdlbot qdlmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqdltop qdlsw qin qdlmid vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode
xqdlswa qdlx q0b qdlsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q0 low
xqdlswb vtailq q1b qdlx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q1 low

* damping tail gate
xqdiode qdx vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.4 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 3 % shorter than xqin
xqdcasc vtailq vcasp qdx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

* damping fold-sink gate, the same chain as vbn in fdac but from vtailq
xqscopy qsx vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=1 mult=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit, 0.20 of OTA3's tail
xqsccasc vbnq vcasp qsx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqsdcasc vbnq vcasn qsdx vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fold cascode geometry
xqsdiode qsdx vbnq vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 as=0.48 ad=0.48 ps=3.86 pd=3.86 $ as the vbn diode in fdac

.ends qdac
