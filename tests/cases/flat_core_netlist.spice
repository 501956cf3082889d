* Hand-written flat netlist of the core, in the form of the extraction, for the PNP placement tests
* Pair-source areas differ by OTA so that a swapped terminal shows. X3 and X7 have drain and source
* the other way round, as an extraction may give them.
.subckt bpf_core in vcm bp lp bp2 lp2 vtail vtailq vcasp vbn vbnq vcasn vdd vss
X0 xota1_foldp vss xota1_source in sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 xota1_foldn vss xota1_source vcm sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 xota2_foldp vss xota2_source bp sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=3.1 ps=20.58 w=10 l=1
X3 xota2_source vss xota2_foldn vcm sky130_fd_pr__pfet_01v8 ad=3.1 pd=20.58 as=1.5 ps=20.58 w=10 l=1
X4 xota3_foldp vss xota3_source vcm sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=3.3 ps=20.58 w=10 l=1
X5 xota3_foldn vss xota3_source bp sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=3.3 ps=20.58 w=10 l=1
X6 xota4_foldp vss xota4_source vcm sky130_fd_pr__pfet_01v8 ad=1.5 pd=20.58 as=3.5 ps=20.58 w=10 l=1
X7 xota4_source vss xota4_foldn lp sky130_fd_pr__pfet_01v8 ad=3.5 pd=20.58 as=1.5
+ ps=20.58 w=10 l=1
X8 xota1_source vcasp xota1_ntail vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 xota1_ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X10 xota1_foldp vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=10
X12 xota3_foldp vbnq vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=10
X11 bp lp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265
C0 bp vss 0.21p
C1 lp vss 0.19p
.ends
