* Bulk-driven PMOS-input folded-cascode OTA, weak inversion

.subckt ota_bd inp inn out vtail vcasp vbn vcasn vdd vss

* tail
* five W=4 L=20 units, 400 um2, because Q rests on the match of the tails of OTA2, OTA3 and OTA4;
* the bias copies in fdac and qdac are two of the same unit, so each carries 0.40 of I_T
XMT ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 mult=5
* W=2 L=2 cascode at vcasp keeps I_T off the pair's source voltage
XMTC source vcasp ntail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1

* input pair, each in its own well, gates grounded
* W=10 L=1 (10 um2): the short, wide pair gives kb = 0.18 and puts the source 40 mV below
* the wells at 37 C and 100 mV below at 70 C; longer pairs lose kb and lift the source above the well
XMP foldp vss source inp sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=1 mult=1
XMN foldn vss source inn sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=1 mult=1

* fold sinks, 0.76 I_T each from fdac's vbn, so each fold branch idles near a quarter of the tail
* W=3 L=10: 30 um2 because their flicker noise dominates at the input
XMSP foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
XMSN foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1

* NMOS cascodes
* W=2 L=2 keeps the fold-node pole near 1 MHz, about 1000 f0
XMCP mirror vcasn foldp vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
XMCN out vcasn foldn vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1

* cascoded PMOS mirror load
* W=3 L=10 (30 um2) for flicker noise and matching; its gate load puts the mirror pole near 60 f0
XMLD loadd mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
XMLO loado mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
* W=2 L=2 cascodes, the mirror side diode-connected at its drain
XMLDC mirror vcasp loadd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1
XMLOC out vcasp loado vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=1 mult=1

.ends ota_bd
