* wire_loads: estimated wiring of the channel outside the drawn core
* The core's own wiring, bp and lp beside the capacitor array included, comes from its extraction.
* Routes of metal 2 to 4 run at about 0.05 fF/um over the field.

.subckt wire_loads bp out vtail vtailq vbn vbnq vcasn vcasp vbuf vss
* core to buffer, about 300 um
cbp bp vss 15f

* buffer output to the next stage
cout out vss 50f

* bias lines from the DACs to the core
ctail vtail vss 100f
ctailq vtailq vss 50f
cbn vbn vss 100f
cbnq vbnq vss 50f
ccasn vcasn vss 100f
ccasp vcasp vss 100f
cbuf vbuf vss 30f
.ends wire_loads
