* bpf_slice: one channel of a bank without its bias tree
* The blocks that every channel repeats. What differs between channels is set outside the slice: its
* reference line vnref, the capacitor straps bp2 and lp2 (tied to bp and lp for the full capacitor, to
* vss for about half of it), and its code pins.
.include wire_loads.spice

.subckt bpf_slice in vcm out bp lp bp2 lp2 vnref kick vcasn vcasp vbuf f4 f3 f2 f1 f0 q2 q1 q0 vdd vss
xfdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd vss fdac
xqdac vtail vcasp vcasn kick q2 q1 q0 vtailq vbnq vdd vss qdac
xcore in vcm bp lp bp2 lp2 vtail vtailq vcasp vbn vbnq vcasn vdd vss bpf_core
xbuf bp out vtail vdd vss sf_buf

* the slice's own power-up kick, so that each slice of a bank starts as one channel does
xkick kick vbuf vdd vss slice_kick

* wiring outside the blocks
xwires bp out vtail vtailq vbn vbnq vcasn vcasp vbuf vnref kick vss wire_loads
.ends bpf_slice
