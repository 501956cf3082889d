* Bias tree: reference diode, unit NMOS gate, cascode gates and buffer bias

.subckt bias_tree iref vnref vcasn vcasp vbuf vdd vss

* reference diode, 18 unit cells
* Each unit cell is a self-cascoded pair, W=7 L=20 under W=28 L=2 with both gates on the diode
* node, so the bottom device sits at about 4 UT of VDS. A cascode on vcasn would leave these
* low-density diodes too little room between gate and cascode source.
xrefbot refmid iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=18 mult=18 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 5 nA over 2520 um2, deep weak inversion
xreftop iref iref refmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=18 mult=18 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode, 40x the bottom's W/L

* gate line to the DAC
* vnref reaches the DAC legs through a long NMOS in triode. It carries no DC current, and with
* the legs' gate capacitance it filters the reference diode's noise.
xgate vnref vdd iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high resistance, small area

* buffer bias
xbufbot bufmid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=14 mult=14 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 14 unit cells, 3.9 nA
xbuftop vbuf vnref bufmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=14 mult=14 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode
xbufdiode vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ buffer device scaled by length, 8 nA in the buffer

* NMOS cascode gate
* Two stacked diodes. The wide bottom one sets the fold sink's VDS, and the top one is three
* W=2 L=2 in series, near the OTA cascode's density.
xcnsrc vcasn vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.4 of the buffer device, 3.2 nA
xcnta vcasn vcasn cnta vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry
xcntb cnta vcasn cntb vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry
xcntc cntb vcasn cnbot vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry
xcnbot cnbot cnbot vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 as=29 ad=29 ps=200.58 pd=200.58 $ wide for a VGS near 270 mV

* PMOS cascode gate
* A W=2 L=2 diode like the OTA cascode, and under it an NMOS diode that drops vcasp far enough
* to leave the tail about 240 mV of VSD. No PMOS diode gets that small a drop at nanoamps,
* because |Vtp| is near 1 V.
xcpdiode cpg cpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode geometry, lower density
xcpshift cpg cpg vcasp vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ wide and short for a small drop
xcpbot cpmid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=9 mult=9 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 9 unit cells, 2.5 nA
xcptop vcasp vnref cpmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=9 mult=9 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode

* power-up kick
* The 5 nA reference alone needs about 4 ms to charge the DAC's gates. A PMOS pours current into the
* reference diode until the buffer leg's copy charges the kick node, which the capacitor holds low
* through the supply ramp. Once the tree runs the kick device sits at VSG = 0.
xkick iref kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, so its off leakage stays in the fA
xsense kick vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the buffer diode
xkickcap kick vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 $ 0.2 pF holds the kick on through the ramp

.ends bias_tree
