Band-pass core on the full and half capacitor straps: centre frequency, Q and node capacitances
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

* the full strap: bp2 and lp2 on bp and lp
xdut in vcm bp lp bp lp vtail vtailq vcasp vbn vbnq vcasn vdd 0 bpf_core

* next stage and the wiring outside the core, as in bpf_channel
xbuf bp out vtail vdd 0 sf_buf
cload out 0 2p
* the DACs' own lines vnref and kick are not in this bench, so their loads go to ground
xwires bp out vtail vtailq vbn vbnq vcasn vcasp vbuf 0 0 0 wire_loads

* injection for node capacitance
iinjbp 0 bp dc 0 ac 0
iinjlp 0 lp dc 0 ac 0

* the half strap: bp2 and lp2 on vss, with its own bias, sources, buffer and wiring so that
* the two cores share nothing but the supply
xbiash vtailh vtailqh vbnh vbnqh vcasnh vcasph vbufh vdd 0 bench_bias it={it} itq={itq}
vsigh srch 0 dc {vcm} ac 1
rsigh srch inh 100k
vrefh cmsrch 0 dc {vcm}
rrefh cmsrch vcmh 100k
xhalf inh vcmh bph lph 0 0 vtailh vtailqh vcasph vbnh vbnqh vcasnh vdd 0 bpf_core
xbufh bph outh vtailh vdd 0 sf_buf
cloadh outh 0 2p
xwiresh bph outh vtailh vtailqh vbnh vbnqh vcasnh vcasph vbufh 0 0 0 wire_loads
iinjbph 0 bph dc 0 ac 0
iinjlph 0 lph dc 0 ac 0

.control
op
let vbp = v(bp)
let vlp = v(lp)
echo "vbp = $&vbp"
echo "vlp = $&vlp"

* both cores at once, since they share nothing
ac dec 400 50 20k
meas ac h0 max vm(bp)
let edge = h0 * 0.70710678
meas ac flow when vm(bp)=$&edge rise=1
meas ac fhigh when vm(bp)=$&edge fall=1
let f0_hz = sqrt(flow * fhigh)
let q = f0_hz / (fhigh - flow)
echo "f0_hz = $&f0_hz"
echo "q = $&q"
meas ac h0_half max vm(bph)
let edge_half = h0_half * 0.70710678
meas ac flow_half when vm(bph)=$&edge_half rise=1
meas ac fhigh_half when vm(bph)=$&edge_half fall=1
let f0_half_hz = sqrt(flow_half * fhigh_half)
let q_half = f0_half_hz / (fhigh_half - flow_half)
echo "f0_half_hz = $&f0_half_hz"
echo "q_half = $&q_half"

* node capacitances, bp of both cores, then lp
alter vsig acmag=0
alter vsigh acmag=0
alter iinjbp acmag=1
alter iinjbph acmag=1
ac lin 1 100k 100k
let ybp = 1 / v(bp)
let cbp_pf = 1e12 * imag(ybp) / (2 * 3.14159265358979 * 100e3)
let ybp_half = 1 / v(bph)
let cbp_half_pf = 1e12 * imag(ybp_half) / (2 * 3.14159265358979 * 100e3)
echo "cbp_pf = $&cbp_pf"
echo "cbp_half_pf = $&cbp_half_pf"

alter iinjbp acmag=0
alter iinjbph acmag=0
alter iinjlp acmag=1
alter iinjlph acmag=1
ac lin 1 100k 100k
let ylp = 1 / v(lp)
let clp_pf = 1e12 * imag(ylp) / (2 * 3.14159265358979 * 100e3)
let ylp_half = 1 / v(lph)
let clp_half_pf = 1e12 * imag(ylp_half) / (2 * 3.14159265358979 * 100e3)
echo "clp_pf = $&clp_pf"
echo "clp_half_pf = $&clp_half_pf"
let cbp_over_clp = ac2.cbp_pf / clp_pf
echo "cbp_over_clp = $&cbp_over_clp"
.endc
.end
