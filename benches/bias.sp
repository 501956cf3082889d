* Bias blocks with OTA replica loads, frequency code 16, Q code 2

vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
iref vddb iref 5n

xbias iref vnref vcasn vcasp vbuf vddb 0 bias_tree
xfdac vnref vcasn vcasp f4 f3 f2 f1 f0 vtail vbn vddb 0 fdac
xqdac vtail vcasp vcasn q1 q0 vtailq vddb 0 qdac

* code 16, Q code 2
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vq1 q1 0 {vdd}
vq0 q0 0 0

* tail replica at vtail, drain at the input pair's source
xtail tmid vtail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtailc tdrain vcasp tmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtd tdrain 0 0.8

* tail replica at vtailq
xtailq qmid vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtailqc qdrain vcasp qmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vqd qdrain 0 0.8

* fold-sink replica, drain at the folding node
xsink smid vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsinkc sdrain vcasn smid 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsd vdd sdrain 0.9

* buffer source device
xbuf bdrain vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
vbd bdrain 0 1.2

.control
op
let itail = i(vtd)*1e9
let itailq = i(vqd)*1e9
let isink = i(vsd)*1e9
let ibuf = i(vbd)*1e9
let ibias = -i(vbias)*1e9
let vdssink = v(smid)*1000
let vsdtail = (v(vdd)-v(tmid))*1000
echo itail_na = $&itail
echo isink_na = $&isink
echo itailq_na = $&itailq
echo ibuf_na = $&ibuf
echo ibias_na = $&ibias
echo vds_sink_mv = $&vdssink
echo vsd_tail_mv = $&vsdtail
* bias rails, for the log only
let vnr = v(vnref)
let vcn = v(vcasn)
let vcp = v(vcasp)
let vt = v(vtail)
let vn = v(vbn)
let vtq = v(vtailq)
let vb = v(vbuf)
echo node voltages: vnref $&vnr vcasn $&vcn vcasp $&vcp vtail $&vt vbn $&vn vtailq $&vtq vbuf $&vb
.endc
