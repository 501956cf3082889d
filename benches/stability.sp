Channel stability: OTA3's Q-setting loop, and ota_bd in unity feedback on the bp capacitor at codes 0 and 31
* By hand, from benches: SPICE_SCRIPTS=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b stability.sp

* the kit's models for a run by hand, which signoff drops for its corner's own
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include channel_fixture.inc

* ota_bd for the replicas comes with ../cells/bpf_core.spice through the fixture. signoff keeps it, since
* ota_bd is not one of the listed cells, so the replicas have it when the core is extracted too.

* OTA3's loop cannot be cut inside the core, so it is taken from two AC runs: the admittance at bp of the
* whole channel, Y = Yopen + Gm3, and Gm3 of a replica of OTA3 on the channel's own bias lines, its output
* held at the DC level of bp. Then T = Gm3 / (Y - Gm3).
Iinj 0 xch.bp dc 0 ac 0
Vrin rin 0 dc 0.75 ac 0
Vrout rout 0 dc 0.75
Xrep3 vcm rin rout xch.xslice.vtailq xch.vcasp xch.xslice.vbnq xch.vcasn vdd 0 ota_bd

* unity-feedback replica on the four kit units of the bp capacitor, which follow the corner
* The inductor closes the loop at DC and the capacitor feeds the test signal.
Xunity vcm fb uout xch.xslice.vtail xch.vcasp xch.xslice.vbn xch.vcasn vdd 0 ota_bd
Xcunity0 uout 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
Xcunity1 uout 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
Xcunity2 uout 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
Xcunity3 uout 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.265 m=1 mult=1
Lbreak uout fb 1e9
Cbreak fb fbac 1
Vfb fbac 0 dc 0 ac 0

.control
alter vin acmag = 0
let high = @vdd[dc]

* replica held at the DC level of bp
op
let vbp = v(xch.bp)
alter vrin dc = $&vbp
alter vrout dc = $&vbp

* admittance at bp, then the replica's Gm3
alter iinj acmag = 1
ac dec 100 50 1meg
let admittance = 1 / v(xch.bp)
alter iinj acmag = 0
alter vrin acmag = 1
ac dec 100 50 1meg
let gm3 = -i(vrout)

* unity feedback at codes 0 and 31
alter vrin acmag = 0
alter vfb acmag = 1
foreach pin vf4 vf3 vf2 vf1 vf0
  alter $pin dc = 0
end
ac dec 100 50 1meg
let unity = -v(uout) / v(fb)
foreach pin vf4 vf3 vf2 vf1 vf0
  alter $pin dc = $&high
end
ac dec 100 50 1meg

let loop_ota3 = ac2.gm3 / (ac1.admittance - ac2.gm3)
let loop_unity_k00 = ac3.unity
let loop_unity_k31 = -v(uout) / v(fb)
set margin_loops = ( ota3 unity_k00 unity_k31 )
.endc
.include measure_margin.inc

.end
