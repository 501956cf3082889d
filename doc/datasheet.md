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

Every figure below names its run. "Extracted" figures simulate the drawn core from its layout (Magic's extraction
with wiring capacitance) and the other blocks from their schematics with estimated wire loads. "Schematic" figures
come from the same benches with every block, the core included, simulated from its schematic and 150 fF of
estimated wiring on bp and lp. "Model" figures come from the Python model in model/ with its parameters taken from
block simulations at the same corner.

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
| Centre frequency at code 16, untrimmed | 962.1 Hz | `signoff sim signoff/channel.toml trim --corner typical` |
| Centre frequency after trim (code 16) | 962.1 Hz | same |
| Q at Q codes 0, 1, 2, 3 | 1.079, 1.589, 2.117, 3.224 | `signoff sim signoff/channel.toml q --corner typical` |
| Gain from the source to out at f0, Q code 2 | 2.075 | `signoff sim signoff/channel.toml noise --corner typical` |
| Input-referred noise, 600 to 1520 Hz | 162.8 uVrms | same |
| THD at 50 mVpp, Q code 0 | 0.178 % | `signoff sim signoff/channel.toml thd --corner typical` |
| Supply current and power | 63.9 nA, 114.9 nW | `signoff sim signoff/channel.toml power --corner typical` |
| Settling after power-up | 1.22 ms | `signoff sim signoff/channel.toml startup --corner typical` |
| Core area | 183.3 x 122.3 um (22,413 um2) | `make layout` |

## Power by block

The power bench splits the supply current by block, each block on its own supply node behind a 0 V source inside
the bench's copy of bpf_channel. At the typical corner the channel runs at its trimmed code (16) and Q code 2.
The earlier column is the same split of the circuit before the power cuts, at its trimmed code (17).

| Block | Earlier, nA | Now, nA | What carries it now |
|---|---|---|---|
| bpf_core (four OTAs) | 61.8 | 41.6 | each OTA draws twice its fold-sink current, and the sinks run at 0.76 of the tail; OTA3's sinks follow its own tail through vbnq |
| qdac | 5.8 | 5.4 | the tail copy and the vtailq diode at 0.40 of a tail, the vbnq copy at 0.20 of OTA3's tail |
| iref | 5.0 | 5.0 | the reference, which twelve channels will share |
| fdac | 13.0 | 4.5 | fine diode near 1 nA and its copy at 0.40 of it, the vtail diode and the vbn copy at 0.20 of a tail |
| sf_buf | 8.0 | 4.0 | the follower's current source |
| bias_tree | 9.6 | 3.3 | the buffer, vcasn and vcasp legs near 1 nA each |
| Total | 103.3 (185.9 nW) | 63.9 (114.9 nW) | |

At its own supply and trimmed code the channel draws 90.4 nW (slow_cold_caplow) to 119.4 nW
(fast_hot_lowvdd_caphigh), so the 150 nW of the stretch holds at every corner. The OTA currents follow the trimmed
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

For example, the extracted channel at slow_cold reads 913.65 Hz at code 16. The table's ratio is 1.02757 at code
17, 1.05428 at code 18 and 1.08170 at code 19, which would give 938.8, 963.2 and 988.3 Hz, so the trim picks code
18. The channel then measures 961.32 Hz. At typical the reading is 962.05 Hz and the trim keeps code 16.

The table trims readings from 648.5 to 1456.0 Hz, where an end code still lands within half a step of 954 Hz.
The trim refuses a reading outside that range with an error that names the reading and the range. Such a reading
means a wrong code, a wrong part or a broken channel. Over the five corners the reading lies between 804.6 Hz
(fast_hot_lowvdd_caphigh) and 1145.6 Hz (slow_cold_caplow), and over 200 mismatch samples at typical between
876.7 and 1048.1 Hz (doc/records.md).

## Specification

Every row holds at all five corners of signoff/channel.limits.toml unless it says otherwise: typical, slow_cold
(ss, 1.62 V, 0 C, high R and C), fast_hot (ff, 1.98 V, 70 C, low R and C), slow_cold_caplow (ss, 1.62 V, 0 C, low R
and C) and fast_hot_lowvdd_caphigh (ff, 1.62 V, 70 C, high R and C). Mismatch rows take 20 fixed-seed samples at
typical, and the Q mismatch rows at slow_cold too. The extracted figures are from one run of
`signoff run signoff/channel.toml`, the schematic figures from
`signoff sim signoff/channel.toml BENCHES --corner typical --schematic` on the same circuit.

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

The first eight rows, the noise, THD, the first two power rows, the model, selectivity, stability and the start-up
rows are the specification's. The Q mismatch rows, the every-corner power row, the node, ratio, boundary-step and
budget rows are the project's own, and the junction row is a design condition of the specification that
signoff/junction.toml holds at every process at 70 C and both supply ends. The "3 sigma" rows give the mean minus
and plus three sigma over the samples, and the limit applies to both.

### Where the margins moved

The power cuts traded some margins for others. Against the circuit before them (the earlier datasheet's run of
`signoff run signoff/channel.toml`):

| Figure | Before | Now | Why |
|---|---|---|---|
| Noise, worst corner | 221.1 uVrms | 176.0 uVrms | the fold sinks run at a lower current, so their noise current falls |
| THD at 50 mVpp, worst corner | 0.150 % | 0.198 % | the follower runs at 4 nA (on the previous step of the design, 8 nA in the follower gave 0.140 % at typical against 0.170 %), and a fold branch cuts off at 0.76 of the tail |
| THD at 200 mVpp, worst corner swept | 0.50 % | 0.94 % | the same (`make thd-sweep`) |
| Q at Q code 0, worst corner | 1.028 | 1.082 | the mirror pole fell with the branch current, and Q at code 3 was centred 3 % higher |
| Q at Q code 3, worst corner | 2.900 | 3.104 | the same |
| Q at Q code 3 over 20 samples at slow_cold | 2.632 (no row) | 2.982 | tails of 400 um2 and qdac copies of 160 um2 |
| Recovery after the overload, fast_hot | 5.56 ms | 6.56 ms | the narrower linear range compresses the gain by 12.7 % in the overload against 6.9 % before (`make overload`) |
| Settling after power-up, worst corner | 8.49 ms | 1.40 ms | the kick is held through the ramp and drives cref and qin too |
| Phase margin, worst corner | 86.4 deg | 82.8 deg | the mirror pole fell with the branch current (not isolated by a run of its own) |
| Model's boundary step, smallest | 2.26 % | 2.04 % | s grows with temperature at the 1 nA fine current |
| Model's trimmed-error budget, worst corner | 3.23 % | 3.80 % | the same, because the typical table departs most from a hot part near the boundaries |
| Model f0 error, worst | 0.33 % | 0.95 % | the model reads 0.50 to 0.95 % low at every code and corner, a near-constant factor whose cause has not been separated |

The Q mismatch figures before are from `signoff sim signoff/channel.toml q --corner typical,slow_cold --samples 20`
on the earlier circuit, with the same seeds.

## The model

The model (model/biquad.py) computes f0 = kb It / (2 UT) / (2 pi sqrt(Cbp Clp)) at each code. The model bench
runs the dac deck for the tail current It at all 32 codes, the ota deck at the tail currents of codes 0, 16 and
31 for kb (which falls from 0.185 to 0.174 over that span at typical, because the input devices are in moderate
inversion), and the core deck for Cbp and Clp. It then simulates the channel at codes 0, 7, 8, 15, 16, 23, 24 and
31 and compares. No figure of the model comes from the channel run that it is compared with.

| Corner | Worst error, code | Boundary steps | Model f16 | Untrimmed | Wiring | After trim | Mismatch | Budget |
|---|---|---|---|---|---|---|---|---|
| typical | -0.82 %, code 8 | 3.11 to 3.17 % | 954.6 Hz | +0.1 % | -2.5 % | 1.55 % | 1.5 % | 3.05 % |
| slow_cold | -0.81 %, code 7 | 3.46 to 3.54 % | 906.5 Hz | -5.0 % | -2.2 % | 1.47 % | 1.5 % | 2.97 % |
| fast_hot | -0.78 %, code 7 | 2.04 to 2.06 % | 1013.7 Hz | +6.3 % | -2.8 % | 2.23 % | 1.5 % | 3.73 % |
| slow_cold_caplow | -0.95 %, code 7 | 3.46 to 3.54 % | 1135.3 Hz | +19.0 % | -2.8 % | 1.54 % | 1.5 % | 3.04 % |
| fast_hot_lowvdd_caphigh | -0.64 %, code 7 | 2.16 to 2.19 % | 799.9 Hz | -16.2 % | -2.2 % | 2.30 % | 1.5 % | 3.80 % |

These are from the model bench at each corner in `signoff run signoff/channel.toml`, on the extracted core. The
model reads 0.50 to 0.95 % low at every tested code and corner, so its error is nearly a constant factor, which a
trim would take out. Its predicted step across the coarse boundaries is the figure that a wrongly drawn fine leg
moves. With the 4s leg drawn as five s cells (tests/faults/fdac_4s_leg_five_cells.patch) the smallest step falls
to between -0.36 % (fast_hot) and 1.28 % over the five corners, and the row catches it.

The error budget adds, at each corner, the worst error after trim over the readings that the wiring can move
f16 to, and the ratio mismatch that the dac rows hold. The first term contains the quantisation of the code and
the departure of the corner's ratios from the table (process, supply, temperature). The wiring term is how far the
extraction moved f0 at code 16 from the schematic's estimate (core deck on both netlists), and the mismatch term
is the 1.5 % limit of the dac ratio rows, which the dac deck's 20 samples check.

The budget is largest at fast_hot_lowvdd_caphigh, 3.80 % against the 4 % limit, because the boundary steps of a
hot part are about 1.2 points smaller than the table's. For comparison, the trimmed f0 over the five corners lies
within -0.2 to +1.4 % of 954 Hz on the transistors, and within -1.8 to +1.4 % over 200 mismatch
samples at typical (doc/records.md).

The model's noise estimate is printed by the noise bench beside its .noise figure. The thermal part is
v^2 = 0.70 (4/kb) (kT/C) (2Q + 2 + H0)/H0^2 with kb and C from the ota and core decks, and the flicker part adds
the band-pass weighted mean of fc/f, where fc is the 1/f corner of the OTA's own input noise (ota deck, 100 Hz and
10 kHz). At typical that gives 175.3 uVrms thermal, a corner of 135.1 Hz and 187.0 uVrms in all, against
162.8 uVrms from .noise (`signoff sim signoff/channel.toml noise --corner typical`), so the model now reads 15 %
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
swept (0.94 % at fast_hot), so the 1 % point lies just beyond the sweep. With 163 uVrms of noise that gives a
dynamic range of more than 52 dB (70.7 mVrms at 200 mVpp against 0.163 mVrms).

![Start-up](plots/startup.png)

bp, lp and out after a supply ramp from 0 V at typical, Q code 3, with the vertical PNPs of the input pairs
attached.

![Drawn core](plots/layout_bpf_core.png)

The drawn core. The four OTA slices (OTA1, OTA2, OTA4, OTA3) sit in one row over the eight MIM units, C1 C2 C1 C2
over C2 C1 C2 C1, so that a gradient cancels in Cbp/Clp. Each slice's tail is a column of five W=4 L=20 units at
the top of the vdd well, with n-taps on both sides.

## Special cases

Start-up. With no input the channel settles within 1.22 ms of a 100 us supply ramp at typical and 1.40 ms at
fast_hot. bp and lp then sit within 1.2 mV of vcm, and lp within 43.1 mV in 40 mismatch samples at the two 70 C
corners, where the input pairs' vertical PNPs draw the most current. The power-up kick drives the reference, the
coarse DAC gate cref and qdac's cell gate qin above their final levels for about 0.15 ms, and the diodes bring them
back while the filter rings down.

Junction. At 70 C, with the wells moved by the largest swing of normal operation, the input pairs lose at most
0.0059 % of their tail current to their wells and the substrate (`signoff run signoff/junction.toml`, every
process at both supply ends). The design limit is 1 %.

Overload. After 20 ms of 150 mVpp at f0 and Q code 3, bp swings about 250 mV and lp about 215 mV from vcm, and the
channel gives its small-signal gain again 5.97 ms (typical) and 6.56 ms (fast_hot) after the input drops to
10 mVpp, sooner than the 7.0 to 7.2 ms in which the filter rings down from a fifth-level burst (`make overload`,
doc/records.md).

Mismatch. Over 200 samples at typical the trimmed f0 lies between 936.5 and 967.7 Hz, with a sigma of 8.3 Hz,
and signoff's row holds every sample within 915.84 to 992.16 Hz (`make mc200`, doc/records.md). Q at Q code 3
lies between 2.982 and 3.436 over 20 samples at typical and at slow_cold (the rows above), where the same seeds
gave 2.632 to 3.199 before the tails grew. The mirror loads now give most of what spread is left
(doc/notes/q-spread-across-mismatch.md).

Crossings. At the crossings of the supply, temperature and process ranges (`make crossings`, doc/crossings.md)
every row of the specification is met, and so are the Q mismatch rows and the every-corner power row (at most
142.6 nW, at sf, 70 C, 1.98 V). The settle time is longest at sf, 70 C, 1.98 V (1.41 ms), Q at Q code 3 lowest at
fs, 0 C, 1.98 V (3.159, and 3.031 over its 20 samples), and across 20 samples at each crossing the trimmed f0
stays within 942.3 to 977.7 Hz and the largest DAC step is 4.75 %. The two Gm-ratio rows, which CI holds at
typical against the typical trim table, are missed at nine of the ten crossings, because there the mean of the
samples is the corner's own departure from the table (as much as +2 % for code 31 at the hot crossings). That
departure is the trim term of the model's budget, and the trimmed f0 rows above hold it. These misses are listed
in doc/crossings.md and doc/notes/dac-ratio-rows-at-the-crossings.md, not mended.

## Placing twelve channels

Each channel takes its bias from one 5 nA reference into iref, which its own bias tree mirrors to the DACs. The
benches load out with 2 pF and estimate about 300 um of metal 2 to 4 on every net outside the core
(cells/wire_loads.spice). Longer bias lines add capacitance on vtail, vbn and the cascode gates, which sets no
figure at DC. The wiring on bp adds to Cbp, so the follower should sit next to the core. Twelve channels sharing
one bias tree have not been simulated yet.
