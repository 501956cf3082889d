* Q DAC: vtailq = vtail times 1, 2/3, 1/2, 1/3 for q1 q0 = 00, 01, 10, 11, and 4/5 of that with q2 high

.subckt qdac vtail vcasp vcasn kick q2 q1 q0 vtailq vbnq vdd vss

* code complements
* Inverters use L=1, since a minimum-length PFET leaks about 20 nA at the fast, hot corner.
xinv0p q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv0n q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage
xinv1p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv1n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage
xinv2p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv2n q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* tail copy from vtail
* Two of the tail's five W=4 L=20 units. The vtailq diode below is four such units, 2.5 % shorter, fed
* twice this current by the three-cell NMOS diode, so the Q ratios come from the NMOS cells alone with
* Q at code 3 centred 3 % high. The copy is 160 um2 and the diode 320 um2 because their mismatch lands
* on Q whole.
xqin qinx vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two tail units, 0.40 I_T
xqincasc qin vcasp qinx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

* NMOS diode, three self-cascoded cells (W=10 L=20 under four W=10 L=2 fingers), 600 um2
* Three cells against the legs' six double the current into the vtailq diode, whose four full units need
* twice the current of the two they replace. The cascode is written as the four fingers that are drawn,
* because one W=40 device puts every Q ratio 0.4 % lower in this model.
xqd1bot qdmid1 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqd1top qin qin qdmid1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode, 40x the bottom's W/L in all
xqd2bot qdmid2 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqd2top qin qin qdmid2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqd3bot qdmid3 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqd3top qin qin qdmid3 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode

* power-up kick on the cells' gate
* qin holds the diode and leg cells, about 2,500 um2 of gate, which the 3 nA tail copy would take
* milliseconds to charge after vtail settles.
xkickq qin kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* output legs
* Weights in sixths: 2 always on, 1 off by q0, 2 off by q1, and 1 off by either. The sums give
* 6, 4, 3 and 2 sixths, the same products as a 2/3 leg switched by q0 ahead of a mirror halved
* by q1, with one PMOS copy in place of two.
xqa1bot qamid1 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqa1top vtailq qin qamid1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqa2bot qamid2 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqa2top vtailq qin qamid2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode

xqbbot qbmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqbtop qbsw qin qbmid vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqbsw vtailq q0b qbsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q0 low

xqc1bot qcmid1 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqc1top qcsw qin qcmid1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqc2bot qcmid2 qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqc2top qcsw qin qcmid2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqcsw vtailq q1b qcsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q1 low

xqdlbot qdlmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one cell
xqdltop qdlsw qin qdlmid vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ self-cascode
xqdlswa qdlx q0b qdlsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q0 low
xqdlswb vtailq q1b qdlx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, q1 low

* damping tail gate
* Four full tail units, each its own instance with its own cascode, and q2 switches in a fifth stack of the
* same kind. The diode then carries the same current over 5/4 of the gate, so OTA3's tail and sinks fall to
* exactly 4/5 and Q rises by 5/4. Units must have the tail's own width, because a W=2 unit is not half
* of a W=4 one in this model and does not track it over current.
xqdiode1 qdx1 vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit, 2.5 % shorter than xqin
xqdcasc1 vtailq vcasp qdx1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqdiode2 qdx2 vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit
xqdcasc2 vtailq vcasp qdx2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqdiode3 qdx3 vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit
xqdcasc3 vtailq vcasp qdx3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqdiode4 qdx4 vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit
xqdcasc4 vtailq vcasp qdx4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqdiode5 qdx5 vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=19.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the fifth unit, in with q2
xqdcasc5 qdc5 vcasp qdx5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqd5sw vtailq q2b qdc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, on with q2 high

* damping fold-sink gate, the same chain as vbn in fdac but from vtailq
xqscopy qsx vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=1 mult=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit, 0.20 of OTA3's tail
xqsccasc vbnq vcasp qsx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xqsdcasc vbnq vcasn qsdx vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fold cascode geometry
xqsdiode qsdx vbnq vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 as=0.48 ad=0.48 ps=3.86 pd=3.86 $ as the vbn diode in fdac

.ends qdac
