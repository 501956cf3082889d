* wire_loads: estimated wiring between the channel's blocks
* Every block's own wiring comes from its extraction, so only the routes between blocks are here.
* Routes of metal 2 to 4 run at about 0.05 fF/um over the field. The floorplan in the datasheet needs
* at most about 500 um for any of these nets, and the bias lines keep an estimate of 1 to 2 mm.

.subckt wire_loads bp out vtail vtailq vbn vbnq vcasn vcasp vbuf vnref kick vss
* core to buffer, about 300 um
cbp bp vss 15f

* buffer output to the next stage
cout out vss 50f

* bias lines from the DACs to the core
ctail vtail vss 100f
ctailq vtailq vss 50f
cbn vbn vss 100f
cbnq vbnq vss 50f

* bias lines from the tree to the DACs, the core and the buffer
ccasn vcasn vss 100f
ccasp vcasp vss 100f
cbuf vbuf vss 30f
cnref vnref vss 10f
ckick kick vss 20f
.ends wire_loads
