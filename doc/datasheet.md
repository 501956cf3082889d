# bpf954 datasheet: band-pass channel at 954 Hz

bpf954 is one channel of a cochlear-implant filter bank on SKY130. It band-pass filters the signal on `in` around
954 Hz with a Q of 1, 1.5, 2 or 3 and drives a 2 pF input of the next stage from `out`. It draws about 66 nA from
1.8 V. The centre frequency is trimmed once, at body temperature, with a 5-bit code, and Q is set with a 2-bit
code. Both codes are static pins, and a third Q bit, q2, serves the bank. The channel is channel 6 of a bank of
twelve channels on one reference current and bias tree, described at the end.

The filter is a single-ended Gm-C biquad of four bulk-driven PMOS-input folded-cascode OTAs on two MIM capacitor
arrays of about 4.3 pF each. The signal drives the n-wells of the input pairs, so each OTA's transconductance is cut
by the bulk factor kb (0.18 at typical) and a tail of 7.7 nA puts f0 near 954 Hz. A current DAC (fdac) scales every
OTA tail together, which moves f0 without moving Q. A second DAC (qdac) sets the damping OTA's tail as a ratio of
the same current, which moves Q without moving f0. A PMOS source follower buffers the band-pass node.

Every figure below names its run. "Extracted" figures simulate every block (bpf_core, fdac, qdac, bias_tree,
sf_buf and slice_kick) from its drawn layout, Magic's extraction with wiring capacitance, and only the routes between blocks
from the estimate in cells/wire_loads.spice. "Schematic" figures come from the same benches with every block
simulated from its schematic and no wiring inside any block. "Model" figures come from the Python model in
model/ with its parameters taken from block simulations at the same corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.75 V DC, 50 mVpp nominal | signal, into the n-well of OTA1's input device; driven through 100 kOhm in the benches |
| vcm | input | 0.75 V | common mode of all four OTAs and of the input signal |
| out | output | about 1.12 V DC | band-pass output of the source follower, for a 2 pF load |
| iref | input | 5 nA into the pin | reference current, sourced from vdd |
| f4 f3 | input | CMOS | coarse frequency code c = 2 f4 + f3 |
| f2 f1 f0 | input | CMOS | fine frequency code n = 4 f2 + 2 f1 + f0; the code is k = 8c + n |
| q1 q0 | input | CMOS | Q code 0 to 3, for a Q of 1, 1.5, 2 and 3 |
| q2 | input | CMOS | high raises Q by 5/4 at any Q code; held low for every row below |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C; trimmed and used at 37 C |
| Reference current | 5 nA |
| Source impedance on in and vcm | 100 kOhm (the benches' value) |
| Load on out | 2 pF |
| Input amplitude | 50 mVpp nominal; THD stays under 1 % up to 200 mVpp at Q code 0, and at higher Q codes it passes 1 % below 200 mVpp |

## Typical performance

Typical is tt, 1.80 V, 37 C, at the trimmed code and Q code 2 unless a row says otherwise.

| Figure | Extracted, typical | Run |
|---|---|---|
| Centre frequency at code 16, untrimmed | 962.4 Hz | `signoff sim signoff/channel.toml trim --corner typical` |
| Centre frequency after trim (code 16) | 962.4 Hz | same |
| Q at Q codes 0, 1, 2, 3 | 1.071, 1.582, 2.108, 3.214 | `signoff sim signoff/channel.toml q --corner typical` |
| Gain from the source to out at f0, Q code 2 | 2.075 | `signoff sim signoff/channel.toml noise --corner typical` |
| Input-referred noise, 600 to 1520 Hz | 162.2 uVrms | same |
| THD at 50 mVpp, Q code 0 | 0.125 % | `signoff sim signoff/channel.toml thd --corner typical` |
| Supply current and power | 66.1 nA, 119.0 nW | `signoff sim signoff/channel.toml power --corner typical` |
| Settling after power-up | 5.93 ms | `signoff sim signoff/channel.toml startup --corner typical` |
| Area of the six drawn blocks | 129,579 um2 (table under Layout) | `make layout` |

## Power by block

The power bench splits the supply current by block, each block on its own supply node behind a 0 V source inside
the bench's copies of bpf_channel and bpf_slice. At the typical corner the channel runs at its trimmed code (16)
and Q code 2. The earlier column is the same split of the circuit before the power cuts, at its trimmed code
(17).

| Block | Earlier, nA | Now, nA | What carries it now |
|---|---|---|---|
| bpf_core (four OTAs) | 61.8 | 41.6 | each OTA draws twice its fold-sink current, and the sinks run at 0.76 of the tail; OTA3's sinks follow its own tail through vbnq |
| qdac | 5.8 | 7.0 | the tail copy at 0.40 of a tail, the vtailq diode (four tail units) at 4/5 of OTA3's tail, the vbnq copy at 0.20 of OTA3's tail |
| iref | 5.0 | 5.0 | the reference, which the bank's twelve channels share |
| sf_buf | 8.0 | 4.7 | the follower's current source, three tail units on vtail |
| fdac | 13.0 | 4.5 | fine diode near 1 nA and its copy at 0.40 of it, the vtail diode and the vbn copy at 0.20 of a tail |
| bias_tree | 9.6 | 3.3 | the buffer, vcasn and vcasp legs near 1 nA each |
| slice_kick | | 0.0 | nothing once the kick is released |
| Total | 103.3 (185.9 nW) | 66.1 (119.0 nW) | |

At its own supply and trimmed code the channel draws 91.4 nW (slow_cold_caplow) to 124.3 nW
(fast_hot_lowvdd_caphigh), so the 150 nW of the stretch holds at every corner. The OTA currents follow the
trimmed code, which is highest where f0 reads lowest before trim. At the crossings, run before qdac and sf_buf
took their bank forms, the highest was 142.6 nW at sf, 70 C, 1.98 V (doc/crossings.md).

## Trimming the centre frequency

The trim reads f0 once, at code 16, and picks the code whose ratio in model/trim_table.csv brings it nearest
954 Hz on a log scale. The table holds the ratios f0(k)/f0(16) of the typical extracted run, written by
`make trim-table`, and is the same for every part. It was written before qdac and sf_buf took their bank forms,
when code 16 read 961.58 Hz against 962.38 Hz now, and the trim rows and the Gm-ratio rows hold it against the
channel as it is. The reading must be taken at the supply and temperature at which the channel will run,
because f0 moves with both. Each channel of the bank has its own table (see the bank's section).

1. Power the channel at its operating supply and at 37 C, with iref at 5 nA, code 16 (f4 high, all others low)
   and Q code 2.
2. Measure the centre frequency at out, the peak of the response to a swept tone or the geometric mean of the
   two -3 dB frequencies.
3. Run `python3 -m model.trim F16_HZ` with that reading. It prints the code.
4. Set the code pins to it and keep them there.

For example, the extracted channel at slow_cold reads 904.64 Hz at code 16. The table's ratio is 1.02790 at code
17, 1.05495 at code 18 and 1.08269 at code 19, which would give 929.9, 954.3 and 979.4 Hz, so the trim picks code
18. The channel then measures 952.98 Hz. At typical the reading is 962.38 Hz and the trim keeps code 16.

The table trims readings from 650.4 to 1462.4 Hz, where an end code still lands within half a step of 954 Hz.
The trim refuses a reading outside that range with an error that names the reading and the range. Such a reading
means a wrong code, a wrong part or a broken channel. Over the five corners the reading lies between 805.9 Hz
(fast_hot_lowvdd_caphigh) and 1134.6 Hz (slow_cold_caplow), and over 200 mismatch samples at typical, in the
records' run before the bank's block changes, between 885.4 and 1052.8 Hz (doc/records.md).

## Specification

Every row holds at all five corners of signoff/channel.limits.toml unless it says otherwise: typical, slow_cold
(ss, 1.62 V, 0 C, high R and C), fast_hot (ff, 1.98 V, 70 C, low R and C), slow_cold_caplow (ss, 1.62 V, 0 C, low R
and C) and fast_hot_lowvdd_caphigh (ff, 1.62 V, 70 C, high R and C). Mismatch rows take 20 fixed-seed samples at
typical, and the Q mismatch rows at slow_cold too. The extracted figures are from one run of
`signoff run signoff/channel.toml`, the schematic figures from
`signoff sim signoff/channel.toml BENCHES --corner typical --schematic` on the same circuit.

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

The first eight rows, the noise, THD, the first two power rows, the model, selectivity, stability and the start-up
rows are the specification's. The Q mismatch rows, the every-corner power row, the node, ratio, boundary-step and
budget rows are the project's own, and the junction row is a design condition of the specification that
signoff/junction.toml holds at every process at 70 C and both supply ends. The "3 sigma" rows give the mean minus
and plus three sigma over the samples, and the limit applies to both.

### What drawing the blocks moved

Drawing fdac, qdac, bias_tree and sf_buf changed some figures by more than 1 %. The table compares the channel
with only bpf_core extracted (the previous run of `signoff run signoff/channel.toml`, before the four blocks were
drawn) with the wholly extracted channel. Every other row moved by less than 1 %.

| Figure | Core extracted | Every block extracted | Why |
|---|---|---|---|
| Untrimmed f0 at code 0, highest corner | 765.8 Hz | 755.6 Hz | the coarse legs are now equal fingers of W=2.415 and the reference seven fingers of W=2.31 |
| Untrimmed f0 at code 31, lowest corner | 1186.0 Hz | 1171.4 Hz | the same |
| Largest DAC step, worst corner | 3.88 % | 3.63 % | s cells widened to W=7.9 with their drawn junctions (doc/notes/fdac-coarse-finger-counts.md) |
| Smallest DAC step, worst corner | 2.16 % | 2.46 % | the drawn junctions of the s cells no longer raise s at 70 C (doc/notes/fdac-series-stack-junctions.md) |
| Smallest DAC step across the mismatch run | 2.48 % | 2.01 % | every cell drawn apart takes its own mismatch draw, so the 20 samples are new draws |
| Model's smallest boundary step | 2.04 % (fast_hot) | 2.37 % (typical) | the drawn junctions, as above |
| Model's trimmed-error budget, worst corner | 3.80 % | 3.06 % | the same |
| Gm ratio of code 31 to code 16, 3 sigma | -0.56 to 0.80 % | -0.72 to 0.99 % | new draws, and the table written again from the extracted channel |
| Q at Q code 3 over 20 samples at slow_cold | 2.982 | 3.035 | new draws of the split qdac cells |
| Settling after power-up, typical and worst | 1.22, 1.40 ms | 1.29, 1.48 ms | the extracted bias_tree's wiring on its kick node (84 fF) |
| lp after power-up over 40 hot samples, worst | -43.1 mV | 31.9 mV | new draws |

Schematic against extraction at typical (the specification table): the core's own wiring moves f0 at code 16
from 1020.6 to 962.4 Hz, so the schematic trims to code 13 and runs at a lower current, which accounts for its
lower power (111.2 against 119.0 nW) and higher noise (166.2 against 162.2 uVrms). The qdac cascodes are
written as the drawn fingers and the bias tree's tops are drawn whole, so those blocks' decks match their
extraction to 0.01 % (doc/notes/qdac-cascode-fingers.md, doc/notes/bias_tree-cascode-drawn-whole.md).

## The model

The model (model/biquad.py) computes f0 = kb It / (2 UT) / (2 pi sqrt(Cbp Clp)) at each code. The model bench
runs the dac deck for the tail current It at all 32 codes, the ota deck at the tail currents of codes 0, 16 and
31 for kb (which falls from 0.185 to 0.174 over that span at typical, because the input devices are in moderate
inversion), and the core deck for Cbp and Clp. It then simulates the channel at codes 0, 7, 8, 15, 16, 23, 24 and
31 and compares. No figure of the model comes from the channel run that it is compared with.

| Corner | Worst error, code | Boundary steps | Model f16 | Untrimmed | Wiring | After trim | Mismatch | Budget |
|---|---|---|---|---|---|---|---|---|
| typical | -0.90 %, code 31 | 2.37 to 3.16 % | 954.4 Hz | +0.0 % | -2.5 % | 1.56 % | 1.5 % | 3.06 % |
| slow_cold | -0.90 %, code 31 | 2.55 to 3.32 % | 897.1 Hz | -6.0 % | -2.2 % | 1.44 % | 1.5 % | 2.94 % |
| fast_hot | -0.82 %, code 24 | 2.50 to 3.29 % | 1020.0 Hz | +6.9 % | -2.8 % | 1.36 % | 1.5 % | 2.86 % |
| slow_cold_caplow | -1.04 %, code 31 | 2.55 to 3.32 % | 1123.5 Hz | +17.8 % | -2.8 % | 1.48 % | 1.5 % | 2.98 % |
| fast_hot_lowvdd_caphigh | -0.69 %, code 24 | 2.53 to 3.33 % | 800.8 Hz | -16.1 % | -2.2 % | 1.42 % | 1.5 % | 2.92 % |

These are from the model bench at each corner in `signoff run signoff/channel.toml`, on the extracted channel. The
model reads 0.56 to 1.04 % low at every tested code and corner, so its error is nearly a constant factor, which a
trim would take out. Its predicted step across the coarse boundaries is the figure that a wrongly drawn fine leg
moves. With the 4s leg drawn as five s cells (tests/faults/fdac_4s_leg_five_cells.patch) the smallest step falls
to between 0.13 % (typical) and 0.36 % over the five corners, and the row catches it.

The error budget adds, at each corner, the worst error after trim over the readings that the wiring can move
f16 to, and the ratio mismatch that the dac rows hold. The first term contains the quantisation of the code and
the departure of the corner's ratios from the table (process, supply, temperature). The wiring term is how far the
extraction moved f0 at code 16 from the schematic's estimate (core deck on both netlists), and the mismatch term
is the 1.5 % limit of the dac ratio rows, which the dac deck's 20 samples check.

The budget is largest at typical, 3.06 % against the 4 % limit, where its trim term (1.56 %) is largest. With the
drawn junctions of the s cells (doc/notes/fdac-series-stack-junctions.md) a hot part's boundary steps no longer
fall below the table's, so fast_hot and fast_hot_lowvdd_caphigh, 3.73 and 3.80 % before, now give 2.86 and
2.92 %. For comparison, the trimmed f0 over the five corners lies within -0.5 to +0.9 % of 954 Hz on the
transistors, and within -1.3 to +1.2 % over the 20 mismatch samples at typical.

The model's noise estimate is printed by the noise bench beside its .noise figure. The thermal part is
v^2 = 0.70 (4/kb) (kT/C) (2Q + 2 + H0)/H0^2 with kb and C from the ota and core decks, and the flicker part adds
the band-pass weighted mean of fc/f, where fc is the 1/f corner of the OTA's own input noise (ota deck, 100 Hz and
10 kHz). At typical that gives 175.3 uVrms thermal, a corner of 135.1 Hz and 187.0 uVrms in all, against
162.2 uVrms from .noise (`signoff sim signoff/channel.toml noise --corner typical`), so the model now reads 15 %
high. The formula's gamma of 4/kb was worked out with fold sinks that carry the whole tail. They now carry 0.76 of
it, and they give 71 % of the output noise power at f0.

## Curves

Each plot is drawn by doc/plots/make_plots.py (`make plots`) from the runs listed in doc/plots/README.md.

![f0 against code](plots/f0_vs_code.png)

The centre frequency at every code and Q code 2 at the five corners, with the code that the trim picks circled.
The coarse bits scale the range geometrically and the fine bits step it linearly, so the steps stay between
2.0 and 3.8 % at every corner.

![Response at the four Q codes](plots/q_response.png)

The response from the source to out at the trimmed code. Because H0 = Q, the peak gain rises with Q.

![Input-referred noise density](plots/noise_density.png)

The input-referred noise density at typical (`make noise-density`, run before the bank's block changes). At f0 the fold sinks give 71 % of the output
noise power, the input pairs 22 % and the mirrors 6 %.

![THD against amplitude](plots/thd_vs_amplitude.png)

THD at Q code 0 against input amplitude (`make thd-sweep`, run before the bank's block changes). It stays under
1 % up to 200 mVpp at every corner swept (0.93 % at fast_hot), so the 1 % point lies just beyond the sweep. The noise row's
162 uVrms is at Q code 2, where THD passes 1 % below 200 mVpp, so the two figures give no dynamic range.

![Start-up](plots/startup.png)

bp, lp and out after a supply ramp from 0 V at typical, Q code 3, with the vertical PNPs of the input pairs
attached.

## Layout

Each block is drawn by its own klayout.db script under layout/ and signed off on its own, and the channel
simulates all six from their extraction. The levels above them, bpf_slice and bpf_channel, are schematics that
join them.

| Block | Size | Area | LVS (after netgen merges parallel fingers) | Wiring extracted |
|---|---|---|---|---|
| bpf_core | 183.2 x 122.3 um | 22,413 um2 | 56 devices, 14 ports | 1653 fF |
| fdac | 306.5 x 146.2 um | 44,803 um2 | 96 devices, 13 ports | 1441 fF |
| qdac | 380.5 x 29.5 um | 11,214 um2 | 46 devices, 11 ports | 590 fF |
| bias_tree | 244.4 x 202.5 um | 49,499 um2 | 149 devices, 8 ports | 1971 fF |
| sf_buf | 24.3 x 20.4 um | 495 um2 | 2 devices, 5 ports | 65 fF |
| slice_kick | 34.7 x 33.3 um | 1,155 um2 | 2 devices, 4 ports | 117 fF |
| Channel, the six blocks | | 129,579 um2 | | |

The figures are from `signoff run signoff/NAME.toml` for core, fdac, qdac, bias_tree, sf_buf and slice_kick. A floorplan
with bias_tree and fdac side by side over qdac, and the core and the follower under it, is about 550 by 360 um
and needs no route between blocks longer than about 500 um. cells/wire_loads.spice holds those routes at
0.05 fF/um, with the bias lines at 1 to 2 mm, because they carry no signal and only slow the start-up.

![bpf_core](plots/layout_bpf_core.png)

The four OTA slices (OTA1, OTA2, OTA4, OTA3) sit in one row over the eight MIM units, C1 C2 C1 C2 over
C2 C1 C2 C1, so that a gradient cancels in Cbp/Clp. Each slice's tail is a column of five W=4 L=20 units at the
top of the vdd well, with n-taps on both sides.

![fdac](plots/layout_fdac.png)

The coarse row along the bottom holds the 92 fingers of the four legs and the reference's seven, interleaved
so that every leg's centroid is the row's centre, with two dummies at each end. Above it the fine array holds a
unit cell and an s cell on each line, the unit cells on lines 1 to 9 and the s cells (4s, 2s, 4s, s, 4s, 2s,
4s) on lines 2 to 8, so every leg is centred on line 5. The PMOS diodes and copies share the n-well on the right,
beside the switches and inverters.

![qdac](plots/layout_qdac.png)

One NMOS row holds the three diode cells and the 2, 1, 2 and 1 leg cells interleaved with dummies, each cell a
W=10 L=20 device and its cascode in four W=10 fingers on one diffusion. The PMOS copies and the vtailq diode's
five tail units, each with its own cascode and the fifth with its q2 switch, sit in an n-well over the right
part of the row, and the switches, the three inverters and the vbnq chain at its right end.

![bias_tree](plots/layout_bias_tree.png)

The 45 reference cells and the 9 buffer-leg and 11 vcasp-leg cells fill a 5 by 13 array inside a ring of dummy
cells, with each leg's centroid at the array's centre. The vcasn diode and chain, the vcasp shift, the PMOS in
their n-well and the 1.8 pF kick capacitor stand beside it.

![sf_buf](plots/layout_sf_buf.png)

The lvt follower sits in its own n-well tied to out, under the three W=4 L=20 source units in the vdd well.

![slice_kick](plots/layout_slice_kick.png)

The 32 by 32 um kick capacitor covers the W=2 L=20 sense unit and its n-well, with the p-tap row at vss
along the bottom.

## Special cases

Start-up. With no input the channel settles within 5.93 ms of a 100 us supply ramp at typical and 6.60 ms at
fast_hot_lowvdd_caphigh. bp and lp then sit within 1.2 mV of vcm, and lp within 41.9 mV in 40 mismatch samples
at the two 70 C corners, where the input pairs' vertical PNPs draw the most current. The tree's kick drives the
reference, and the slice's kick (slice_kick) drives fdac's coarse gate cref and qdac's cell gate qin, above their
final levels. bp and lp settle within about 0.4 ms, but cref comes back from about 0.66 V to 0.27 V with a time
constant of about 2 ms, and out follows it, because the follower's source hangs on vtail. With the source on vbuf
the channel settled within 1.5 ms (doc/notes/startup-follower-on-vtail.md).

Junction. At 70 C, with the wells moved by the largest swing of normal operation, the input pairs lose at most
0.0062 % of their tail current to their wells and the substrate (`signoff run signoff/junction.toml`, every
process at both supply ends). The design limit is 1 %.

Overload. After 20 ms of 150 mVpp at f0 and Q code 3, bp swings about 250 mV and lp about 215 mV from vcm, and the
channel gives its small-signal gain again 5.98 ms (typical) and 6.58 ms (fast_hot) after the input drops to
10 mVpp, sooner than the 7.02 to 7.24 ms in which the filter rings down from a fifth-level burst (`make overload`,
doc/records.md, run before the bank's block changes).

Mismatch. Over 200 samples at typical, in the records' run made before the bank's block changes, the trimmed
f0 lies between 939.1 and 969.3 Hz, with a sigma of 7.1 Hz,
and signoff's row holds every sample within 915.84 to 992.16 Hz (`make mc200`, doc/records.md). Q at Q code 3
lies between 2.939 and 3.366 over 20 samples at typical and at slow_cold (the rows above). Before the tails grew
to 400 um2 the same run gave 2.632 to 3.199. The mirror loads now give most of what spread is left
(doc/notes/q-spread-across-mismatch.md).

Crossings. At the crossings of the supply, temperature and process ranges (`make crossings`, doc/crossings.md,
run before qdac and sf_buf took their bank forms and each slice got its own kick) every row of the
specification is met on the wholly extracted channel, and so are the Q mismatch rows and the
every-corner power row (at most 139.7 nW, at sf, 70 C, 1.98 V). The settle time is longest at sf, 70 C, 1.98 V
(1.49 ms), Q at Q code 3 lowest at fs, 0 C, 1.98 V (3.141, and 3.075 over its 20 samples), the phase margin
lowest at ff, 0 C, 1.98 V (81.8 deg), and across 20 samples at each crossing the trimmed f0 stays within 938.6
to 975.4 Hz and the largest DAC step is 4.55 %. The two Gm-ratio rows, which CI holds at typical against the
typical trim table, are missed at eight of the ten crossings (worst +1.81 % for code 0 at fs, 0 C, 1.98 V),
because there the mean of the samples is the corner's own departure from the table. That departure is the trim
term of the model's budget, and the trimmed f0 rows above hold it. These misses are listed in doc/crossings.md
and doc/notes/dac-ratio-rows-at-the-crossings.md, not mended.

## The bank of twelve

The channel is channel 6 of a bank of twelve on one input, one common mode and one bias tree
(cells/bpf_bank.spice), with the centres and Q of Table 3.1 in Section 3.3.2 of A. B. Özbek, "Low Power Highly
Programmable Analog Front-End for 12-Channel Fully Implantable Cochlear Implants" (M.Sc. thesis, 2021). Every channel is the same slice, cells/bpf_slice.spice: fdac, qdac, bpf_core, sf_buf,
slice_kick and the wire loads between them. What differs between channels is set outside the slice:

- its reference line vnref_k, from its own diode in bank_ref,
- its capacitor halves, bp2 and lp2 strapped to bp and lp (full C, channels 1 to 6) or to vss (about half, 7 to 12),
- its Q code on q2 q1 q0, and
- its own trim table, model/bank_trim/channelNN.csv, and its own centre in the trim procedure.

bpf_channel, on which every row of the specification is judged, is the bias tree and one slice on the full
strap with q2 low.

### Pins of the bank

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.75 V DC | signal, into the wells of the twelve OTA1 input devices |
| vcm | input | 0.75 V | common mode of every OTA |
| iref | input | 5 nA into the pin | the one reference current |
| out1 ... out12 | output | 1.02 (channel 1) to 1.20 V (channel 12) DC at typical, 0.87 to 1.36 V over the corners | each channel's band-pass output, for 2 pF each |
| f4_k ... f0_k | input | CMOS | channel k's frequency code, set by its own trim |
| q2_k q1_k q0_k | input | CMOS | channel k's Q code, from the table below |
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | |

The output levels are each out once settled in the start-up bench at code 16 (`signoff run signoff/bank.toml`).
The follower's current scales with each channel's tail, so a slower channel sits lower.

### bank_ref

bank_ref copies the tree's 1 nA buffer diode (vbuf) with n W=2 L=20 units for each channel, each leg under a
W=2 L=2 cascode on vcasp, into that channel's own diode of c of the tree's self-cascoded unit cells (W=7 L=20
under W=28 L=2). Each cell then carries n/c nA against the tree's 5/45 nA, so channel k's DAC legs, and with them
its tails, run at a_k = 9 n / c of channel 6's. Each diode reaches its slice through a gate line like the tree's,
and a long kick PMOS on the slice's own kick node charges it at power-up. The counts were set by simulation of
the bank at typical until code 16 landed near every centre (doc/notes/core-half-strap.md for the half strap,
doc/notes/bank-channel-1-fine-stage.md for channel 1). bank_ref holds 355 unit cells, about 70,000 um2 of gate,
104 of them in channel 1. It is not drawn yet: the bank simulates it from its schematic, with its routes in
bank_wires (cells/bpf_bank.spice), and signoff's note in every bank run says so.

### Channels

Every figure in this table is from one run of `signoff run signoff/bank.toml` and, for THD, one of `signoff run
signoff/bank_thd.toml`, on the extracted blocks with bank_ref from its schematic. Typical is tt, 1.80 V, 37 C,
and the worst trimmed f0 is the one furthest from the centre over the five corners. Noise is input-referred over
0.629 to 1.593 of the centre at the channel's Q code, THD is for 50 mVpp at the centre at typical with the
channel alone on bias_tree and bank_ref, at the lowest Q code and at its own, and the current is the slice's own
supply current.

| Channel | Centre | C | Q code | bank_ref leg, cells | f0 at code 16 | Trimmed f0, typical | Trimmed f0, worst (where) | Q (Table 3.1) | Noise | THD, lowest and own Q code | Current |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 125 Hz | full | 001 | 1, 104 | 132.8 Hz | 124.9 Hz (code 13) | 122.4 Hz (fast_hot_lowvdd_caphigh) | 1.52 (1.56) | 180 uVrms | 0.13 %, 0.20 % | 7.2 nA |
| 2 | 216 Hz | full | 010 | 1, 52 | 216.8 Hz | 216.8 Hz (code 16) | 212.2 Hz (fast_hot_lowvdd_caphigh) | 2.08 (2.10) | 159 uVrms | 0.14 %, 0.29 % | 11.9 nA |
| 3 | 335 Hz | full | 110 | 1, 30 | 337.4 Hz | 337.4 Hz (code 16) | 329.8 Hz (fast_hot_lowvdd_caphigh) | 2.65 (2.50) | 145 uVrms | 0.14 %, 0.39 % | 18.5 nA |
| 4 | 490 Hz | full | 110 | 2, 39 | 487.3 Hz | 487.3 Hz (code 16) | 485.5 Hz (fast_hot_lowvdd_caphigh) | 2.66 (2.80) | 145 uVrms | 0.13 %, 0.38 % | 27.3 nA |
| 5 | 692 Hz | full | 011 | 1, 13 | 696.6 Hz | 696.6 Hz (code 16) | 685.7 Hz (slow_cold_caplow) | 3.22 (3.02) | 135 uVrms | 0.13 %, 0.47 % | 38.5 nA |
| 6 | 954 Hz | full | 011 | 2, 18 | 966.8 Hz | 966.8 Hz (code 16) | 966.8 Hz (typical) | 3.21 (3.18) | 136 uVrms | 0.12 %, 0.45 % | 54.8 nA |
| 7 | 1306 Hz | half | 110 | 2, 27 | 1323.9 Hz | 1323.9 Hz (code 16) | 1323.9 Hz (typical) | 2.98 (3.29) | 190 uVrms | 0.67 %, 1.96 % | 38.5 nA |
| 8 | 1768 Hz | half | 011 | 3, 29 | 1783.8 Hz | 1783.8 Hz (code 16) | 1750.3 Hz (slow_cold_caplow) | 3.72 (3.36) | 174 uVrms | 0.65 %, 2.44 % | 51.2 nA |
| 9 | 2381 Hz | half | 011 | 2, 14 | 2384.6 Hz | 2384.6 Hz (code 16) | 2349.2 Hz (slow_cold) | 3.72 (3.40) | 175 uVrms | 0.62 %, 2.33 % | 70.0 nA |
| 10 | 3199 Hz | half | 011 | 2, 10 | 3230.2 Hz | 3230.2 Hz (code 16) | 3239.9 Hz (slow_cold_caplow) | 3.71 (3.42) | 178 uVrms | 0.59 %, 2.20 % | 97.5 nA |
| 11 | 4293 Hz | half | 011 | 3, 11 | 4273.9 Hz | 4273.9 Hz (code 16) | 4243.3 Hz (fast_hot) | 3.70 (3.43) | 180 uVrms | 0.56 %, 2.07 % | 132.5 nA |
| 12 | 5756 Hz | half | 011 | 3, 8 | 5699.0 Hz | 5699.0 Hz (code 16) | 5699.0 Hz (typical) | 3.70 (3.44) | 184 uVrms | 0.52 %, 1.93 % | 181.8 nA |

Channel k's trim reads f0 at code 16 and picks the code from its own table toward its own centre, for example
`python3 -m model.trim 132.8 --channel 1` prints code 13. Each table holds the ratios f0(k)/f0(16) of that
channel in the typical bank run at all 32 codes, written by `make bank-tables`. One table cannot serve every
channel, because the fine stage's steps drift against the unit leg as a channel's current falls.

The half-C channels run about 15 % higher in Q than the same Q code gives on the full strap, because the OTAs'
parasitic poles scale with the tail current but not with the capacitor. Channel 7 therefore takes Q code 110
and channels 8 to 12 take 011, and channel 8, whose 3.36 lies between the two, misses the typical Q row by 0.6
points (doc/notes/bank-half-capacitor-q-codes.md). Channel 1's fine stage carries about 2 pA an s cell, where
the step across a coarse boundary almost vanishes, so its diode keeps fewer cells than its centre asks for and
its code 16 reads about 6 % high (doc/notes/bank-channel-1-fine-stage.md).

THD at the channel's own Q code is printed beside the row's figure at the lowest Q code. In the half-C channels
at Q code 011 bp peaks near 80 mV for 25 mV in, and the follower's source, 0.6 of the tail, must slew 2 pF at
up to 5.8 kHz, so THD there reads 1.93 to 2.44 % at typical. The follower is not held to 1 % at those codes.

### Rows

These rows are the project's own, in signoff/bank.toml and signoff/bank_thd.toml, and are not locked. A row that
prints per channel prints all twelve and its worst, and the table gives the worst.

The tables are signoff's spec/table.md of those two runs, as they are: bank.toml's, then bank_thd.toml's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed f0 at code 0 over the centre, highest channel | at most 0.912 | 0.9412 |  | fast_hot | 0.6321 | 0.9412 | missed on the schematic |
| Untrimmed f0 at code 31 over the centre, lowest channel | at least 1.101 | 1.2054 |  | fast_hot_lowvdd_caphigh | 1.2054 | 1.6738 | met on the schematic |
| f0 at code 16 against the centre, highest channel, typical | at most 2 | 6.235 | % | typical | 6.235 | 6.235 | missed on the schematic |
| f0 at code 16 against the centre, lowest channel, typical | at least -2 | -0.991 | % | typical | -0.991 | -0.991 | met on the schematic |
| Channels whose reading at code 16 the trim refuses | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Trimmed f0 against the centre, highest channel | at most 4 | 1.372 | % | typical | 0.843 | 1.372 | met on the schematic |
| Trimmed f0 against the centre, lowest channel | at least -4 | -2.098 | % | fast_hot_lowvdd_caphigh | -2.098 | -0.99 | met on the schematic |
| Q at each channel's Q code against Table 3.1, highest channel, typical | at most 10 | 10.578 | % | typical | 10.578 | 10.578 | missed on the schematic |
| Q at each channel's Q code against Table 3.1, lowest channel, typical | at least -10 | -9.314 | % | typical | -9.314 | -9.314 | met on the schematic |
| Q at each channel's Q code against Table 3.1, highest channel | at most 15 | 16.244 | % | fast_hot | 4.131 | 16.244 | missed on the schematic |
| Q at each channel's Q code against Table 3.1, lowest channel | at least -15 | -13.182 | % | slow_cold | -13.182 | -6.079 | met on the schematic |
| Largest DAC step, fed from channel 1's vnref | at most 5 | 3.6937 | % | slow_cold | 3.2003 | 3.6937 | met on the schematic |
| Smallest DAC step, fed from channel 1's vnref | at least 0 | 0.14391 | % | typical | 0.14391 | 2.2589 | met on the schematic |
| Smallest step across a coarse boundary, channel 1's vnref | at least 1.5 | 0.10878 | % | typical | 0.10878 | 2.6524 | missed on the schematic |
| Largest step across a coarse boundary, channel 1's vnref | at most 4.5 | 3.4245 | % | fast_hot_lowvdd_caphigh | 0.87964 | 3.4245 | met on the schematic |
| Largest DAC step, fed from channel 12's vnref | at most 5 | 3.7068 | % | slow_cold | 3.3774 | 3.7068 | met on the schematic |
| Smallest DAC step, fed from channel 12's vnref | at least 0 | 2.432 | % | fast_hot_lowvdd_caphigh | 2.432 | 2.5175 | met on the schematic |
| Smallest step across a coarse boundary, channel 12's vnref | at least 1.5 | 2.3251 | % | fast_hot_lowvdd_caphigh | 2.3251 | 2.6459 | met on the schematic |
| Largest step across a coarse boundary, channel 12's vnref | at most 4.5 | 3.3885 | % | slow_cold | 3.1286 | 3.3885 | met on the schematic |
| Input noise, 0.629 to 1.593 of the centre, trimmed, own Q code, noisiest channel | at most 300 | 206.15 | uVrms | fast_hot | 175.43 | 206.15 | met on the schematic |
| Bank power, trimmed codes, each channel's Q code | at most 1500 | 1370 | nW | typical | 1370 | 1370 | met on the schematic |
| Bank supply current, trimmed codes, each channel's Q code | at most 900 | 890.83 | nA | fast_hot_lowvdd_caphigh | 649.94 | 890.83 | met on the schematic |
| Gain in the bank against the slice alone, within 30 dB of its peak, worst channel | at most 0.5 | 0.006 | dB | typical | 0.005 | 0.006 | met on the schematic |
| Start-up of out, bp and lp over 10 ms or ten periods of the centre, slowest channel | at most 1 | 0.9538 |  | fast_hot_lowvdd_caphigh | 0.7743 | 0.9538 | met on the schematic |
| bp and lp after power-up, from the common mode, worst channel | at most 100 | 0.72 | mV | fast_hot_lowvdd_caphigh | 0.08 | 0.72 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD alone at 50 mVpp at the centre, lowest Q code, channels 1 to 3 | at most 1 | 0.1706 | % | fast_hot | 0.1151 | 0.1706 | met on the schematic |
| THD alone at 50 mVpp at the centre, lowest Q code, channels 4 to 6 | at most 1 | 0.1685 | % | fast_hot | 0.1089 | 0.1685 | met on the schematic |
| THD alone at 50 mVpp at the centre, lowest Q code, channels 7 to 9 | at most 1 | 0.7759 | % | fast_hot | 0.5675 | 0.7759 | met on the schematic |
| THD alone at 50 mVpp at the centre, lowest Q code, channels 10 to 12 | at most 1 | 0.7087 | % | fast_hot | 0.4449 | 0.7087 | met on the schematic |

The five missed rows stand in signoff/pending with their figures, each with its attempts in doc/attempts/.

### Power

The trimmed bench splits the bank's supply current by instance, each on its own supply node behind a 0 V
source inside the bench's copy of bpf_bank, at the trimmed codes and each channel's Q code. At typical the bank
draws 761.1 nA, 1370 nW:

| Part | nA at typical | The plan's budget, nA |
|---|---|---|
| Twelve slices | 729.7 (7.2 in channel 1 to 181.8 in channel 12, the table above) | 733 |
| bank_ref | 23.1 | 20 |
| iref | 5.0 | 8, with the tree |
| bias_tree | 3.3 | |
| Total | 761.1 (1370 nW) | 761 (1370 nW) |

Over the five corners the supply current lies between 649.9 nA (slow_cold_caplow) and 890.8 nA
(fast_hot_lowvdd_caphigh), against the row's 900 nA, and the power between 1053 and 1443 nW. The slices'
current follows each channel's trimmed code, which is highest where f0 reads lowest before trim.

### Start-up

Every channel starts from a 100 us supply ramp at code 16 and its own Q code. Each slice has its own kick,
slice_kick, whose node also kicks the slice's diode in bank_ref, so twelve slices start as one channel does.
At the end of the ramp each kick node sits at 0.07 to 0.09 V at typical and at the 1.62 V corners, and at
0.69 V at fast_hot (1.98 V). Channel 1 settles in about 34 ms against its 80 ms. Channel 7, whose limit is
10 ms and whose current is about 0.7 of channel 6's, comes nearest its limit (9.54 ms at
fast_hot_lowvdd_caphigh), because out follows cref's slow return after the kick
(doc/notes/startup-follower-on-vtail.md). The run stops at 55 ms, so a channel that had not settled by then
would fail even where its limit is longer.

### What was not simulated

- bank_ref is not drawn. The bank simulates it from its schematic, with its lines' routes in bank_wires.
- No mismatch run of the bank, no crossings of the bank and no model of every channel. The spread of bank_ref's
  legs (about 3.8 % sigma for one unit) is in no figure here.
- No power-down: every channel runs all the time.
- The bank's start-up runs without the vertical PNPs of the input pairs, which the channel's start-up rows
  attach.
- THD and the isolation reference run each channel alone on bias_tree and bank_ref, not in the bank.

![The twelve channels](plots/bank_responses.png)

The twelve responses at their trimmed codes and own Q codes at typical, from the trim bench
(`signoff sim signoff/bank.toml trim --corner typical`, drawn by `make plots`).
