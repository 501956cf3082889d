* Hand-written netlist of the core's hierarchy for the PNP placement tests
.subckt ota_bd inp inn out vtail vcasp vbn vcasn vdd vss
xtail t vtail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcas sp vcasp t vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinp fold1 vss sp inp sky130_fd_pr__pfet_01v8 w=4 l=4
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xinn fold2 vss sn inn sky130_fd_pr__pfet_01v8 w=4 l=4 as=2.32 ad=1.16 ps=8.58 pd=8.58
.ends ota_bd
.subckt bpf_core in vcm bp lp bp2 lp2 vtail vtailq vcasp vbn vcasn vdd vss
xota1 in vcm bp vtail vcasp vbn vcasn vdd vss ota_bd
xota2 bp vcm lp vtail vcasp vbn vcasn vdd vss ota_bd
xota3 vcm bp bp vtailq vcasp vbn vcasn vdd vss ota_bd
xota4 vcm lp bp vtail vcasp vbn vcasn vdd vss ota_bd
.ends bpf_core
