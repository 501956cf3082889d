Bulk-driven OTA: bulk factor, Gm, output resistance, phase and headroom
.include ../cells/ota_bd.spice
.include bench_bias.inc

.param it=7.5n
.param vcm=0.75
.param cnode=4.3p

vsup vdd 0 {vdd}
xbias vtail vtailq vbn vbnq vcasn vcasp vbuf vdd 0 bench_bias it={it}

* Gm: output held at vcm, differential drive on the wells
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180
vout out 0 dc {vcm} ac 0
xdut inp inn out vtail vcasp vbn vcasn vdd 0 ota_bd

* phase into 5 pF, unity feedback
vfin fin 0 dc {vcm} ac 1
xfollow fin fout fout vtail vcasp vbn vcasn vdd 0 ota_bd
cload fout 0 5p

* circuit temperature for UT
btemp tk 0 v={temper + 273.15}

.control
op
let ut = 1.380649e-23 * v(tk) / 1.602176634e-19
let itail = @m.xdut.xmt.msky130_fd_pr__pfet_01v8[id]
let itail_na = 1e9 * abs(itail)
let vsw_mv = 1000 * (v(inp) - v(xdut.source))
let vsw_follow_mv = 1000 * (v(fin) - v(xfollow.source))
let vds_sink_mv = 1000 * min(v(xfollow.foldp), v(xfollow.foldn))
let vsd_tail_mv = 1000 * (v(vdd) - v(xfollow.ntail))
let vsd_tailcas_mv = 1000 * (v(xfollow.ntail) - v(xfollow.source))
let vsd_mirror_mv = 1000 * min(v(vdd) - v(xfollow.loadd), v(vdd) - v(xfollow.loado))
let vsd_pair_mv = 1000 * (v(xfollow.source) - max(v(xfollow.foldp), v(xfollow.foldn)))
let vds_ncas_mv = 1000 * min(v(xfollow.mirror) - v(xfollow.foldp), v(fout) - v(xfollow.foldn))
let vsd_pcas_mv = 1000 * min(v(xfollow.loadd) - v(xfollow.mirror), v(xfollow.loado) - v(fout))
let offset_mv = 1000 * (v(fout) - v(fin))
let vsource = v(xfollow.source)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
echo "itail_na = $&itail_na"
echo "vsw_mv = $&vsw_mv"
echo "vsw_follow_mv = $&vsw_follow_mv"
echo "offset_mv = $&offset_mv"
echo "vds_sink_mv = $&vds_sink_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsd_tailcas_mv = $&vsd_tailcas_mv"
echo "vsd_mirror_mv = $&vsd_mirror_mv"
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "vds_ncas_mv = $&vds_ncas_mv"
echo "vsd_pcas_mv = $&vsd_pcas_mv"
echo "vsource = $&vsource"
echo "vcasn = $&vcasn_v"
echo "vcasp = $&vcasp_v"

ac dec 20 1 1e6
let gmv = abs(i(vout))
let gm = gmv[0]
let gm_ns = 1e9 * gm
let kb = 2 * op1.ut * gm / abs(op1.itail)
* 100 f0, with f0 = 954 Hz at 7.5 nA scaled by the tail current
let ftest = 95.4e3 * abs(op1.itail) / 7.5e-9
meas ac phase_rad find vp(fout) at=$&ftest
let phase_deg = 180 / 3.14159265 * phase_rad
echo "kb = $&kb"
echo "gm_ns = $&gm_ns"
echo "phase_100f0_deg = $&phase_deg"

alter vinp acmag=0
alter vinn acmag=0
alter vout acmag=1
ac dec 20 1 1e6
let gout = abs(i(vout))
let rout_gohm = 1e-9 / gout[0]
let gain_db = 20 * log10(ac1.gm / gout[0])

echo "rout_gohm = $&rout_gohm"
echo "gain_db = $&gain_db"

* input noise of the follower at 100 Hz and 10 kHz, for the model's white and 1/f parts
alter vout acmag=0
noise v(fout) vfin dec 10 10 100k
setplot previous
let vn_low_hz = real(frequency[10])
let vn_high_hz = real(frequency[30])
let vn_low_nv = 1e9 * inoise_spectrum[10]
let vn_high_nv = 1e9 * inoise_spectrum[30]
echo "vn_low_hz = $&vn_low_hz"
echo "vn_high_hz = $&vn_high_hz"
echo "vn_low_nv = $&vn_low_nv"
echo "vn_high_nv = $&vn_high_nv"
.endc
.end
