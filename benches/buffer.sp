Source-follower buffer into 2 pF
.include ../cells/sf_buf.spice
.include bench_bias.inc

.param vcm=0.75
.param amp=75m

vsup vdd 0 {vdd}
xbias vtail vtailq vbn vbnq vcasn vcasp vbuf vdd 0 bench_bias

* the buffer on its own supply, so its current reads from the source on an extracted netlist too
vbufsup vddbuf 0 {vdd}
vin in 0 dc {vcm} ac 1 sin({vcm} {amp} 1k)
xdut in out vtail vddbuf 0 sf_buf
cload out 0 2p

btemp tk 0 v={temper + 273.15}

.control
op
let vout_dc = v(out)
let ibuf_na = -1e9 * i(vbufsup)
let vsd_dc_mv = 1000 * (v(vdd) - v(out))
echo "vout_dc = $&vout_dc"
echo "ibuf_na = $&ibuf_na"
echo "vsd_dc_mv = $&vsd_dc_mv"
let ut = 1.380649e-23 * v(tk) / 1.602176634e-19

ac lin 1 1k 1k
let gain_ac = abs(v(out))
echo "gain_ac = $&gain_ac"

tran 2u 6m
meas tran inpp pp v(in) from=2m to=6m
meas tran outpp pp v(out) from=2m to=6m
meas tran outmax max v(out) from=2m to=6m
let gain = outpp / inpp
let vsd_min_mv = 1000 * (v(vdd)[0] - outmax)
let vsd_margin_mv = vsd_min_mv - 4000 * op1.ut
echo "gain = $&gain"
echo "vsd_min_mv = $&vsd_min_mv"
echo "vsd_margin_mv = $&vsd_margin_mv"
.endc
.end
