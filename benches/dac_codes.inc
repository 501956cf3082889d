* Frequency DAC at all 32 codes: code pins, tail replica, an OTA on the DAC's lines and the code loop

vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0

* cascoded tail replica, drain at the input pair's source
xtail tmid vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
xtailc tdrain vcasp tmid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtd tdrain 0 0.8

* an OTA on the DAC's bias lines, whose Gm at each code gives the centre frequency's ratio
.include ../cells/ota_bd.spice
vgmp gmp 0 dc 0.75 ac 0.5
vgmn gmn 0 dc 0.75 ac 0.5 180
vgmout gmout 0 dc 0.75
xota gmp gmn gmout vtail vcasp vbn vcasn vdd 0 ota_bd

.control
op
let level = v(vdd)
set supply = $&level
setplot const
let itail = vector(32)
shell rm -f dac_currents.txt dac_gm.txt
* one fresh operating point per code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = floor($code/16)*$supply
  alter vf4 dc = $&level
  let level = (floor($code/8) - 2*floor($code/16))*$supply
  alter vf3 dc = $&level
  let level = (floor($code/4) - 2*floor($code/8))*$supply
  alter vf2 dc = $&level
  let level = (floor($code/2) - 2*floor($code/4))*$supply
  alter vf1 dc = $&level
  let level = ($code - 2*floor($code/2))*$supply
  alter vf0 dc = $&level
  op
  let current = i(vtd)
  let const.itail[$code] = current
  echo "$code $&current" >> dac_currents.txt
  ac lin 1 100 100
  let gm = abs(i(vgmout))
  echo "$code $&gm" >> dac_gm.txt
end

* levels and span; the steps come from model.measure
setplot const
let k00 = itail[0]*1e9
let k16 = itail[16]*1e9
let k31 = itail[31]*1e9
let span = itail[31]/itail[0]
echo itail_k00 = $&k00
echo itail_k16 = $&k16
echo itail_k31 = $&k31
echo span = $&span
.endc
