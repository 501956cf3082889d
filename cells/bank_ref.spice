* Bank reference: each channel's tail scale a_k from its own copy of vbuf into its own diode

.subckt bank_ref vbuf vcasp kick1 kick2 kick3 kick4 kick5 kick6 kick7 kick8 kick9 kick10 kick11 kick12
+ vnref1 vnref2 vnref3 vnref4 vnref5 vnref6 vnref7 vnref8 vnref9 vnref10 vnref11 vnref12 vdd vss

* Each channel copies the tree's 1 nA buffer diode with n W=2 L=20 units into a diode of c of the tree's
* self-cascoded unit cells, so each cell carries n/c nA against the tree's 5/45, and the DAC legs of that
* channel run at a_k = 9 n / c of channel 6's. The counts were set by simulation of the bank at typical,
* until code 16 landed near every centre. Each diode gets a gate line as in the tree, and a long kick
* PMOS on its own slice's kick node, because channel 1's 104 cells hold about 160 pF.

* channel 1, a_k = 0.087
xleg1 leg1 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ 1 nA
xlegc1 dio1 vcasp leg1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ OTA cascode geometry
xd1bot mid1 dio1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=104 mult=104 $ 104 cells
xd1top dio1 dio1 mid1 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=104 mult=104 $ self-cascode
xgate1 vnref1 vdd dio1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick1 dio1 kick1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 2, a_k = 0.173
xleg2 leg2 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ 1 nA
xlegc2 dio2 vcasp leg2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ OTA cascode geometry
xd2bot mid2 dio2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=52 mult=52 $ 52 cells
xd2top dio2 dio2 mid2 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=51 mult=51 $ self-cascode
xgate2 vnref2 vdd dio2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick2 dio2 kick2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 3, a_k = 0.300
xleg3 leg3 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ 1 nA
xlegc3 dio3 vcasp leg3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ OTA cascode geometry
xd3bot mid3 dio3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=30 mult=30 $ 30 cells
xd3top dio3 dio3 mid3 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=30 mult=30 $ self-cascode
xgate3 vnref3 vdd dio3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick3 dio3 kick3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 4, a_k = 0.462
xleg4 leg4 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ 2 nA
xlegc4 dio4 vcasp leg4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ OTA cascode geometry
xd4bot mid4 dio4 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=39 mult=39 $ 39 cells
xd4top dio4 dio4 mid4 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=39 mult=39 $ self-cascode
xgate4 vnref4 vdd dio4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick4 dio4 kick4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 5, a_k = 0.692
xleg5 leg5 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ 1 nA
xlegc5 dio5 vcasp leg5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1 $ OTA cascode geometry
xd5bot mid5 dio5 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=13 mult=13 $ 13 cells
xd5top dio5 dio5 mid5 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=13 mult=13 $ self-cascode
xgate5 vnref5 vdd dio5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick5 dio5 kick5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 6, a_k = 1.000
xleg6 leg6 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ 2 nA
xlegc6 dio6 vcasp leg6 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ OTA cascode geometry
xd6bot mid6 dio6 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=18 mult=18 $ 18 cells
xd6top dio6 dio6 mid6 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=18 mult=18 $ self-cascode
xgate6 vnref6 vdd dio6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick6 dio6 kick6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 7, a_k = 0.667
xleg7 leg7 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ 2 nA
xlegc7 dio7 vcasp leg7 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ OTA cascode geometry
xd7bot mid7 dio7 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=27 mult=27 $ 27 cells
xd7top dio7 dio7 mid7 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=27 mult=27 $ self-cascode
xgate7 vnref7 vdd dio7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick7 dio7 kick7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 8, a_k = 0.931
xleg8 leg8 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ 3 nA
xlegc8 dio8 vcasp leg8 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ OTA cascode geometry
xd8bot mid8 dio8 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=29 mult=29 $ 29 cells
xd8top dio8 dio8 mid8 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=29 mult=29 $ self-cascode
xgate8 vnref8 vdd dio8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick8 dio8 kick8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 9, a_k = 1.286
xleg9 leg9 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ 2 nA
xlegc9 dio9 vcasp leg9 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ OTA cascode geometry
xd9bot mid9 dio9 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=14 mult=14 $ 14 cells
xd9top dio9 dio9 mid9 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=14 mult=14 $ self-cascode
xgate9 vnref9 vdd dio9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick9 dio9 kick9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 10, a_k = 1.800
xleg10 leg10 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ 2 nA
xlegc10 dio10 vcasp leg10 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ OTA cascode geometry
xd10bot mid10 dio10 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=10 mult=10 $ 10 cells
xd10top dio10 dio10 mid10 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=10 mult=10 $ self-cascode
xgate10 vnref10 vdd dio10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick10 dio10 kick10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 11, a_k = 2.455
xleg11 leg11 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ 3 nA
xlegc11 dio11 vcasp leg11 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ OTA cascode geometry
xd11bot mid11 dio11 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=11 mult=11 $ 11 cells
xd11top dio11 dio11 mid11 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=11 mult=11 $ self-cascode
xgate11 vnref11 vdd dio11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick11 dio11 kick11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

* channel 12, a_k = 3.375
xleg12 leg12 vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ 3 nA
xlegc12 dio12 vcasp leg12 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ OTA cascode geometry
xd12bot mid12 dio12 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 m=8 mult=8 $ 8 cells
xd12top dio12 dio12 mid12 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 m=8 mult=8 $ self-cascode
xgate12 vnref12 vdd dio12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate line
xkick12 dio12 kick12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

.ends bank_ref
