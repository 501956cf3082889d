* Slice power-up kick through a 100 us supply ramp
.include ../cells/slice_kick.spice

* supply and the 1 nA bench reference ramp up together
vsup vdd 0 pwl(0 0 100u {vdd})
iref vbuf 0 pwl(0 0 100u 1n)
xdiode vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

xdut kick vbuf vdd 0 slice_kick

* the slice's three kick gates (cref in fdac, qin in qdac, the slice's diode in bank_ref)
* The first one's source runs through vdrive, so its current can be read.
vdrive vdd kicks1 0
xkick1 load1 kick kicks1 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkick2 load2 kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkick3 load3 kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58

* loads standing for the kicked diode nodes, one reference cell each
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 as=2.03 ad=2.03 ps=14.58 pd=14.58

* kick at the end of the ramp, then its release to within 50 mV of vdd, about 4 ms
.control
save v(kick) v(vdd) i(vdrive)
tran 1u 20m
meas tran kick_end_v find v(kick) at=100u
meas tran drive_end find i(vdrive) at=100u
let kick_drive_na = 1e9 * drive_end
let gap = v(vdd) - v(kick)
meas tran release_s when gap=0.05 fall=1 from=100u
let release_ms = 1000 * release_s
echo "kick_drive_na = $&kick_drive_na"
echo "release_ms = $&release_ms"
.endc
.end
