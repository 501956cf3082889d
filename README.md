# bpf954: band-pass channel at 954 Hz on SKY130

bpf954 is one channel of the analog filter bank of a fully implantable cochlear-implant processor. It is a
single-ended Gm-C band-pass biquad at 954 Hz with a Q of 1 to 3, built from four bulk-driven, subthreshold,
PMOS-input folded-cascode OTAs on two MIM capacitors, and it runs on about 64 nA (115 nW) from 1.8 V. The signal
drives the n-wells of the input pairs rather than their gates, which cuts each OTA's transconductance by the
bulk factor (about 0.18 here), so nanoamp tails place the centre frequency low on picofarad capacitors and the
linear range is several times that of a gate-driven pair. A 5-bit current DAC trims the centre frequency once,
at body temperature, from one measurement at code 16, and a 2-bit DAC sets Q as a ratio of the same bias.
Twelve such channels are meant to share one bias tree.

```
                 iref (5 nA)
                   |
            +-------------+  vcasn, vcasp, vbuf
            |  bias_tree  |-----------------------------------------+
            +------+------+                                         |
                   | vnref, kick                                    |
            +------v------+                                         |
   f[4:0] ->|    fdac     |-- vtail, vbn ---------+                 |
            +------+------+                       |                 |
                   | vtail, kick                  |                 |
            +------v------+                       |                 |
   q[1:0] ->|    qdac     |-- vtailq, vbnq -----+ |                 |
            +-------------+                     | |                 |
                      +-------------------------v-v--+        +-----v-----+
 in --[100 kOhm]----->| bpf_core                     |-- bp ->|  sf_buf   |--> out (2 pF)
 vcm ---------------->|  OTA1 in->bp   OTA2 bp->lp   |        +-----------+
                      |  OTA3 bp->bp   OTA4 lp->bp   |
                      |  C1 on bp      C2 on lp      |
                      +------------------------------+
```

## Results

The datasheet, doc/datasheet.md, gives the trim procedure, the curves and the special cases. Each figure names
the netlist that it comes from. "Extracted" figures simulate bpf_core from its drawn layout (Magic's extraction
with wiring capacitance) and the other blocks from their schematics with estimated wire loads, in one run of
`signoff run signoff/channel.toml` over its five corners (typical is tt, 1.80 V, 37 C), of
`signoff run signoff/core.toml` for the core's own balance and of `signoff run signoff/junction.toml` for the
junction row. "Schematic" figures are from `signoff sim` of the same benches at typical with every block from its
schematic and 150 fF of estimated wiring on bp and lp. The mismatch rows take 20 fixed-seed samples. The table is
the same as the datasheet's, which also splits the power by block.

| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst (where) | Bench |
|---|---|---|---|---|---|
| Centre frequency after trim | 915.84 to 992.16 Hz | 944.8 Hz | 962.1 Hz | 952.5 Hz (fast_hot), 967.0 Hz (fast_hot_lowvdd_caphigh) | trim |
| Same, across the mismatch run | 915.84 to 992.16 Hz | 939.8 to 967.6 Hz | 938.2 to 965.6 Hz | (typical only) | trim |
| Untrimmed f0 at code 0 | at most 870 Hz | 677.9 Hz | 639.0 Hz | 765.8 Hz (slow_cold_caplow) | reach |
| Untrimmed f0 at code 31 | at least 1050 Hz | 1483.8 Hz | 1399.2 Hz | 1186.0 Hz (fast_hot_lowvdd_caphigh) | reach |
| Largest step between adjacent codes | at most 5 % | 3.39 % | 3.39 % | 3.88 % (slow_cold), 4.18 % across mismatch | dac |
| Smallest step between adjacent codes | at least 0 % | 2.51 % | 2.51 % | 2.16 % (fast_hot), 2.48 % across mismatch | dac |
| Q at Q code 0, trimmed | at most 1.2 | 1.074 | 1.079 | 1.082 (slow_cold_caplow) | q |
| Q at Q code 3, trimmed | at least 2.8 | 3.201 | 3.224 | 3.104 (slow_cold) | q |
| Q at Q code 0, 20 samples at typical and slow_cold | at most 1.2 | 1.033 to 1.116 | 1.041 to 1.129 | 1.130 (slow_cold, sample 4) | q |
| Q at Q code 3, 20 samples at typical and slow_cold | at least 2.8 | 3.075 to 3.325 | 3.099 to 3.436 | 2.982 (slow_cold, sample 7) | q |
| Input-referred noise, 600 to 1520 Hz, Q code 2 | at most 300 uVrms | 166.8 uVrms | 162.8 uVrms | 176.0 uVrms (fast_hot) | noise |
| THD at 50 mVpp, Q code 0 | at most 1 % | 0.167 % | 0.178 % | 0.198 % (fast_hot) | thd |
| Power, trimmed, Q code 2 | at most 350 nW | 108.1 nW | 114.9 nW | (typical only) | power |
| Power, stretch goal | at most 150 nW | 108.1 nW, met | 114.9 nW, met | (typical only) | power |
| Power at every corner, its own supply and trimmed code | at most 150 nW | 108.1 nW | 114.9 nW | 119.4 nW (fast_hot_lowvdd_caphigh) | power |
| Model f0 against the transistors, worst of eight codes | at most 3 % | 0.79 % | 0.82 % | 0.95 % (slow_cold_caplow, code 7) | model |
| Selectivity, tones at f0/8 and 8 f0, code 16 | at least 12 dB | 24.5 dB | 24.3 dB | 20.9 dB (fast_hot_lowvdd_caphigh) | function |
| Phase margin, OTA3's loop and ota_bd on Cbp | at least 60 deg | 83.7 deg | 83.6 deg | 82.8 deg (fast_hot) | stability |
| Settling after a supply ramp, Q code 3 | at most 10 ms | 1.22 ms | 1.22 ms | 1.40 ms (fast_hot) | startup |
| bp and lp after power-up | within 100 mV of vcm | 0.3 mV, -0.8 mV | 0.3 mV, -0.8 mV | -1.2 mV (lp, fast_hot_lowvdd_caphigh) | startup |
| lp after power-up, 20 samples at each 70 C corner | within 100 mV of vcm | | | -43.1 mV (fast_hot_lowvdd_caphigh, sample 11) | startup |
| Cbp and Clp of the core deck against the channel's | within 1 % | -0.003 %, -0.003 % | -0.006 %, -0.003 % | -0.008 % (slow_cold_caplow) | nodes |
| Gm ratio of code 0 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -1.10 to 0.80 % | -1.10 to 0.80 % | (typical only) | dac |
| Gm ratio of code 31 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -0.56 to 0.80 % | -0.56 to 0.80 % | (typical only) | dac |
| Model's step across each coarse boundary | 1.5 to 4.5 % | 3.11 to 3.17 % | 3.11 to 3.17 % | 2.04 % (fast_hot), 3.54 % (slow_cold) | model |
| Model's worst trimmed error, budget | at most 4 % | 2.75 % | 3.05 % | 3.80 % (fast_hot_lowvdd_caphigh) | model |
| Cbp/Clp of the extracted core alone | 0.98 to 1.02 | | 1.012 | 1.011 to 1.014 | core (signoff/core.toml) |
| Input pairs' loss to well and substrate at 70 C | at most 1 % | | | 0.0059 % (sf, 1.98 V) | junction (signoff/junction.toml) |

The model (model/) predicts f0 at codes 0, 7, 8, 15, 16, 23, 24 and 31 from kb, Cbp, Clp and the DAC's tail
currents, each taken from the ota, core and dac decks at the same corner, and reads 0.50 to 0.95 % below the
channel at every one of them. Its noise estimate at typical, 187.0 uVrms (175.3 uVrms thermal with a 1/f corner
of 135.1 Hz), stands beside the 162.8 uVrms of .noise in the noise bench.

At the typical corner the extracted core has Cbp = 4.378 pF and Clp = 4.325 pF, against 4.120 pF and 4.083 pF in
the schematic, so the untrimmed f0 at code 16 falls from 1020.4 Hz to 962.1 Hz. The coarse reference of fdac is
sized so that the extracted channel reads near 954 Hz at code 16, and the trim keeps code 16 there
(doc/notes/extracted-core-capacitance.md). A negative junction loss means that the source-to-well junction is
reverse biased, so the well feeds the pair a little leakage instead of taking current from it. The junction
bench moves in, bp and lp by the largest well swing of normal operation, the peak of bp or lp at code 31 and Q
code 3 for 50 mVpp in, which it measures at each corner. The settling time is the last moment at which out, bp or
lp leaves a 5 mV band around its final value. Open items stand in `signoff/pending`.

The crossings of the supply, temperature and process ranges (sf and fs at both temperature and supply ends, ss
hot at 1.62 V, ff cold at 1.98 V) are run outside CI by `make crossings` on the extracted core and recorded in
doc/crossings.md. Its configuration adds only corners to signoff/channel.toml, so `signoff sim` judges every row
there, the mismatch rows included. Every row of the specification is met there, and so are the Q mismatch rows
and the every-corner power row (at most 142.6 nW, at sf, 70 C and 1.98 V). The settle time is longest at sf, 70 C
and 1.98 V, 1.41 ms, and Q at Q code 3 is lowest at fs, 0 C and 1.98 V, 3.159 (3.031 over 20 samples). Across 20
samples at each crossing the trimmed f0 stays within 942.3 to 977.7 Hz and the largest DAC step is 4.75 %. The
project's two Gm-ratio rows are missed at seven and five of the ten crossings, nine in all, because they compare
each part with the typical trim table, and at a crossing the samples' mean is that corner's own departure from it
(doc/notes/dac-ratio-rows-at-the-crossings.md). They are listed there and not mended.

## Layout

The biquad core is drawn by `layout/bpf_core.py` (klayout.db, `make layout`) and is 183.3 by 122.3 um
(22,413 um2). The four OTA slices sit in one row, OTA1, OTA2, OTA4 and OTA3 from left to right, so the two OTAs
that set f0 are neighbours and are drawn alike. In each slice the tail is a column of five W=4 L=20 units at the
top of the vdd n-well, with n-taps on both sides. Below it the tail cascode and the cascoded mirror share the same
well, the two input devices sit below that in their own n-wells (in, vcm, bp or lp) inside a p-tap ring at vss,
and the fold sinks and NMOS cascodes run along the p-tap row at the bottom. OTA3's sinks take their gate from the
vbnq track, the others from vbn. Below the row, the eight MIM units form two rows of four, C1 C2 C1 C2 over
C2 C1 C2 C1, with the bp bus above and the lp bus below.

`signoff run signoff/core.toml` gives zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS
match of 56 devices and 12 ports, and Cbp/Clp of 1.011 to 1.014 on the extracted core against a limit of 1 +-2 %
at typical, slow_cold and fast_hot. Its last line reads SIGNOFF PASS. The planted layout fault (one C2 unit's
top-plate strap left off) fails LVS.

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
make test     # the Python tests, the layout, then signoff run on signoff/core.toml, channel.toml and junction.toml
```

Both draw the core first (`make layout` writes build/gds/bpf_core.gds with the klayout module of `$PYTHON_EXE`).
`.ci/run` calls `make test` and prints its wall time. Other targets run corner sets while designing: `make slow`,
`make fast`, `make extremes`, `make mc` (20 mismatch samples of the trim and the DAC), `make blocks` (the block
benches) and `make crossings` (every block deck and the trim, reach, q, thd, startup and stability benches at the
ten crossing corners of benches/crossings.toml, outside CI). `make trim-table` writes the trim procedure's ratio
table from the typical run.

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
| cells/ | one block a file, hand-written SPICE: ota_bd, bpf_core, bias_tree, fdac, qdac, sf_buf, the top level bpf_channel and the wire-load estimate outside the core |
| layout/ | the klayout.db script that draws bpf_core |
| benches/ | block decks (ota, core, buffer, bias, dac, qratio), the channel decks (reach, function, stability) and their fixture, `channel.py` for the channel benches that trim first, `model_bench.py`, the records' benches and report, and the crossings configuration with its report generator |
| model/ | the biquad's equations, the error budget, the trim procedure and its ratio table, and the measurements |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the datasheet and its plots, the records, the crossings, the design review table, design notes and records of attempts at missed rows |
| tests/ | pytest tests; `cases/` holds inputs written for them and `faults/` the planted-fault patches |
