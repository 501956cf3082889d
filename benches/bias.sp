* Bias blocks with OTA replica loads, frequency code 16, Q code 2
.include ../cells/fdac.spice
.include ../cells/qdac.spice

vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vtree vddt 0 {vdd}
iref vddb iref 5n

xbias iref vnref vcasn vcasp vbuf kick vddt 0 bias_tree
xfdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vddb 0 fdac
xqdac vtail vcasp vcasn kick q2 q1 q0 vtailq vbnq vddb 0 qdac

* code 16, Q code 2
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vq2 q2 0 0
vq1 q1 0 {vdd}
vq0 q0 0 0

* tail replica at vtail, drain at the input pair's source
xtail tmid vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
xtailc tdrain vcasp tmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtd tdrain 0 0.8

* tail replica at vtailq
xtailq qmid vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
xtailqc qdrain vcasp qmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vqd qdrain 0 0.8

* fold-sink replica, drain at the folding node
xsink smid vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsinkc sdrain vcasn smid 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsd vdd sdrain 0.9

* damping fold-sink replica
xsinkq sqmid vbnq 0 0 sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsinkqc sqdrain vcasn sqmid 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsqd vdd sqdrain 0.9

* buffer source device
xbuf bdrain vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
vbd bdrain 0 1.2

* bias tree legs, copied at their own drain voltages
* Each copy repeats its leg's devices, and a unity VCVS holds the drain at the tree's node without
* loading it, so the copy carries what the leg carries.
xlbufbot lbufmid vnref 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 m=9 mult=9 as=2.03 ad=2.03 ps=14.58 pd=14.58
xlbuftop lbufd vnref lbufmid 0 sky130_fd_pr__nfet_01v8 w=28 l=2 m=9 mult=9 as=8.12 ad=8.12 ps=56.58 pd=56.58
vlbuf lbufe lbufd 0
elbuf lbufe 0 vbuf 0 1

xlcn lcnd vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlcn lcnd lcne 0
elcn lcne 0 vcasn 0 1

xlcpbot lcpmid vnref 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 m=11 mult=11 as=2.03 ad=2.03 ps=14.58 pd=14.58
xlcptop lcpd vnref lcpmid 0 sky130_fd_pr__nfet_01v8 w=28 l=2 m=11 mult=11 as=8.12 ad=8.12 ps=56.58 pd=56.58
vlcp lcpe lcpd 0
elcp lcpe 0 vcasp 0 1

.control
op
let itail = i(vtd)*1e9
let itailq = i(vqd)*1e9
let isink = i(vsd)*1e9
let isinkq = i(vsqd)*1e9
let sink_ratio = i(vsd)/i(vtd)
let sinkq_ratio = i(vsqd)/i(vqd)
let ibuf = i(vbd)*1e9
let ibias = -(i(vbias)+i(vtree))*1e9
let itree = -i(vtree)*1e9
let ilegbuf = i(vlbuf)*1e9
let ilegcasn = i(vlcn)*1e9
let ilegcasp = i(vlcp)*1e9
let ilegsum = ilegbuf+ilegcasn+ilegcasp
let ibufratio = ibuf/ilegbuf
let icasnratio = ilegcasn/ilegbuf
let vcpv = v(vcasp)
let vcnv = v(vcasn)
let vbv = v(vbuf)
let vdssink = v(smid)*1000
let vsdtail = (v(vdd)-v(tmid))*1000
echo itail_na = $&itail
echo isink_na = $&isink
echo isinkq_na = $&isinkq
echo sink_ratio = $&sink_ratio
echo sinkq_ratio = $&sinkq_ratio
echo itailq_na = $&itailq
echo ibuf_na = $&ibuf
echo ibias_na = $&ibias
echo vds_sink_mv = $&vdssink
echo vsd_tail_mv = $&vsdtail
echo vcasp_v = $&vcpv
echo vcasn_v = $&vcnv
echo vbuf_v = $&vbv
echo itree_na = $&itree
echo ileg_buf_na = $&ilegbuf
echo ileg_casn_na = $&ilegcasn
echo ileg_casp_na = $&ilegcasp
echo ileg_sum_na = $&ilegsum
echo ibuf_ratio = $&ibufratio
echo ileg_casn_ratio = $&icasnratio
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
