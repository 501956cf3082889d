# bpf954: band-pass channel at 954 Hz on SKY130

bpf954 is one channel of the analog filter bank of a fully implantable cochlear-implant processor. It is a
single-ended Gm-C band-pass biquad at 954 Hz with a Q of 1 to 3, built from four bulk-driven, subthreshold,
PMOS-input folded-cascode OTAs on two MIM capacitors, and it runs on about 100 nA from 1.8 V. The signal
drives the n-wells of the input pairs rather than their gates, which cuts each OTA's transconductance by the
bulk factor (about 0.22 here), so nanoamp tails place the centre frequency low on picofarad capacitors and the
linear range is several times that of a gate-driven pair. A 5-bit current DAC trims the centre frequency once,
at body temperature, from one measurement at code 16, and a 2-bit DAC sets Q as a ratio of the same bias.
Twelve such channels are meant to share one bias tree.

```
                 iref (5 nA)
                   |
            +-------------+  vcasn, vcasp, vbuf
            |  bias_tree  |-----------------------------------------+
            +------+------+                                         |
                   | vnref                                          |
            +------v------+                                         |
   f[4:0] ->|    fdac     |-- vtail, vbn ---------+                 |
            +------+------+                       |                 |
                   | vtail                        |                 |
            +------v------+                       |                 |
   q[1:0] ->|    qdac     |-- vtailq -----------+ |                 |
            +-------------+                     | |                 |
                      +-------------------------v-v--+        +-----v-----+
 in --[100 kOhm]----->| bpf_core                     |-- bp ->|  sf_buf   |--> out (2 pF)
 vcm ---------------->|  OTA1 in->bp   OTA2 bp->lp   |        +-----------+
                      |  OTA3 bp->bp   OTA4 lp->bp   |
                      |  C1 on bp      C2 on lp      |
                      +------------------------------+
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.75 V DC | signal, into the well of OTA1's input device |
| vcm | input | 0.75 V | common mode for all four OTAs |
| out | output | about 1.2 V DC | band-pass output of the source follower, for a 2 pF load |
| iref | input | 5 nA into the pin | reference current, sourced from vdd |
| f4 f3 | input | CMOS | coarse frequency code c = 2 f4 + f3 |
| f2 f1 f0 | input | CMOS | fine frequency code n = 4 f2 + 2 f1 + f0; the code is k = 8c + n |
| q1 q0 | input | CMOS | Q code 0 to 3 (Q of 1, 1.5, 2 and 3) |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |

## Use

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (installed
by the Makefile when missing), and the sign-off command `signoff`, which judges every row. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

```
make          # the channel at the typical corner: every row bench, figures printed
make test     # the Python tests, then signoff run on signoff/channel.toml and signoff/junction.toml
```

`.ci/run` calls `make test`. Other targets run corner sets while designing: `make slow`, `make fast`,
`make extremes`, `make mc` (20 mismatch samples of the trim and the DAC) and `make blocks` (the block
benches). `make trim-table` writes the trim procedure's ratio table from the typical transistor run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota_bd, bpf_core, bias_tree, fdac, qdac, sf_buf, the top level bpf_channel and the wire-load estimate |
| benches/ | block decks (ota, core, buffer, bias, dac, qratio) and `channel.py`, which runs the channel benches of the rows |
| model/ | the trim procedure and its ratio table, the measurements, and the biquad's equations |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the design review table, design notes and records of attempts at missed rows |
| tests/ | pytest tests; `cases/` holds inputs written for them |
