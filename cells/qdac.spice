* Q DAC: vtailq = vtail times 1, 2/3, 1/2, 1/3 for q1 q0 = 00, 01, 10, 11

.subckt qdac vtail vcasp vcasn q1 q0 vtailq vdd vss

* code complements
* Inverters use L=1, since a minimum-length PFET leaks about 20 nA at the fast, hot corner.
xinv0p q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv0n q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage
xinv1p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv1n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* half-tail copy from vtail
* W=2 L=16 is half of the W=2 L=8 tail within 0.3 % at every corner, and the vtailq diode below
* is the same device, so the Q ratios come from the NMOS cells alone. The cells are
* self-cascoded, so vcasn is not used here.
xqin qinx vtail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the tail by length, as the vtailq diode
xqincasc qin vcasp qinx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

* NMOS diode, six self-cascoded cells (W=10 L=20 under W=40 L=2)
xqdbot qdmid qin vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ six cells, 1200 um2
xqdtop qin qin qdmid vss sky130_fd_pr__nfet_01v8 w=40 l=2 m=6 mult=6 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ self-cascode, 40x the bottom's W/L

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

* tail gate, half the OTA tail
xqdiode qdx vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the W=2 L=8 tail
xqdcasc vtailq vcasp qdx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

.ends qdac
