# bpf954: band-pass channel at 954 Hz on SKY130

bpf954 is one channel of the analog filter bank of a fully implantable cochlear-implant processor. It is a
single-ended Gm-C band-pass biquad at 954 Hz with a Q of 1 to 3, built from four bulk-driven, subthreshold,
PMOS-input folded-cascode OTAs on two MIM capacitors, and it runs on about 66 nA (119 nW) from 1.8 V. The signal
drives the n-wells of the input pairs rather than their gates, which cuts each OTA's transconductance by the
bulk factor (about 0.18 here), so nanoamp tails place the centre frequency low on picofarad capacitors and the
linear range is several times that of a gate-driven pair. A 5-bit current DAC trims the centre frequency once,
at body temperature, from one measurement at code 16, and a Q DAC sets Q as a ratio of the same bias. The
channel is channel 6 of a bank of twelve on one bias tree, described after its results.

```
                 iref (5 nA)
                   |
            +-------------+  vcasn, vcasp (to every block)
            |  bias_tree  |
            +--+-------+--+
         vnref |       | vbuf
               |  +----v-------+
               |  | slice_kick |
               |  +----+-------+
               |       | kick
            +--v-------v--+
   f[4:0] ->|    fdac     |-- vtail, vbn ---------+
            +------+------+                       |
                   | vtail, kick                  |
            +------v------+                       |
 q[2:0] --->|    qdac     |-- vtailq, vbnq -----+ |
            +-------------+                     | |
                      +-------------------------v-v--+        +-----------+
 in --[100 kOhm]----->| bpf_core                     |-- bp ->|  sf_buf   |--> out (2 pF)
 vcm ---------------->|  OTA1 in->bp   OTA2 bp->lp   |        |  on vtail |
                      |  OTA3 bp->bp   OTA4 lp->bp   |        +-----------+
                      |  C1 on bp      C2 on lp      |
                      +------------------------------+
```

## Results

The datasheet, doc/datasheet.md, gives the trim procedure, the curves and the special cases. Each figure names
the netlist that it comes from. "Extracted" figures simulate every block (bpf_core, fdac, qdac, bias_tree,
sf_buf and slice_kick) from its drawn layout, Magic's extraction with wiring capacitance, with estimated wire loads only on the
routes between blocks (cells/wire_loads.spice). They come from one run of `signoff run signoff/channel.toml` over
its five corners (typical is tt, 1.80 V, 37 C), from each block's own configuration for the rows on one block,
and from `signoff run signoff/junction.toml` for the junction row. "Schematic" figures are from
`signoff sim signoff/channel.toml BENCHES --corner typical --schematic`, with every block from its schematic and
no wiring inside any block. The mismatch rows take 20 fixed-seed samples. The table is the same as the
datasheet's, which also splits the power by block.

| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst (where) | Bench |
|---|---|---|---|---|---|
| Centre frequency after trim | 915.84 to 992.16 Hz | 944.0 Hz | 962.4 Hz | 949.3 Hz (fast_hot), 962.4 Hz (typical) | trim |
| Same, across the mismatch run | 915.84 to 992.16 Hz | 943.1 to 966.1 Hz | 941.7 to 965.5 Hz | (typical only) | trim |
| Untrimmed f0 at code 0 | at most 870 Hz | 674.5 Hz | 636.0 Hz | 755.5 Hz (slow_cold_caplow) | reach |
| Untrimmed f0 at code 31 | at least 1050 Hz | 1482.3 Hz | 1397.7 Hz | 1173.8 Hz (fast_hot_lowvdd_caphigh) | reach |
| Largest step between adjacent codes | at most 5 % | 3.39 % | 3.39 % | 3.63 % (slow_cold), 4.09 % across mismatch | dac |
| Smallest step between adjacent codes | at least 0 % | 2.54 % | 2.54 % | 2.46 % (fast_hot_lowvdd_caphigh), 2.01 % across mismatch | dac |
| Q at Q code 0, trimmed | at most 1.2 | 1.068 | 1.071 | 1.080 (slow_cold_caplow) | q |
| Q at Q code 3, trimmed | at least 2.8 | 3.191 | 3.214 | 3.095 (slow_cold) | q |
| Q at Q code 0, 20 samples at typical and slow_cold | at most 1.2 | 1.029 to 1.115 (typical) | 1.017 to 1.116 | 1.116 (typical, sample 5) | q |
| Q at Q code 3, 20 samples at typical and slow_cold | at least 2.8 | 3.062 to 3.358 (typical) | 2.939 to 3.366 | 2.939 (slow_cold, sample 12) | q |
| Input-referred noise, 600 to 1520 Hz, Q code 2 | at most 300 uVrms | 166.2 uVrms | 162.2 uVrms | 175.4 uVrms (fast_hot) | noise |
| THD at 50 mVpp, Q code 0 | at most 1 % | 0.140 % | 0.125 % | 0.169 % (slow_cold_caplow) | thd |
| Power, trimmed, Q code 2 | at most 350 nW | 111.2 nW | 119.0 nW | (typical only) | power |
| Power, stretch goal | at most 150 nW | 111.2 nW, met | 119.0 nW, met | (typical only) | power |
| Power at every corner, its own supply and trimmed code | at most 150 nW | 111.2 nW | 119.0 nW | 124.3 nW (fast_hot_lowvdd_caphigh) | power |
| Model f0 against the transistors, worst of eight codes | at most 3 % | 0.86 % | 0.90 % | 1.04 % (slow_cold_caplow, code 31) | model |
| Selectivity, tones at f0/8 and 8 f0, code 16 | at least 12 dB | 24.5 dB | 24.3 dB | 21.0 dB (fast_hot_lowvdd_caphigh) | function |
| Phase margin, OTA3's loop and ota_bd on Cbp | at least 60 deg | 83.7 deg | 83.6 deg | 82.8 deg (fast_hot) | stability |
| Settling after a supply ramp, Q code 3 | at most 10 ms | 5.80 ms | 5.93 ms | 6.60 ms (fast_hot_lowvdd_caphigh) | startup |
| bp and lp after power-up | within 100 mV of vcm | 0.3 mV, -0.8 mV | 0.3 mV, -0.8 mV | -1.2 mV (lp, fast_hot_lowvdd_caphigh) | startup |
| lp after power-up, 20 samples at each 70 C corner | within 100 mV of vcm | | | -41.9 mV (fast_hot_lowvdd_caphigh, sample 19) | startup |
| Cbp and Clp of the core deck against the channel's | within 1 % | -0.004 %, -0.003 % | -0.006 %, -0.003 % | -0.009 % (slow_cold_caplow) | nodes |
| Gm ratio of code 0 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -1.23 to 1.21 % | -0.97 to 0.78 % | (typical only) | dac |
| Gm ratio of code 31 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -0.71 to 0.93 % | -0.72 to 0.99 % | (typical only) | dac |
| Model's step across each coarse boundary | 1.5 to 4.5 % | 2.38 to 3.16 % | 2.37 to 3.16 % | 2.37 % (typical), 3.33 % (fast_hot_lowvdd_caphigh) | model |
| Model's worst trimmed error, budget | at most 4 % | 2.76 % | 3.06 % | 3.06 % (typical) | model |
| Cbp/Clp of the extracted core alone | 0.98 to 1.02 | | 1.013 | 1.011 to 1.015 | core (signoff/core.toml) |
| Largest and smallest step of the extracted fdac alone | at most 5 %, at least 0 % | | 3.39 %, 2.54 % | 3.63 % (slow_cold), 2.47 % (fast_hot) | dac (signoff/fdac.toml) |
| OTA3's tail over the others' at Q code 3, extracted qdac alone | 0.31 to 0.345 | | 0.3268 | 0.3258 (slow_cold) to 0.3280 (fast_hot) | qratio (signoff/qdac.toml) |
| Step of that ratio with q2 high, extracted qdac alone | 0.78 to 0.82 | | 0.7995 | 0.7995 (slow_cold, fast_hot) | qratio (signoff/qdac.toml) |
| Tail VSD and sink VDS under their cascodes, extracted bias_tree alone | at least 120 mV | | 239.5 mV, 291.2 mV | 227.1 mV, 230.8 mV (fast_hot) | bias (signoff/bias_tree.toml) |
| DC level of out, extracted sf_buf alone | 0.9 to 1.4 V | | 1.124 V | 0.970 V (fast_hot) to 1.288 V (slow_cold) | buffer (signoff/sf_buf.toml) |
| Kick node at the end of the supply ramp, extracted slice_kick alone | at most 0.5 V | | 0.089 V | 0.117 V (fast_hot) | kick (signoff/slice_kick.toml) |
| Input pairs' loss to well and substrate at 70 C | at most 1 % | | | 0.0062 % (sf, 1.98 V) | junction (signoff/junction.toml) |

The model (model/) predicts f0 at codes 0, 7, 8, 15, 16, 23, 24 and 31 from kb, Cbp, Clp and the DAC's tail
currents, each taken from the ota, core and dac decks at the same corner, and reads 0.56 to 1.04 % below the
channel at every one of them. Its noise estimate at typical, 187.0 uVrms (175.3 uVrms thermal with a 1/f corner
of 135.1 Hz), stands beside the 162.2 uVrms of .noise in the noise bench.

At the typical corner the extracted core has Cbp = 4.377 pF and Clp = 4.322 pF, against 4.120 pF and 4.083 pF in
the schematic, so the untrimmed f0 at code 16 falls from 1020.6 Hz to 962.4 Hz. The coarse reference of fdac is
sized so that the extracted channel reads near 954 Hz at code 16, and the trim keeps code 16 there
(doc/notes/extracted-core-capacitance.md). The schematic reads 1020.6 Hz at code 16, so its trim picks code 13.
A negative junction loss means that the source-to-well junction is reverse biased, so the well feeds the pair a
little leakage instead of taking current from it. The junction bench moves in, bp and lp by the largest well
swing of normal operation, the peak of bp or lp at code 31 and Q code 3 for 50 mVpp in, which it measures at each
corner. The settling time is the last moment at which out, bp or lp leaves a 5 mV band around its final value.
Open items stand in `signoff/pending`.

The crossings of the supply, temperature and process ranges (sf and fs at both temperature and supply ends, ss
hot at 1.62 V, ff cold at 1.98 V) are run outside CI by `make crossings` on the wholly extracted channel and
recorded in doc/crossings.md. The last run was made before qdac and sf_buf took their bank forms and each slice
got its own kick, so its figures are of that channel. Its configuration adds only corners to signoff/channel.toml, so `signoff sim`
judges every row there, the mismatch rows included. Every row of the specification is met there, and so are the
Q mismatch rows and the every-corner power row (at most 139.7 nW, at sf, 70 C and 1.98 V). The settle time is
longest at sf, 70 C and 1.98 V, 1.49 ms, and Q at Q code 3 is lowest at fs, 0 C and 1.98 V, 3.141 (3.075 over 20
samples). Across 20 samples at each crossing the trimmed f0 stays within 938.6 to 975.4 Hz and the largest DAC
step is 4.55 %. The project's two Gm-ratio rows are missed at eight of the ten crossings, by at most 0.31 points,
because they compare each part with the typical trim table, and at a crossing the samples' mean is that corner's
own departure from it (doc/notes/dac-ratio-rows-at-the-crossings.md). They are listed there and not mended.

## The bank of twelve

bpf954 is channel 6 of a bank of twelve (cells/bpf_bank.spice) that shares one input, one common mode and one
bias tree. Every channel is the same slice (cells/bpf_slice.spice: fdac, qdac, bpf_core, sf_buf, slice_kick and
the wire loads), and what differs between channels is set outside it: its reference line vnref_k from bank_ref,
the capacitor halves strapped in (channels 1 to 6) or out (7 to 12), its own trim table under model/bank_trim/ and
its code pins. bank_ref copies the tree's 1 nA buffer diode into one diode of the tree's unit cells per channel,
so channel k's tails run at a_k = 9 n / c of channel 6's, with n leg units into c cells. bpf_channel is the tree
and one slice on the full strap, so every row of the specification above is judged on the same slice.

```
                 iref (5 nA)
                   |
            +-------------+  vcasn, vcasp, vbuf (to every slice and to bank_ref)
            |  bias_tree  |--------------------------------------------+
            +-------------+                                            |
                                                                       |
            +-------------+  vnref1 ... vnref12, one diode a channel   |
            |  bank_ref   |<----- vbuf, vcasp, kick1 ... kick12 -------+
            +------+------+
                   | vnref_k, kick_k
      +------------v------------+          bp2, lp2: to bp, lp (channels 1 to 6) or to vss (7 to 12)
 in ->|  bpf_slice k (x12)      |-> out_k (2 pF)
 vcm->|  fdac qdac bpf_core     |
      |  sf_buf slice_kick      |<- f4_k ... f0_k, q2_k q1_k q0_k
      +-------------------------+
```

The table is from one run of `signoff run signoff/bank.toml` over its five corners and one of `signoff run
signoff/bank_thd.toml` (every block extracted, bank_ref from its schematic), with noise over 0.629 to 1.593 of
each centre at the channel's Q code, THD of each channel alone at 50 mVpp at typical from the second, and each
slice's own supply current at typical. The bank draws 761.1 nA (1370 nW) at
typical and at most 890.8 nA at any corner, each channel's gain in the bank stays within 0.006 dB of its slice
alone, and every channel starts within its 10 ms or ten periods. doc/datasheet.md gives the pins, the Q codes,
bank_ref, the power by block and every row.

| Channel | Centre | Trimmed f0, typical | Trimmed f0, worst (where) | Q (Table 3.1) | Noise | THD, lowest and own Q code | Current |
|---|---|---|---|---|---|---|---|
| 1 | 125 Hz | 124.9 Hz (code 13) | 122.4 Hz (fast_hot_lowvdd_caphigh) | 1.52 (1.56) | 180 uVrms | 0.13 %, 0.20 % | 7.2 nA |
| 2 | 216 Hz | 216.8 Hz (code 16) | 212.2 Hz (fast_hot_lowvdd_caphigh) | 2.08 (2.10) | 159 uVrms | 0.14 %, 0.29 % | 11.9 nA |
| 3 | 335 Hz | 337.4 Hz (code 16) | 329.8 Hz (fast_hot_lowvdd_caphigh) | 2.65 (2.50) | 145 uVrms | 0.14 %, 0.39 % | 18.5 nA |
| 4 | 490 Hz | 487.3 Hz (code 16) | 485.5 Hz (fast_hot_lowvdd_caphigh) | 2.66 (2.80) | 145 uVrms | 0.13 %, 0.38 % | 27.3 nA |
| 5 | 692 Hz | 696.6 Hz (code 16) | 685.7 Hz (slow_cold_caplow) | 3.22 (3.02) | 135 uVrms | 0.13 %, 0.47 % | 38.5 nA |
| 6 | 954 Hz | 966.8 Hz (code 16) | 966.8 Hz (typical) | 3.21 (3.18) | 136 uVrms | 0.12 %, 0.45 % | 54.8 nA |
| 7 | 1306 Hz | 1323.9 Hz (code 16) | 1323.9 Hz (typical) | 2.98 (3.29) | 190 uVrms | 0.67 %, 1.96 % | 38.5 nA |
| 8 | 1768 Hz | 1783.8 Hz (code 16) | 1750.3 Hz (slow_cold_caplow) | 3.72 (3.36) | 174 uVrms | 0.65 %, 2.44 % | 51.2 nA |
| 9 | 2381 Hz | 2384.6 Hz (code 16) | 2349.2 Hz (slow_cold) | 3.72 (3.40) | 175 uVrms | 0.62 %, 2.33 % | 70.0 nA |
| 10 | 3199 Hz | 3230.2 Hz (code 16) | 3239.9 Hz (slow_cold_caplow) | 3.71 (3.42) | 178 uVrms | 0.59 %, 2.20 % | 97.5 nA |
| 11 | 4293 Hz | 4273.9 Hz (code 16) | 4243.3 Hz (fast_hot) | 3.70 (3.43) | 180 uVrms | 0.56 %, 2.07 % | 132.5 nA |
| 12 | 5756 Hz | 5699.0 Hz (code 16) | 5699.0 Hz (typical) | 3.70 (3.44) | 184 uVrms | 0.52 %, 1.93 % | 181.8 nA |

Five of the bank's project rows are missed and stand in signoff/pending, each with its attempts in doc/attempts/.
Channel 1's fine stage runs at about 2 pA an s cell, where fdac's step across a coarse boundary almost vanishes
(0.11 % against 1.5 %), so its code 16 reads 6.2 % high and its code 0 reaches only 0.941 of its centre at
fast_hot, though it trims within 2.1 % at every corner. The half-C channels' Q is about 15 % above what the same
code gives on the full strap, so channel 8 reads 10.6 % above Table 3.1 at typical and the half-C channels up
to 16.2 % above it at fast_hot.

![The twelve channels](doc/plots/bank_responses.png)

## Layout

Every block is drawn by its own short klayout.db script under layout/ (`make layout` writes build/gds/), and
all six share the primitives of layout/primitives.py. Each has a configuration of kind analog in signoff/ that
holds zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and one row on the extracted
block alone at typical, slow_cold and fast_hot. Every configuration's last line reads SIGNOFF PASS.

| Block | Size | Area | LVS | Wiring | Configuration |
|---|---|---|---|---|---|
| bpf_core | 183.2 x 122.3 um | 22,413 um2 | 56 devices, 14 ports | 1653 fF | signoff/core.toml |
| fdac | 306.5 x 146.2 um | 44,803 um2 | 96 devices, 13 ports | 1441 fF | signoff/fdac.toml |
| qdac | 380.5 x 29.5 um | 11,214 um2 | 46 devices, 11 ports | 590 fF | signoff/qdac.toml |
| bias_tree | 244.4 x 202.5 um | 49,499 um2 | 149 devices, 8 ports | 1971 fF | signoff/bias_tree.toml |
| sf_buf | 24.3 x 20.4 um | 495 um2 | 2 devices, 5 ports | 65 fF | signoff/sf_buf.toml |
| slice_kick | 34.7 x 33.3 um | 1,155 um2 | 2 devices, 4 ports | 117 fF | signoff/slice_kick.toml |
| Channel, blocks only | | 129,579 um2 | | | |

Areas are the blocks' bounding boxes, and LVS counts devices after netgen has merged parallel fingers. The
levels above, bpf_slice and bpf_channel, stay schematics that join the six extracted blocks through the
wire-load estimate.

In bpf_core the four OTA slices sit in one row, OTA1, OTA2, OTA4 and OTA3 from left to right, so the two OTAs
that set f0 are neighbours and are drawn alike. In each slice the tail is a column of five W=4 L=20 units at the
top of the vdd n-well, the two input devices sit in their own n-wells (in, vcm, bp or lp) inside a p-tap ring at
vss, and the fold sinks run along the p-tap row at the bottom. Below the row the eight MIM units form two rows
of four, C1 C2 C1 C2 over C2 C1 C2 C1. In fdac the coarse legs are 16, 20, 25 and 31 equal fingers interleaved
with the reference's seven in one row with dummies at both ends, and the fine stage's unit and s cells share an
array whose every leg is centred on its middle line. In qdac the three diode cells and the 2, 1, 2 and 1 leg cells
are interleaved in one row with dummies, and the vtailq diode is five tail units, the fifth switched in by q2. bias_tree spreads the 9 buffer-leg and 11 vcasp-leg cells through the
45 cells of its reference in one array ringed by dummies. sf_buf keeps the lvt follower in its own n-well on
out and the three source units in the vdd well, and slice_kick puts its kick capacitor over its sense unit.

The planted layout faults, one C2 unit's top-plate strap left off in bpf_core and a dummy finger of fdac wired
into coarse leg 0, both fail LVS. The two circuit faults of fdac edit its drawing and its schematic together, so
the extraction carries the slip.

![bpf_core](doc/plots/layout_bpf_core.png)
![fdac](doc/plots/layout_fdac.png)
![qdac](doc/plots/layout_qdac.png)
![bias_tree](doc/plots/layout_bias_tree.png)
![sf_buf](doc/plots/layout_sf_buf.png)
![slice_kick](doc/plots/layout_slice_kick.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.75 V DC | signal, into the well of OTA1's input device |
| vcm | input | 0.75 V | common mode for all four OTAs |
| out | output | about 1.1 V DC | band-pass output of the source follower, for a 2 pF load |
| iref | input | 5 nA into the pin | reference current, sourced from vdd |
| f4 f3 | input | CMOS | coarse frequency code c = 2 f4 + f3 |
| f2 f1 f0 | input | CMOS | fine frequency code n = 4 f2 + 2 f1 + f0; the code is k = 8c + n |
| q1 q0 | input | CMOS | Q code 0 to 3 (Q of 1, 1.5, 2 and 3) |
| q2 | input | CMOS | Q times 5/4 at any Q code, for the bank; low in every row above |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |

## Use

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (installed
by the Makefile when missing), a Python with the klayout module (`$PYTHON_EXE`), Magic and netgen, and the
sign-off command `signoff`, which judges every row and runs the DRC, extraction and LVS. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

```
make          # the channel at the typical corner: every row bench, figures printed
make test     # the Python tests, the layout, then signoff run on every configuration in signoff/
```

Both draw the six blocks first (`make layout` writes build/gds/ with the klayout module of `$PYTHON_EXE`).
`make test` runs core, fdac, qdac, bias_tree, sf_buf, slice_kick, channel and junction in that order on four
cores, with the bank (signoff/bank.toml) beside them on the other four, since each whole-bank netlist takes about
4.5 GB in ngspice. It then prints the bank's log, runs the bank's THD (signoff/bank_thd.toml, one slice a deck)
on every core, and prints signoff/pending. `.ci/run` calls `make test` and prints its wall time. On a clean clone
with eight 2.0 GHz Xeon cores and 24 GB it took 4936 s: 3373 s for the bank beside the others, then 1542 s for
the bank's THD (doc/notes/bank-ci-time.md). Other targets run corner sets while designing: `make slow`,
`make fast`, `make extremes`, `make mc` (20 mismatch samples of the trim and the DAC), `make blocks` (the block
benches) and `make crossings` (every block deck and the trim, reach, q, thd, startup and stability benches at the
ten crossing corners of benches/crossings.toml, outside CI). `make trim-table` writes the trim procedure's ratio
table from the typical run. `make bank` runs the bank's benches at the typical corner, and `make bank-tables`
writes every channel's trim table from the typical bank run at all 32 codes.

The records too long for CI are make targets that write their sections of doc/records.md: `make mc200` (the
trim over 200 mismatch samples), `make thd-sweep` (THD from 10 to 200 mVpp at three corners), `make noise-density`
(the input noise density and each device class's share) and `make overload`. `make plots` draws the datasheet's
curves into doc/plots/ from its own runs and the records' files.

The reach, function and stability benches are plain ngspice decks on one channel fixture
(benches/channel_fixture.inc), so they also run by hand at the typical corner on the schematic:

```
cd benches && SPICE_SCRIPTS=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b reach.sp
```

SPICE_SCRIPTS makes ngspice read the kit's own start-up file, which selects the compatibility mode that signoff
runs in. Without it the figures move by about 0.1 %.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota_bd, bpf_core, bias_tree, fdac, qdac, sf_buf, slice_kick and bank_ref, the levels bpf_slice, bpf_channel and bpf_bank, and the wire-load estimate between blocks |
| layout/ | one klayout.db script a drawn block and the drawing primitives that they share |
| benches/ | block decks (ota, core, buffer, bias, dac, qratio, kick, and the dac deck on channel 1's and 12's reference lines), the channel decks (reach, function, stability) and their fixture, `channel.py` for the channel benches that trim first, `bank.py` for the bank's, `model_bench.py`, the records' benches and report, and the crossings configuration with its report generator |
| model/ | the biquad's equations, the error budget, the trim procedure and its ratio table, the bank's channels with their own tables (model/bank_trim/), and the measurements |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the datasheet and its plots, the records, the crossings, the design review table, design notes and records of attempts at missed rows |
| tests/ | pytest tests; `cases/` holds inputs written for them and `faults/` the planted-fault patches |
