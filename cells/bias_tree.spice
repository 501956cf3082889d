* Bias tree: reference diode, unit NMOS gate, cascode gates and buffer bias

.subckt bias_tree iref vnref vcasn vcasp vbuf kick vdd vss

* reference diode, 45 unit cells
* Each unit cell is a self-cascoded pair, W=7 L=20 under W=28 L=2 with both gates on the diode
* node, so the bottom device sits at about 4 UT of VDS. A cascode on vcasn would leave these
* low-density diodes too little room between gate and cascode source.
xrefbot refmid iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=45 mult=45 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 0.11 nA a cell, deep weak inversion
xreftop iref iref refmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=45 mult=45 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode, 40x the bottom's W/L

* gate line to the DAC
* vnref reaches the DAC legs through a long NMOS in triode. It carries no DC current, and with
* the legs' gate capacitance it filters the reference diode's noise.
xgate vnref vdd iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high resistance, small area

* buffer bias
xbufbot bufmid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=9 mult=9 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 9 unit cells, 1 nA
xbuftop vbuf vnref bufmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=9 mult=9 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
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
xcpbot cpmid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=11 mult=11 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 11 unit cells, 1.22 nA
xcptop vcasp vnref cpmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=11 mult=11 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode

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
