* Q DAC ratios at frequency code 16
.include ../cells/bias_tree.spice
.include ../cells/fdac.spice

vsup vdd 0 {vdd}
iref vdd iref 5n

xbias iref vnref vcasn vcasp vbuf kick vdd 0 bias_tree
xfdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd 0 fdac
xqdac vtail vcasp vcasn kick q2 q1 q0 vtailq vbnq vdd 0 qdac

vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0

* cascoded tail replicas at vtail and vtailq
xtail tmid vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
xtailc tdrain vcasp tmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtd tdrain 0 0.8
xtailq qmid vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
xtailqc qdrain vcasp qmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vqd qdrain 0 0.8

.control
op
let level = v(vdd)
set supply = $&level
foreach code 0 1 2 3
  let level = floor($code/2)*$supply
  alter vq1 dc = $&level
  let level = ($code - 2*floor($code/2))*$supply
  alter vq0 dc = $&level
  op
  let ratio = i(vqd)/i(vtd)
  echo ratio_q$code = $&ratio
end
set low_q3 = $&ratio

* the fifth diode unit switched in
alter vq2 dc = $supply
foreach code 0 1 2 3
  let level = floor($code/2)*$supply
  alter vq1 dc = $&level
  let level = ($code - 2*floor($code/2))*$supply
  alter vq0 dc = $&level
  op
  let ratio = i(vqd)/i(vtd)
  echo ratio_hi_q$code = $&ratio
end
let step = ratio/$low_q3
echo q2_step = $&step
.endc
