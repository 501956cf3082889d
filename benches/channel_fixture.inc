* Channel fixture: bpf_channel between 100 kOhm sources and 2 pF, code 16 and Q code 2

* Cells for a run by hand, which signoff replaces with its own netlists. The kit's .lib stands in each
* deck, because ngspice expands $PDK_ROOT in the top file only. A run by hand sets SPICE_SCRIPTS to the
* kit's combined folder, whose spinit selects the hsa compatibility mode that signoff runs in. Without
* it ngspice reads the kit's devices slightly differently and the figures move by about 0.1 %.
.include ../cells/bpf_core.spice
.include ../cells/bias_tree.spice
.include ../cells/fdac.spice
.include ../cells/qdac.spice
.include ../cells/sf_buf.spice
.include ../cells/slice_kick.spice

* bpf_slice and wire_loads come in with bpf_channel
.include ../cells/bpf_channel.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
Iref vdd iref dc 5n

* signal and common mode, each behind 100 kOhm
Vin src 0 dc 0.75 ac 1
Rin src in 100k
Vcm cmsrc 0 dc 0.75
Rcm cmsrc vcm 100k

* code pins at CMOS levels
Vf4 f4 0 dc {vdd}
Vf3 f3 0 dc 0
Vf2 f2 0 dc 0
Vf1 f1 0 dc 0
Vf0 f0 0 dc 0
Vq2 q2 0 dc 0
Vq1 q1 0 dc {vdd}
Vq0 q0 0 dc 0

Xch in vcm out iref f4 f3 f2 f1 f0 q2 q1 q0 vdd 0 bpf_channel
Cload out 0 2p

.control
* A .temp here would override the corner's, which signoff places ahead of the deck, so a run by hand
* gets the typical corner's 37 C from this block instead.
if $?temp eq 0
  option temp = 37
end
.endc
