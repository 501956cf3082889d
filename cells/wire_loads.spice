* wire_loads: estimated wiring capacitance of the channel
* Routes of about 300 um of metal 2 to 4 at 0.05 fF/um over the field give 15 fF;
* the core's signal nodes also run beside the capacitor arrays, so they get more.

.subckt wire_loads bp lp out vtail vtailq vbn vcasn vcasp vbuf vss
* core signal nodes
cbp bp vss 150f
clp lp vss 150f

* buffer output to the next stage
cout out vss 50f

* bias lines to four OTAs
ctail vtail vss 100f
ctailq vtailq vss 50f
cbn vbn vss 100f
ccasn vcasn vss 100f
ccasp vcasp vss 100f
cbuf vbuf vss 30f
.ends wire_loads
