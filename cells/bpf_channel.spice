* bpf_channel: one band-pass channel at 954 Hz, the bias tree and one slice with the full capacitor
.include bpf_slice.spice

.subckt bpf_channel in vcm out iref f4 f3 f2 f1 f0 q2 q1 q0 vdd vss
xbias iref vnref vcasn vcasp vbuf kick0 vdd vss bias_tree
xslice in vcm out bp lp bp lp vnref kick vcasn vcasp vbuf f4 f3 f2 f1 f0 q2 q1 q0 vdd vss bpf_slice
.ends bpf_channel
