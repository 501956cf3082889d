* Wiring of bp and lp inside bpf_core as estimated before the core was drawn
* Together with the 15 fF outside the core in wire_loads, each node had 150 fF. The model's budget runs the
* core deck on the schematic with this estimate and on the extraction, and takes the difference as its wire term.
cwirebp bp 0 135f
cwirelp lp 0 150f
