* Frequency DAC: fine stage (1 + n s) times coarse stage G^c, s = 3.0 %, G = 1.246

.subckt fdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd vss

* code complements
* Inverters use L=1, since a minimum-length PFET leaks about 20 nA at the fast, hot corner.
xinv3p f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv3n f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage
xinv4p f4b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for low leakage
xinv4n f4b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* fine unit leg, always on
xunitbot unitmid vnref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 m=9 mult=9 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 9 unit cells, half the reference, 1260 um2
xunittop fsum vnref unitmid vss sky130_fd_pr__nfet_01v8 w=28 l=2 m=9 mult=9 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ self-cascode, 40x the bottom's W/L

* fine leg s (f0)
* One s cell is five W=7.69 L=20 in series under a W=7.69 L=2 cascode, all gates on vnref, and
* legs 2s and 4s are two and four cells. A series stack does not scale as 1/n in this model, so
* the width was set by simulation to give s = 3.0 % at typical.
xs1a s1a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ s cell, wide bin like the unit cell
xs1b s1b vnref s1a vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ s cell
xs1c s1c vnref s1b vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ s cell
xs1d s1d vnref s1c vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ s cell
xs1e s1e vnref s1d vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ s cell
xs1top s1sw vnref s1e vss sky130_fd_pr__nfet_01v8 w=7.69 l=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ self-cascode, 50x the stack's W/L
xs1sw fsum f0 s1sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, leaks far below the 75 pA leg

* fine leg 2s (f1)
xs2a s2a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ two s cells
xs2b s2b vnref s2a vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ two s cells
xs2c s2c vnref s2b vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ two s cells
xs2d s2d vnref s2c vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ two s cells
xs2e s2e vnref s2d vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ two s cells
xs2top s2sw vnref s2e vss sky130_fd_pr__nfet_01v8 w=7.69 l=2 m=2 mult=2 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ self-cascode
xs2sw fsum f1 s2sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* fine leg 4s (f2)
xs4a s4a vnref vss vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ four s cells
xs4b s4b vnref s4a vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ four s cells
xs4c s4c vnref s4b vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ four s cells
xs4d s4d vnref s4c vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ four s cells
xs4e s4e vnref s4d vss sky130_fd_pr__nfet_01v8 w=7.69 l=20 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ four s cells
xs4top s4sw vnref s4e vss sky130_fd_pr__nfet_01v8 w=7.69 l=2 m=4 mult=4 as=2.23 ad=2.23 ps=15.96 pd=15.96 $ self-cascode
xs4sw fsum f2 s4sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long for low leakage

* fine sum diode and its copy to the coarse stage
xfdiode fdmid fsum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.0 to 1.2 nA
xfdcasc fsum vcasp fdmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ OTA cascode geometry
xfcopy fcmid fsum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.40 of the diode
xfccasc cref vcasp fcmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the diode's cascode

* coarse reference diode
xcrefbot crefmid cref vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ sets I_T(16), trimmed by simulation
xcreftop cref cref crefmid vss sky130_fd_pr__nfet_01v8 w=64 l=2 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ self-cascode, 4x the bottom's width

* coarse legs 1, G, G^2, G^3
* Bottom widths are 38.65 um times G^c, each at 770 um2 of gate or more, and each leg passes
* two series switches decoded from f4 f3 above its cascode.
xc0bot c0mid cref vss vss sky130_fd_pr__nfet_01v8 w=38.65 l=20 as=11.21 ad=11.21 ps=77.88 pd=77.88 $ weight 1
xc0top c0sw cref c0mid vss sky130_fd_pr__nfet_01v8 w=154.6 l=2 as=44.83 ad=44.83 ps=309.78 pd=309.78 $ self-cascode, 4x width
xc0swa c0x f3b c0sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f3 low
xc0swb vtail f4b c0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f4 low

xc1bot c1mid cref vss vss sky130_fd_pr__nfet_01v8 w=48.16 l=20 as=13.97 ad=13.97 ps=96.9 pd=96.9 $ weight G
xc1top c1sw cref c1mid vss sky130_fd_pr__nfet_01v8 w=192.6 l=2 as=55.85 ad=55.85 ps=385.78 pd=385.78 $ self-cascode, 4x width
xc1swa c1x f3 c1sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f3 high
xc1swb vtail f4b c1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f4 low

xc2bot c2mid cref vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ weight G^2
xc2top c2sw cref c2mid vss sky130_fd_pr__nfet_01v8 w=240 l=2 as=69.6 ad=69.6 ps=480.58 pd=480.58 $ self-cascode, 4x width
xc2swa c2x f3b c2sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f3 low
xc2swb vtail f4 c2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f4 high

xc3bot c3mid cref vss vss sky130_fd_pr__nfet_01v8 w=74.76 l=20 as=21.68 ad=21.68 ps=150.1 pd=150.1 $ weight G^3
xc3top c3sw cref c3mid vss sky130_fd_pr__nfet_01v8 w=299 l=2 as=86.71 ad=86.71 ps=598.58 pd=598.58 $ self-cascode, 4x width
xc3swa c3x f3 c3sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f3 high
xc3swb vtail f4 c3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, f4 high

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
