Band-pass core: centre frequency, Q, peak gain and node capacitances
.include ../cells/bpf_core.spice
.include ../cells/sf_buf.spice
.include ../cells/wire_loads.spice
.include bench_bias.inc

.param it=7.5n
.param itq=3.75n
.param vcm=0.75

vsup vdd 0 {vdd}
xbias vtail vtailq vbn vbnq vcasn vcasp vbuf vdd 0 bench_bias it={it} itq={itq}

* source impedances
vsig src 0 dc {vcm} ac 1
rsig src in 100k
vref cmsrc 0 dc {vcm}
rref cmsrc vcm 100k

xdut in vcm bp lp vtail vtailq vcasp vbn vbnq vcasn vdd 0 bpf_core

* next stage and the wiring outside the core, as in bpf_channel
xbuf bp out vbuf vdd 0 sf_buf
cload out 0 2p
* the DACs' own lines vnref and kick are not in this bench, so their loads go to ground
xwires bp out vtail vtailq vbn vbnq vcasn vcasp vbuf 0 0 0 wire_loads

* injection for node capacitance
iinjbp 0 bp dc 0 ac 0
iinjlp 0 lp dc 0 ac 0

.control
op
let vbp = v(bp)
let vlp = v(lp)
echo "vbp = $&vbp"
echo "vlp = $&vlp"

ac dec 400 50 20k
meas ac h0 max vm(bp)
let edge = h0 * 0.70710678
meas ac flow when vm(bp)=$&edge rise=1
meas ac fhigh when vm(bp)=$&edge fall=1
let f0_hz = sqrt(flow * fhigh)
let q = f0_hz / (fhigh - flow)
echo "f0_hz = $&f0_hz"
echo "q = $&q"

alter vsig acmag=0
alter iinjbp acmag=1
ac lin 1 100k 100k
let ybp = 1 / v(bp)
let cbp_pf = 1e12 * imag(ybp) / (2 * 3.14159265358979 * 100e3)
echo "cbp_pf = $&cbp_pf"

alter iinjbp acmag=0
alter iinjlp acmag=1
ac lin 1 100k 100k
let ylp = 1 / v(lp)
let clp_pf = 1e12 * imag(ylp) / (2 * 3.14159265358979 * 100e3)
echo "clp_pf = $&clp_pf"
let cbp_over_clp = ac2.cbp_pf / clp_pf
echo "cbp_over_clp = $&cbp_over_clp"
.endc
.end
