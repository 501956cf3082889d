* Frequency DAC: fine stage (1 + n s) times coarse stage G^c, s = 3.0 %, G = 1.246

.subckt fdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd vss

* code complements
* Inverters use L=1, since a minimum-length PFET leaks about 20 nA at the fast, hot corner.
xinv3p f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.15 ad=0.29 ps=1.3 pd=2.58 $ long for low leakage
xinv3n f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ long for low leakage
xinv4p f4b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.15 ad=0.29 ps=1.3 pd=2.58 $ long for low leakage
xinv4n f4b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ long for low leakage

* fine unit leg, always on
* Nine self-cascoded cells, each W=7 L=20 under W=28 L=2, drawn apart with their own mid nodes.
* 1260 um2 of gate at 1 nA, a fifth of the bias tree's 45-cell reference.
xunit1bot unit1mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ wide bin like the reference cells
xunit1top fsum vnref unit1mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode, 40x the bottom's W/L
xunit2bot unit2mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit2top fsum vnref unit2mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit3bot unit3mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit3top fsum vnref unit3mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit4bot unit4mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit4top fsum vnref unit4mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit5bot unit5mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit5top fsum vnref unit5mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit6bot unit6mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit6top fsum vnref unit6mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit7bot unit7mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit7top fsum vnref unit7mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit8bot unit8mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit8top fsum vnref unit8mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58
xunit9bot unit9mid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xunit9top fsum vnref unit9mid vss sky130_fd_pr__nfet_01v8 w=28 l=2 as=8.12 ad=8.12 ps=56.58 pd=56.58

* fine leg s (f0)
* One s cell is five W=7.9 L=20 in series under a W=7.9 L=2 cascode, all gates on vnref, and
* legs 2s and 4s are two and four cells, each with its own inner nodes. A series stack does not scale
* as 1/n in this model, so the width was set by simulation to give s = 3.0 % at typical.
* Each inner node is the drawn 0.3 um of bare diffusion, split between its two devices. Giving
* both devices a full contacted end there doubles the junction leakage, which adds 0.2 points to s at 70 C.
xs1a s1a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2 $ wide bin like the unit cell
xs1b s1b vnref s1a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs1c s1c vnref s1b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs1d s1d vnref s1c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs1e s1e vnref s1d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs1top s1sw vnref s1e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38 $ self-cascode, 50x the stack's W/L
xs1sw fsum f0 s1sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, leaks far below the 75 pA leg

* fine leg 2s (f1), two s cells
xs21a s21a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs21b s21b vnref s21a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs21c s21c vnref s21b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs21d s21d vnref s21c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs21e s21e vnref s21d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs21top s2sw vnref s21e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs22a s22a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs22b s22b vnref s22a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs22c s22c vnref s22b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs22d s22d vnref s22c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs22e s22e vnref s22d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs22top s2sw vnref s22e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs2sw fsum f1 s2sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* fine leg 4s (f2), four s cells
xs41a s41a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs41b s41b vnref s41a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs41c s41c vnref s41b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs41d s41d vnref s41c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs41e s41e vnref s41d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs41top s4sw vnref s41e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs42a s42a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs42b s42b vnref s42a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs42c s42c vnref s42b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs42d s42d vnref s42c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs42e s42e vnref s42d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs42top s4sw vnref s42e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs43a s43a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs43b s43b vnref s43a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs43c s43c vnref s43b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs43d s43d vnref s43c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs43e s43e vnref s43d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs43top s4sw vnref s43e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs44a s44a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=2.29 ad=1.19 ps=16.38 pd=8.2
xs44b s44b vnref s44a vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs44c s44c vnref s44b vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs44d s44d vnref s44c vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs44e s44e vnref s44d vss sky130_fd_pr__nfet_01v8 w=7.9 l=20 as=1.19 ad=1.19 ps=8.2 pd=8.2
xs44top s4sw vnref s44e vss sky130_fd_pr__nfet_01v8 w=7.9 l=2 as=1.19 ad=2.29 ps=8.2 pd=16.38
xs4sw fsum f2 s4sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* fine sum diode and its copy to the coarse stage
xfdiode fdmid fsum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.3 ps=4.58 pd=2.3 $ 1.0 to 1.2 nA
xfdcasc fsum vcasp fdmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.3 ad=0.58 ps=2.3 pd=4.58 $ OTA cascode geometry
xfcopy fcmid fsum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.3 ps=4.58 pd=2.3 $ 0.40 of the diode
xfccasc cref vcasp fcmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.3 ad=0.58 ps=2.3 pd=4.58 $ as the diode's cascode

* coarse reference diode, seven fingers in the legs' row
xcrefbot crefmid cref vss vss sky130_fd_pr__nfet_01v8 w=2.31 l=20 m=7 mult=7 as=0.67 ad=0.67 ps=5.2 pd=5.2 $ sets I_T(16), width trimmed by simulation
xcreftop cref cref crefmid vss sky130_fd_pr__nfet_01v8 w=9.24 l=2 m=7 mult=7 as=1.39 ad=1.39 ps=9.54 pd=9.54 $ self-cascode, 4x width

* coarse legs 1, G, G^2, G^3
* Equal W=2.415 L=20 fingers, 16, 20, 25 and 31 of them (ratios 1.25, 1.25 and 1.24), interleaved
* with the reference in one row. A leg's fingers share one strapped mid node, so each level is one
* instance of parallel devices. Each leg passes two series switches decoded from f4 f3 above its cascode.
xc0bot c0mid cref vss vss sky130_fd_pr__nfet_01v8 w=2.415 l=20 m=16 mult=16 as=0.7 ad=0.7 ps=5.41 pd=5.41 $ weight 1, 773 um2
xc0top c0sw cref c0mid vss sky130_fd_pr__nfet_01v8 w=9.66 l=2 m=16 mult=16 as=1.45 ad=1.45 ps=9.96 pd=9.96 $ self-cascode, 4x width
xc0swa c0x f3b c0sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.063 ps=1.42 pd=0.72 $ switch, f3 low
xc0swb vtail f4b c0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ switch, f4 low

xc1bot c1mid cref vss vss sky130_fd_pr__nfet_01v8 w=2.415 l=20 m=20 mult=20 as=0.7 ad=0.7 ps=5.41 pd=5.41 $ weight G, 966 um2
xc1top c1sw cref c1mid vss sky130_fd_pr__nfet_01v8 w=9.66 l=2 m=20 mult=20 as=1.45 ad=1.45 ps=9.96 pd=9.96 $ self-cascode, 4x width
xc1swa c1x f3 c1sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.063 ps=1.42 pd=0.72 $ switch, f3 high
xc1swb vtail f4b c1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ switch, f4 low

xc2bot c2mid cref vss vss sky130_fd_pr__nfet_01v8 w=2.415 l=20 m=25 mult=25 as=0.7 ad=0.7 ps=5.41 pd=5.41 $ weight G^2, 1208 um2
xc2top c2sw cref c2mid vss sky130_fd_pr__nfet_01v8 w=9.66 l=2 m=25 mult=25 as=1.45 ad=1.45 ps=9.96 pd=9.96 $ self-cascode, 4x width
xc2swa c2x f3b c2sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.063 ps=1.42 pd=0.72 $ switch, f3 low
xc2swb vtail f4 c2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ switch, f4 high

xc3bot c3mid cref vss vss sky130_fd_pr__nfet_01v8 w=2.415 l=20 m=31 mult=31 as=0.7 ad=0.7 ps=5.41 pd=5.41 $ weight G^3, 1497 um2
xc3top c3sw cref c3mid vss sky130_fd_pr__nfet_01v8 w=9.66 l=2 m=31 mult=31 as=1.45 ad=1.45 ps=9.96 pd=9.96 $ self-cascode, 4x width
xc3swa c3x f3 c3sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.063 ps=1.42 pd=0.72 $ switch, f3 high
xc3swb vtail f4 c3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.063 ad=0.12 ps=0.72 pd=1.42 $ switch, f4 high

* tail gate, 0.20 of the OTA tail
* One of the tail's five W=4 L=20 units, so the ratio holds at every corner and code. Its mismatch is
* common to all four OTAs, so it needs no more area than that.
xtdiode tdx vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=1 mult=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit
xtdcasc vtail vcasp tdx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry

* fold-sink gate, sinks at 0.76 of the tail
xtcopy tcx vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=1 mult=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one tail unit, 0.20 I_T
xtccasc vbn vcasp tcx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xsdcasc vbn vcasn sdx vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fold cascode geometry
xsdiode sdx vbn vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 as=0.48 ad=0.48 ps=3.86 pd=3.86 $ 0.27 of the W=3 L=10 sink's W/L, trimmed by simulation for 0.76 I_T

* power-up kick on the coarse gate
* cref holds the coarse reference and legs, about 7,000 um2 of gate, which the 0.4 nA fine copy alone
* would take many milliseconds to charge. The kick node is low only while the bias tree starts.
xkickc cref kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, off leakage in the fA

.ends fdac
