* Bias tree: reference diode, unit NMOS gate, cascode gates and buffer bias

.subckt bias_tree iref vnref vcasn vcasp vbuf kick vdd vss

* reference diode, 45 unit cells
* Each unit cell is a self-cascoded pair, W=7 L=20 under W=28 L=2 with both gates on the diode
* node, so the bottom device sits at about 4 UT of VDS. A cascode on vcasn would leave these
* low-density diodes too little room between gate and cascode source.
* Every cell is its own instance, as drawn. Keep the W=28 top device in one finger, because
* narrower fingers move the leg currents against the reference by up to 3 %.
xref1bot refmid1 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 0.11 nA a cell, deep weak inversion
xref1top iref iref refmid1 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode, 40x the bottom's W/L
xref2bot refmid2 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref2top iref iref refmid2 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref3bot refmid3 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref3top iref iref refmid3 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref4bot refmid4 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref4top iref iref refmid4 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref5bot refmid5 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref5top iref iref refmid5 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref6bot refmid6 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref6top iref iref refmid6 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref7bot refmid7 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref7top iref iref refmid7 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref8bot refmid8 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref8top iref iref refmid8 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref9bot refmid9 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref9top iref iref refmid9 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref10bot refmid10 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref10top iref iref refmid10 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref11bot refmid11 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref11top iref iref refmid11 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref12bot refmid12 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref12top iref iref refmid12 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref13bot refmid13 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref13top iref iref refmid13 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref14bot refmid14 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref14top iref iref refmid14 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref15bot refmid15 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref15top iref iref refmid15 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref16bot refmid16 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref16top iref iref refmid16 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref17bot refmid17 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref17top iref iref refmid17 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref18bot refmid18 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref18top iref iref refmid18 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref19bot refmid19 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref19top iref iref refmid19 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref20bot refmid20 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref20top iref iref refmid20 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref21bot refmid21 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref21top iref iref refmid21 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref22bot refmid22 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref22top iref iref refmid22 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref23bot refmid23 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref23top iref iref refmid23 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref24bot refmid24 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref24top iref iref refmid24 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref25bot refmid25 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref25top iref iref refmid25 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref26bot refmid26 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref26top iref iref refmid26 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref27bot refmid27 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref27top iref iref refmid27 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref28bot refmid28 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref28top iref iref refmid28 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref29bot refmid29 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref29top iref iref refmid29 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref30bot refmid30 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref30top iref iref refmid30 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref31bot refmid31 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref31top iref iref refmid31 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref32bot refmid32 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref32top iref iref refmid32 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref33bot refmid33 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref33top iref iref refmid33 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref34bot refmid34 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref34top iref iref refmid34 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref35bot refmid35 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref35top iref iref refmid35 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref36bot refmid36 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref36top iref iref refmid36 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref37bot refmid37 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref37top iref iref refmid37 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref38bot refmid38 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref38top iref iref refmid38 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref39bot refmid39 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref39top iref iref refmid39 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref40bot refmid40 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref40top iref iref refmid40 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref41bot refmid41 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref41top iref iref refmid41 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref42bot refmid42 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref42top iref iref refmid42 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref43bot refmid43 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref43top iref iref refmid43 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref44bot refmid44 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref44top iref iref refmid44 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xref45bot refmid45 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xref45top iref iref refmid45 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode

* gate line to the DAC
* vnref reaches the DAC legs through a long NMOS in triode. It carries no DC current, and with
* the legs' gate capacitance it filters the reference diode's noise.
xgate vnref vdd iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high resistance, small area

* buffer bias
xbuf1bot bufmid1 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 9 cells, 1 nA
xbuf1top vbuf vnref bufmid1 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf2bot bufmid2 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf2top vbuf vnref bufmid2 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf3bot bufmid3 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf3top vbuf vnref bufmid3 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf4bot bufmid4 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf4top vbuf vnref bufmid4 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf5bot bufmid5 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf5top vbuf vnref bufmid5 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf6bot bufmid6 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf6top vbuf vnref bufmid6 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf7bot bufmid7 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf7top vbuf vnref bufmid7 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf8bot bufmid8 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf8top vbuf vnref bufmid8 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbuf9bot bufmid9 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xbuf9top vbuf vnref bufmid9 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbufdiode vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one of the four units in sf_buf's source

* NMOS cascode gate
* Two stacked diodes. The wide bottom one sets the fold sink's VDS, and the top one is ten W=2 L=2
* in series, the fold cascode's geometry. A single long device drops 20 to 40 mV less, because Vt
* moves with L, and a chain of narrow ones drifts by 7 mV across the corners.
xcnsrc vcasn vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 with the buffer diode, 1 nA
xcnt1 vcasn vcasn cnt1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry
xcnt2 cnt1 vcasn cnt2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt3 cnt2 vcasn cnt3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt4 cnt3 vcasn cnt4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt5 cnt4 vcasn cnt5 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt6 cnt5 vcasn cnt6 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt7 cnt6 vcasn cnt7 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt8 cnt7 vcasn cnt8 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt9 cnt8 vcasn cnt9 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnt10 cnt9 vcasn cnbot vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ chain
xcnbot cnbot cnbot vss vss sky130_fd_pr__nfet_01v8 w=31.25 l=20 as=9.06 ad=9.06 ps=63.08 pd=63.08 $ wide for a VGS near 270 mV, 625 um2

* PMOS cascode gate
* A W=2 L=2 diode like the OTA cascode, and under it an NMOS diode that drops vcasp far enough
* to leave the tail about 240 mV of VSD. No PMOS diode gets that small a drop at nanoamps,
* because |Vtp| is near 1 V. The shift is sized to its leg at 63 pA per um of width.
xcpdiode cpg cpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry, 1.22 nA
xcpshift cpg cpg vcasp vss sky130_fd_pr__nfet_01v8 w=19.56 l=2 as=5.67 ad=5.67 ps=39.7 pd=39.7 $ wide and short for a small drop, 63 pA/um
xcp1bot cpmid1 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 11 cells, 1.22 nA
xcp1top vcasp vnref cpmid1 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp2bot cpmid2 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp2top vcasp vnref cpmid2 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp3bot cpmid3 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp3top vcasp vnref cpmid3 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp4bot cpmid4 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp4top vcasp vnref cpmid4 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp5bot cpmid5 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp5top vcasp vnref cpmid5 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp6bot cpmid6 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp6top vcasp vnref cpmid6 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp7bot cpmid7 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp7top vcasp vnref cpmid7 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp8bot cpmid8 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp8top vcasp vnref cpmid8 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp9bot cpmid9 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp9top vcasp vnref cpmid9 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp10bot cpmid10 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp10top vcasp vnref cpmid10 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xcp11bot cpmid11 vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ one cell
xcp11top vcasp vnref cpmid11 vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode

* power-up kick
* The 5 nA reference alone needs about 5 ms to charge the DAC's gates. A PMOS pours current into the
* reference diode until the buffer leg's copy charges the kick node, which the capacitor holds low
* through the supply ramp. Once the tree runs the kick device sits at VSG = 0.
* The kick node is a port, so a block can hang its own long PMOS on any bias node above about
* 1,000 um2 of gate. vnref needs none here, because xgate joins it to iref within a few microseconds.
xkick iref kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, so its off leakage stays in the fA
xsense kick vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the buffer diode
xkickcap kick vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1 $ 1.8 pF holds the kick on through the ramp

.ends bias_tree
