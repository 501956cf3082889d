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

Every figure below is from the schematic with estimated wire loads (the core is not drawn yet), from one run of
`signoff run signoff/channel.toml` over its five corners (typical is tt, 1.80 V, 37 C) and, for the junction
row, of `signoff run signoff/junction.toml`. The mismatch rows take 20 fixed-seed samples.

| Row | Limit | Typical | Worst over corners | Bench |
|---|---|---|---|---|
| Centre frequency after trim | 915.8 to 992.2 Hz | 954.5 Hz | 945.3 Hz (slow_cold), 964.1 Hz (fast_hot_lowvdd_caphigh) | trim |
| Same, across the mismatch run | 915.8 to 992.2 Hz | 940.9 to 965.8 Hz | (typical only) | trim |
| Untrimmed f0 at code 0 | at most 870 Hz | 632.6 Hz | 754.4 Hz (slow_cold_caplow) | reach |
| Untrimmed f0 at code 31 | at least 1050 Hz | 1395.1 Hz | 1183.8 Hz (fast_hot_lowvdd_caphigh) | reach |
| Largest step between adjacent codes | at most 5 % | 3.09 % | 3.47 % (slow_cold), 3.81 % across mismatch | dac |
| Smallest step between adjacent codes | at least 0 % | 2.55 % | 2.40 % (fast_hot), 2.37 % across mismatch | dac |
| Q at Q code 0, trimmed | at most 1.2 | 1.019 | 1.023 (slow_cold_caplow) | q |
| Q at Q code 3, trimmed | at least 2.8 | 2.957 | 2.879 (slow_cold) | q |
| Input-referred noise, 600 to 1520 Hz, Q code 2 | at most 300 uVrms | 205.5 uVrms | 224.0 uVrms (fast_hot) | noise |
| THD at 50 mVpp, Q code 0 | at most 1 % | 0.114 % | 0.147 % (slow_cold) | thd |
| Power, trimmed, Q code 2 | at most 350 nW | 181.7 nW (100.9 nA) | (typical only) | power |
| Power, stretch | at most 150 nW | 181.7 nW, missed | (typical only) | power |
| Selectivity, tones at f0/8 and 8 f0 | at least 12 dB | 23.8 dB | 20.6 dB (fast_hot_lowvdd_caphigh) | function |
| Phase margin, OTA3's loop and ota_bd on Cbp | at least 60 deg | 87.1 deg | 86.6 deg (slow_cold_caplow) | stability |
| Settling after a supply ramp, Q code 3 | at most 10 ms | 7.23 ms | 8.34 ms (fast_hot_lowvdd_caphigh) | startup |
| lp after power-up, 20 samples at each 70 C corner | within 100 mV of vcm | -0.8 mV | -37.7 mV (fast_hot_lowvdd_caphigh, sample 4) | startup |
| Input pair's loss to well and substrate at 70 C | at most 1 % | -0.019 % (tt, 1.62 V) | -0.016 % (sf, 1.98 V) | junction |
| Model f0 against the transistors | at most 3 % | not built | | model |

A negative junction loss means the source-to-well junction is reverse biased, so the well feeds the pair a
little leakage instead of taking current from it. The settling time is the last moment at which out, bp or lp
leaves a 5 mV band around its final value. Open items stand in `signoff/pending`.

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
