# bpf954 datasheet: band-pass channel at 954 Hz

bpf954 is one channel of a cochlear-implant filter bank on SKY130. It band-pass filters the signal on `in` around
954 Hz with a Q of 1, 1.5, 2 or 3 and drives a 2 pF input of the next stage from `out`. It draws about 64 nA from
1.8 V. The centre frequency is trimmed once, at body temperature, with a 5-bit code, and Q is set with a 2-bit
code. Both codes are static pins. Twelve channels are meant to share one reference current and bias tree.

The filter is a single-ended Gm-C biquad of four bulk-driven PMOS-input folded-cascode OTAs on two MIM capacitor
arrays of about 4.3 pF each. The signal drives the n-wells of the input pairs, so each OTA's transconductance is cut
by the bulk factor kb (0.18 at typical) and a tail of 7.7 nA puts f0 near 954 Hz. A current DAC (fdac) scales every
OTA tail together, which moves f0 without moving Q. A second DAC (qdac) sets the damping OTA's tail as a ratio of
the same current, which moves Q without moving f0. A PMOS source follower buffers the band-pass node.

Every figure below names its run. "Extracted" figures simulate every block (bpf_core, fdac, qdac, bias_tree and
sf_buf) from its drawn layout, Magic's extraction with wiring capacitance, and only the routes between blocks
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
| Input amplitude | 50 mVpp nominal; THD stays under 1 % up to 200 mVpp |

## Typical performance

Typical is tt, 1.80 V, 37 C, at the trimmed code and Q code 2 unless a row says otherwise.

| Figure | Extracted, typical | Run |
|---|---|---|
| Centre frequency at code 16, untrimmed | 961.6 Hz | `signoff sim signoff/channel.toml trim --corner typical` |
| Centre frequency after trim (code 16) | 961.6 Hz | same |
| Q at Q codes 0, 1, 2, 3 | 1.075, 1.584, 2.109, 3.211 | `signoff sim signoff/channel.toml q --corner typical` |
| Gain from the source to out at f0, Q code 2 | 2.066 | `signoff sim signoff/channel.toml noise --corner typical` |
| Input-referred noise, 600 to 1520 Hz | 162.9 uVrms | same |
| THD at 50 mVpp, Q code 0 | 0.179 % | `signoff sim signoff/channel.toml thd --corner typical` |
| Supply current and power | 63.9 nA, 115.0 nW | `signoff sim signoff/channel.toml power --corner typical` |
| Settling after power-up | 1.29 ms | `signoff sim signoff/channel.toml startup --corner typical` |
| Area of the five drawn blocks | 130,672 um2 (table under Layout) | `make layout` |

## Power by block

The power bench splits the supply current by block, each block on its own supply node behind a 0 V source inside
the bench's copy of bpf_channel. At the typical corner the channel runs at its trimmed code (16) and Q code 2.
The earlier column is the same split of the circuit before the power cuts, at its trimmed code (17).

| Block | Earlier, nA | Now, nA | What carries it now |
|---|---|---|---|
| bpf_core (four OTAs) | 61.8 | 41.6 | each OTA draws twice its fold-sink current, and the sinks run at 0.76 of the tail; OTA3's sinks follow its own tail through vbnq |
| qdac | 5.8 | 5.5 | the tail copy and the vtailq diode at 0.40 of a tail, the vbnq copy at 0.20 of OTA3's tail |
| iref | 5.0 | 5.0 | the reference, which twelve channels will share |
| fdac | 13.0 | 4.5 | fine diode near 1 nA and its copy at 0.40 of it, the vtail diode and the vbn copy at 0.20 of a tail |
| sf_buf | 8.0 | 4.0 | the follower's current source |
| bias_tree | 9.6 | 3.3 | the buffer, vcasn and vcasp legs near 1 nA each |
| Total | 103.3 (185.9 nW) | 63.9 (115.0 nW) | |

At its own supply and trimmed code the channel draws 89.6 nW (slow_cold_caplow) to 118.6 nW
(fast_hot), so the 150 nW of the stretch holds at every corner. The OTA currents follow the trimmed
code, which is highest where f0 reads lowest before trim. At the crossings the highest is 142.6 nW at sf, 70 C,
1.98 V (doc/crossings.md).

## Trimming the centre frequency

The trim reads f0 once, at code 16, and picks the code whose ratio in model/trim_table.csv brings it nearest
954 Hz on a log scale. The table holds the ratios f0(k)/f0(16) of the typical extracted run, written by
`make trim-table`, and is the same for every part. The reading must be taken at the supply and temperature at
which the channel will run, because f0 moves with both.

1. Power the channel at its operating supply and at 37 C, with iref at 5 nA, code 16 (f4 high, all others low)
   and Q code 2.
2. Measure the centre frequency at out, the peak of the response to a swept tone or the geometric mean of the
   two -3 dB frequencies.
3. Run `python3 -m model.trim F16_HZ` with that reading. It prints the code.
4. Set the code pins to it and keep them there.

For example, the extracted channel at slow_cold reads 903.99 Hz at code 16. The table's ratio is 1.02790 at code
17, 1.05495 at code 18 and 1.08269 at code 19, which would give 929.2, 953.7 and 978.7 Hz, so the trim picks code
18. The channel then measures 952.16 Hz. At typical the reading is 961.58 Hz and the trim keeps code 16.

The table trims readings from 650.4 to 1462.4 Hz, where an end code still lands within half a step of 954 Hz.
The trim refuses a reading outside that range with an error that names the reading and the range. Such a reading
means a wrong code, a wrong part or a broken channel. Over the five corners the reading lies between 805.4 Hz
(fast_hot_lowvdd_caphigh) and 1133.4 Hz (slow_cold_caplow), and over 200 mismatch samples at typical between
885.4 and 1052.8 Hz (doc/records.md).

## Specification

Every row holds at all five corners of signoff/channel.limits.toml unless it says otherwise: typical, slow_cold
(ss, 1.62 V, 0 C, high R and C), fast_hot (ff, 1.98 V, 70 C, low R and C), slow_cold_caplow (ss, 1.62 V, 0 C, low R
and C) and fast_hot_lowvdd_caphigh (ff, 1.62 V, 70 C, high R and C). Mismatch rows take 20 fixed-seed samples at
typical, and the Q mismatch rows at slow_cold too. The extracted figures are from one run of
`signoff run signoff/channel.toml`, the schematic figures from
`signoff sim signoff/channel.toml BENCHES --corner typical --schematic` on the same circuit.

| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst (where) | Bench |
|---|---|---|---|---|---|
| Centre frequency after trim | 915.84 to 992.16 Hz | 943.8 Hz | 961.6 Hz | 948.7 Hz (fast_hot), 961.6 Hz (typical) | trim |
| Same, across the mismatch run | 915.84 to 992.16 Hz | 941.5 to 972.7 Hz | 942.0 to 969.3 Hz | (typical only) | trim |
| Untrimmed f0 at code 0 | at most 870 Hz | 674.8 Hz | 636.1 Hz | 755.6 Hz (slow_cold_caplow) | reach |
| Untrimmed f0 at code 31 | at least 1050 Hz | 1478.7 Hz | 1394.1 Hz | 1171.4 Hz (fast_hot_lowvdd_caphigh) | reach |
| Largest step between adjacent codes | at most 5 % | 3.39 % | 3.39 % | 3.63 % (slow_cold), 4.09 % across mismatch | dac |
| Smallest step between adjacent codes | at least 0 % | 2.54 % | 2.54 % | 2.46 % (fast_hot_lowvdd_caphigh), 2.01 % across mismatch | dac |
| Q at Q code 0, trimmed | at most 1.2 | 1.069 | 1.075 | 1.080 (slow_cold_caplow) | q |
| Q at Q code 3, trimmed | at least 2.8 | 3.185 | 3.211 | 3.099 (slow_cold) | q |
| Q at Q code 0, 20 samples at typical and slow_cold | at most 1.2 | 1.022 to 1.110 | 1.053 to 1.109 | 1.110 (slow_cold, sample 1) | q |
| Q at Q code 3, 20 samples at typical and slow_cold | at least 2.8 | 3.029 to 3.320 | 3.152 to 3.359 | 3.035 (slow_cold, sample 12) | q |
| Input-referred noise, 600 to 1520 Hz, Q code 2 | at most 300 uVrms | 167.1 uVrms | 162.9 uVrms | 176.4 uVrms (fast_hot) | noise |
| THD at 50 mVpp, Q code 0 | at most 1 % | 0.165 % | 0.179 % | 0.197 % (fast_hot) | thd |
| Power, trimmed, Q code 2 | at most 350 nW | 108.1 nW | 115.0 nW | (typical only) | power |
| Power, stretch goal | at most 150 nW | 108.1 nW, met | 115.0 nW, met | (typical only) | power |
| Power at every corner, its own supply and trimmed code | at most 150 nW | 108.1 nW | 115.0 nW | 118.6 nW (fast_hot) | power |
| Model f0 against the transistors, worst of eight codes | at most 3 % | 0.79 % | 0.83 % | 0.96 % (slow_cold_caplow, code 7) | model |
| Selectivity, tones at f0/8 and 8 f0, code 16 | at least 12 dB | 24.5 dB | 24.3 dB | 20.9 dB (fast_hot_lowvdd_caphigh) | function |
| Phase margin, OTA3's loop and ota_bd on Cbp | at least 60 deg | 83.7 deg | 83.6 deg | 82.8 deg (fast_hot) | stability |
| Settling after a supply ramp, Q code 3 | at most 10 ms | 1.23 ms | 1.29 ms | 1.48 ms (fast_hot) | startup |
| bp and lp after power-up | within 100 mV of vcm | 0.3 mV, -0.8 mV | 0.3 mV, -0.8 mV | -1.2 mV (lp, fast_hot_lowvdd_caphigh) | startup |
| lp after power-up, 20 samples at each 70 C corner | within 100 mV of vcm | | | 31.9 mV (fast_hot, sample 5) | startup |
| Cbp and Clp of the core deck against the channel's | within 1 % | -0.003 %, -0.003 % | -0.005 %, -0.003 % | -0.009 % (slow_cold_caplow) | nodes |
| Gm ratio of code 0 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -1.23 to 1.21 % | -0.97 to 0.78 % | (typical only) | dac |
| Gm ratio of code 31 to code 16 against the table, 3 sigma | -1.5 to 1.5 % | -0.71 to 0.93 % | -0.72 to 0.99 % | (typical only) | dac |
| Model's step across each coarse boundary | 1.5 to 4.5 % | 2.38 to 3.16 % | 2.37 to 3.16 % | 2.37 % (typical), 3.33 % (fast_hot_lowvdd_caphigh) | model |
| Model's worst trimmed error, budget | at most 4 % | 2.76 % | 3.06 % | 3.06 % (typical) | model |
| Cbp/Clp of the extracted core alone | 0.98 to 1.02 | | 1.012 | 1.011 to 1.014 | core (signoff/core.toml) |
| Largest and smallest step of the extracted fdac alone | at most 5 %, at least 0 % | | 3.39 %, 2.54 % | 3.63 % (slow_cold), 2.47 % (fast_hot) | dac (signoff/fdac.toml) |
| OTA3's tail over the others' at Q code 3, extracted qdac alone | 0.31 to 0.345 | | 0.3273 | 0.3258 (slow_cold) to 0.3297 (fast_hot) | qratio (signoff/qdac.toml) |
| Tail VSD and sink VDS under their cascodes, extracted bias_tree alone | at least 120 mV | | 239.5 mV, 291.2 mV | 227.1 mV, 230.8 mV (fast_hot) | bias (signoff/bias_tree.toml) |
| DC level of out, extracted sf_buf alone | 0.9 to 1.4 V | | 1.117 V | 0.963 V (fast_hot) to 1.281 V (slow_cold) | buffer (signoff/sf_buf.toml) |
| Input pairs' loss to well and substrate at 70 C | at most 1 % | | | 0.0061 % (sf, 1.62 V) | junction (signoff/junction.toml) |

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

Schematic against extraction at typical (the table above): the core's own wiring moves f0 at code 16 from
1020.1 to 961.6 Hz, so the schematic trims to code 13 and runs at a lower current, which accounts for its
lower power (108.1 against 115.0 nW) and higher noise (167.1 against 162.9 uVrms). The qdac cascodes are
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
| typical | -0.83 %, code 8 | 2.37 to 3.16 % | 954.1 Hz | +0.0 % | -2.5 % | 1.56 % | 1.5 % | 3.06 % |
| slow_cold | -0.83 %, code 7 | 2.55 to 3.32 % | 896.8 Hz | -6.0 % | -2.2 % | 1.44 % | 1.5 % | 2.94 % |
| fast_hot | -0.77 %, code 7 | 2.50 to 3.29 % | 1019.6 Hz | +6.9 % | -2.8 % | 1.37 % | 1.5 % | 2.87 % |
| slow_cold_caplow | -0.96 %, code 7 | 2.55 to 3.32 % | 1123.1 Hz | +17.7 % | -2.8 % | 1.49 % | 1.5 % | 2.99 % |
| fast_hot_lowvdd_caphigh | -0.64 %, code 8 | 2.53 to 3.33 % | 800.6 Hz | -16.1 % | -2.2 % | 1.42 % | 1.5 % | 2.92 % |

These are from the model bench at each corner in `signoff run signoff/channel.toml`, on the extracted channel. The
model reads 0.64 to 0.96 % low at every tested code and corner, so its error is nearly a constant factor, which a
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
fall below the table's, so fast_hot and fast_hot_lowvdd_caphigh, 3.73 and 3.80 % before, now give 2.87 and
2.92 %. For comparison, the trimmed f0 over the five corners lies within -0.6 to +0.8 % of 954 Hz on the
transistors, and within -1.6 to +1.6 % over 200 mismatch
samples at typical (doc/records.md).

The model's noise estimate is printed by the noise bench beside its .noise figure. The thermal part is
v^2 = 0.70 (4/kb) (kT/C) (2Q + 2 + H0)/H0^2 with kb and C from the ota and core decks, and the flicker part adds
the band-pass weighted mean of fc/f, where fc is the 1/f corner of the OTA's own input noise (ota deck, 100 Hz and
10 kHz). At typical that gives 175.3 uVrms thermal, a corner of 135.1 Hz and 186.9 uVrms in all, against
162.9 uVrms from .noise (`signoff sim signoff/channel.toml noise --corner typical`), so the model now reads 15 %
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

The input-referred noise density at typical (`make noise-density`). At f0 the fold sinks give 71 % of the output
noise power, the input pairs 22 % and the mirrors 6 %.

![THD against amplitude](plots/thd_vs_amplitude.png)

THD at Q code 0 against input amplitude (`make thd-sweep`). It stays under 1 % up to 200 mVpp at every corner
swept (0.93 % at fast_hot), so the 1 % point lies just beyond the sweep. With 163 uVrms of noise that gives a
dynamic range of more than 52 dB (70.7 mVrms at 200 mVpp against 0.163 mVrms).

![Start-up](plots/startup.png)

bp, lp and out after a supply ramp from 0 V at typical, Q code 3, with the vertical PNPs of the input pairs
attached.

## Layout

Each block is drawn by its own klayout.db script under layout/ and signed off on its own, and the channel
simulates all five from their extraction. The top level bpf_channel is a schematic that joins them.

| Block | Size | Area | LVS (after netgen merges parallel fingers) | Wiring extracted |
|---|---|---|---|---|
| bpf_core | 183.2 x 122.3 um | 22,413 um2 | 56 devices, 12 ports | 1654 fF |
| fdac | 306.5 x 146.2 um | 44,803 um2 | 96 devices, 13 ports | 1441 fF |
| qdac | 469.0 x 28.7 um | 13,447 um2 | 41 devices, 10 ports | 532 fF |
| bias_tree | 244.4 x 202.5 um | 49,499 um2 | 149 devices, 8 ports | 1971 fF |
| sf_buf | 24.2 x 21.0 um | 510 um2 | 2 devices, 5 ports | 73 fF |
| Channel, the five blocks | | 130,672 um2 | | |

The figures are from `signoff run signoff/NAME.toml` for core, fdac, qdac, bias_tree and sf_buf. A floorplan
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

One NMOS row holds the six diode cells and the 2, 1, 2 and 1 leg cells interleaved with dummies, each cell a
W=10 L=20 device and its cascode in four W=10 fingers on one diffusion. The PMOS copies and the vtailq diode sit
in an n-well over the right part of the row, and the switches, inverters and the vbnq chain at its right end.

![bias_tree](plots/layout_bias_tree.png)

The 45 reference cells and the 9 buffer-leg and 11 vcasp-leg cells fill a 5 by 13 array inside a ring of dummy
cells, with each leg's centroid at the array's centre. The vcasn diode and chain, the vcasp shift, the PMOS in
their n-well and the 1.8 pF kick capacitor stand beside it.

![sf_buf](plots/layout_sf_buf.png)

The lvt follower sits in its own n-well tied to out, under the four W=2 L=20 source units in the vdd well.

## Special cases

Start-up. With no input the channel settles within 1.29 ms of a 100 us supply ramp at typical and 1.48 ms at
fast_hot. bp and lp then sit within 1.2 mV of vcm, and lp within 31.9 mV in 40 mismatch samples at the two 70 C
corners, where the input pairs' vertical PNPs draw the most current. The power-up kick drives the reference, the
coarse DAC gate cref and qdac's cell gate qin above their final levels for about 0.15 ms, and the diodes bring them
back while the filter rings down.

Junction. At 70 C, with the wells moved by the largest swing of normal operation, the input pairs lose at most
0.0061 % of their tail current to their wells and the substrate (`signoff run signoff/junction.toml`, every
process at both supply ends). The design limit is 1 %.

Overload. After 20 ms of 150 mVpp at f0 and Q code 3, bp swings about 250 mV and lp about 215 mV from vcm, and the
channel gives its small-signal gain again 5.98 ms (typical) and 6.58 ms (fast_hot) after the input drops to
10 mVpp, sooner than the 7.02 to 7.24 ms in which the filter rings down from a fifth-level burst (`make overload`,
doc/records.md).

Mismatch. Over 200 samples at typical the trimmed f0 lies between 939.1 and 969.3 Hz, with a sigma of 7.1 Hz,
and signoff's row holds every sample within 915.84 to 992.16 Hz (`make mc200`, doc/records.md). Q at Q code 3
lies between 3.035 and 3.359 over 20 samples at typical and at slow_cold (the rows above). Before the tails grew
to 400 um2 the same run gave 2.632 to 3.199. The mirror loads now give most of what spread is left
(doc/notes/q-spread-across-mismatch.md).

Crossings. At the crossings of the supply, temperature and process ranges (`make crossings`, doc/crossings.md)
every row of the specification is met on the wholly extracted channel, and so are the Q mismatch rows and the
every-corner power row (at most 139.7 nW, at sf, 70 C, 1.98 V). The settle time is longest at sf, 70 C, 1.98 V
(1.49 ms), Q at Q code 3 lowest at fs, 0 C, 1.98 V (3.141, and 3.075 over its 20 samples), the phase margin
lowest at ff, 0 C, 1.98 V (81.8 deg), and across 20 samples at each crossing the trimmed f0 stays within 938.6
to 975.4 Hz and the largest DAC step is 4.55 %. The two Gm-ratio rows, which CI holds at typical against the
typical trim table, are missed at eight of the ten crossings (worst +1.81 % for code 0 at fs, 0 C, 1.98 V),
because there the mean of the samples is the corner's own departure from the table. That departure is the trim
term of the model's budget, and the trimmed f0 rows above hold it. These misses are listed in doc/crossings.md
and doc/notes/dac-ratio-rows-at-the-crossings.md, not mended.

## Placing twelve channels

Each channel takes its bias from one 5 nA reference into iref, which its own bias tree mirrors to the DACs. The
benches load out with 2 pF, and cells/wire_loads.spice holds the routes between the channel's five blocks (see
Layout). Longer bias lines add capacitance on vtail, vbn and the cascode gates, which sets no figure at DC but
slows the start-up. The wiring on bp adds to Cbp, so the follower should sit next to the core. Twelve channels sharing
one bias tree have not been simulated yet.
