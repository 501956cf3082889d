* Gm-C band-pass biquad of four bulk-driven OTAs

.include ota_bd.spice

.subckt bpf_core in vcm bp lp bp2 lp2 vtail vtailq vcasp vbn vbnq vcasn vdd vss

* integrators
xota1 in vcm bp vtail vcasp vbn vcasn vdd vss ota_bd
xota2 bp vcm lp vtail vcasp vbn vcasn vdd vss ota_bd

* damping, Gm3 set by vtailq and its fold sinks by vbnq, so OTA3 draws in proportion to its tail
xota3 vcm bp bp vtailq vcasp vbnq vcasn vdd vss ota_bd

* feedback from lp
xota4 vcm lp bp vtail vcasp vbn vcasn vdd vss ota_bd

* C1 at bp, four units
* C1c and C1d (and C2c, C2d below) have their own top-plate port, bp2 (lp2), so one drawn core serves
* both straps: the level above ties bp2 to bp for the full capacitor, or to vss for about half of it.
* 22.36 x 22.265 um, smaller than the C2 units so that bp, with two wells and three outputs,
* ends up with the same total capacitance as lp
XC1a bp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
XC1b bp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
XC1c bp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
XC1d bp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1

* C2 at lp, four units
* 22.36 x 22.36 um, with 0.15 pF of wiring and the OTA loads about 4.23 pF at lp,
* which is Gm/(2 pi 954 Hz) for kb = 0.181 at I_T = 7.5 nA
XC2a lp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=1 mult=1
XC2b lp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=1 mult=1
XC2c lp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=1 mult=1
XC2d lp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=1 mult=1

.ends bpf_core
