* bpf_channel: one band-pass channel at 954 Hz
.include wire_loads.spice

.subckt bpf_channel in vcm out iref f4 f3 f2 f1 f0 q1 q0 vdd vss
xbias iref vnref vcasn vcasp vbuf kick vdd vss bias_tree
xfdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd vss fdac
xqdac vtail vcasp vcasn kick q1 q0 vtailq vbnq vdd vss qdac
xcore in vcm bp lp vtail vtailq vcasp vbn vbnq vcasn vdd vss bpf_core
xbuf bp out vbuf vdd vss sf_buf

* wiring outside the core
xwires bp out vtail vtailq vbn vbnq vcasn vcasp vbuf vnref kick vss wire_loads
.ends bpf_channel
