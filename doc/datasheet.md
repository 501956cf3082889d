# bpf954 datasheet: band-pass channel at 954 Hz

bpf954 is one channel of a cochlear-implant filter bank on SKY130. It band-pass filters the signal on `in` around
954 Hz with a Q of 1, 1.5, 2 or 3 and drives a 2 pF input of the next stage from `out`. It draws about 103 nA from
1.8 V. The centre frequency is trimmed once, at body temperature, with a 5-bit code, and Q is set with a 2-bit
code. Both codes are static pins. Twelve channels are meant to share one reference current and bias tree.

The filter is a single-ended Gm-C biquad of four bulk-driven PMOS-input folded-cascode OTAs on two MIM capacitor
arrays of about 4.3 pF each. The signal drives the n-wells of the input pairs, so each OTA's transconductance is cut
by the bulk factor kb (0.18 at typical) and a tail of 7.5 nA puts f0 near 954 Hz. A current DAC (fdac) scales every
OTA tail together, which moves f0 without moving Q. A second DAC (qdac) sets the damping OTA's tail as a ratio of
the same current, which moves Q without moving f0. A PMOS source follower buffers the band-pass node.

Every figure below names its run. "Extracted" figures simulate the drawn core from its layout (Magic's extraction
with wiring capacitance) and the other blocks from their schematics with estimated wire loads. "Schematic" figures
come from the same benches before the core was drawn, with 150 fF of estimated wiring on bp and lp. "Model"
figures come from the Python model in model/ with its parameters taken from block simulations at the same corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.75 V DC, 50 mVpp nominal | signal, into the n-well of OTA1's input device; driven through 100 kOhm in the benches |
| vcm | input | 0.75 V | common mode of all four OTAs and of the input signal |
| out | output | about 1.16 V DC | band-pass output of the source follower, for a 2 pF load |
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
| Input amplitude | 50 mVpp nominal; THD stays under 0.5 % up to 200 mVpp |

## Typical performance

Typical is tt, 1.80 V, 37 C, at the trimmed code and Q code 2 unless a row says otherwise.

| Figure | Extracted, typical | Run |
|---|---|---|
| Centre frequency at code 16, untrimmed | 930.8 Hz | `signoff sim signoff/channel.toml trim --corner typical` |
| Centre frequency after trim (code 17) | 956.8 Hz | same |
| Q at Q codes 0, 1, 2, 3 | 1.024, 1.505, 1.991, 2.981 | `signoff sim signoff/channel.toml q --corner typical` |
| Gain from the source to out at f0, Q code 2 | 1.968 | `signoff sim signoff/channel.toml noise --corner typical` |
| Input-referred noise, 600 to 1520 Hz | 203.4 uVrms | same |
| THD at 50 mVpp, Q code 0 | 0.118 % | `signoff sim signoff/channel.toml thd --corner typical` |
| Supply current and power | 103.3 nA, 185.9 nW | `signoff sim signoff/channel.toml power --corner typical` |
| Settling after power-up | 7.37 ms | `signoff sim signoff/channel.toml startup --corner typical` |
| Core area | 183.3 x 94.4 um (17,295 um2) | `make layout` |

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

For example, the typical extracted channel reads 930.75 Hz at code 16. The table's ratio is 1.02794 at code 17
and 1.05551 at code 18, which would give 956.8 Hz and 982.4 Hz, so the trim picks code 17. The channel then
measures 956.76 Hz.

The table trims readings from 645.1 to 1459.7 Hz, where an end code still lands within half a step of 954 Hz.
The trim refuses a reading outside that range with an error that names the reading and the range. Such a reading
means a wrong code, a wrong part or a broken channel. Over the five corners the reading lies between 784.7 Hz
(fast_hot_lowvdd_caphigh) and 1099.1 Hz (slow_cold_caplow), and over 200 mismatch samples at typical between
823.8 and 1063.1 Hz (doc/records.md).

## Specification

Every row holds at all five corners of signoff/channel.limits.toml unless it says otherwise: typical, slow_cold
(ss, 1.62 V, 0 C, high R and C), fast_hot (ff, 1.98 V, 70 C, low R and C), slow_cold_caplow (ss, 1.62 V, 0 C, low R
and C) and fast_hot_lowvdd_caphigh (ff, 1.62 V, 70 C, high R and C). Mismatch rows take 20 fixed-seed samples at
typical. The extracted figures are from one run of `signoff run signoff/channel.toml`, the schematic figures
from the same configuration's run before the core was drawn.

| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst (where) | Bench |
|---|---|---|---|---|---|
| Centre frequency after trim | 915.84 to 992.16 Hz | 954.5 Hz | 956.8 Hz | 946.6 Hz (slow_cold_caplow), 967.1 Hz (fast_hot) | trim |
| Same, across the mismatch run | 915.84 to 992.16 Hz | 940.9 to 965.8 Hz | 939.5 to 968.5 Hz | (typical only) | trim |
| Untrimmed f0 at code 0 | at most 870 Hz | 632.6 Hz | 616.8 Hz | 733.3 Hz (slow_cold_caplow) | reach |
| Untrimmed f0 at code 31 | at least 1050 Hz | 1395.1 Hz | 1360.5 Hz | 1157.4 Hz (fast_hot_lowvdd_caphigh) | reach |
| Largest step between adjacent codes | at most 5 % | 3.09 % | 3.09 % | 3.47 % (slow_cold), 3.81 % across mismatch | dac |
| Smallest step between adjacent codes | at least 0 % | 2.55 % | 2.55 % | 2.40 % (fast_hot), 2.37 % across mismatch | dac |
| Q at Q code 0, trimmed | at most 1.2 | 1.019 | 1.024 | 1.028 (slow_cold_caplow) | q |
| Q at Q code 3, trimmed | at least 2.8 | 2.957 | 2.981 | 2.900 (slow_cold) | q |
| Input-referred noise, 600 to 1520 Hz, Q code 2 | at most 300 uVrms | 205.5 uVrms | 203.4 uVrms | 221.1 uVrms (fast_hot) | noise |
| THD at 50 mVpp, Q code 0 | at most 1 % | 0.114 % | 0.118 % | 0.150 % (slow_cold) | thd |
| Power, trimmed, Q code 2 | at most 350 nW | 181.7 nW | 185.9 nW | (typical only) | power |
| Power, stretch goal | at most 150 nW | 181.7 nW, missed | 185.9 nW, missed | (typical only) | power |
| Model f0 against the transistors, worst of eight codes | at most 3 % | | 0.32 % | 0.33 % (slow_cold_caplow, code 8) | model |
| Selectivity, tones at f0/8 and 8 f0, code 16 | at least 12 dB | 23.8 dB | 23.6 dB | 20.0 dB (fast_hot_lowvdd_caphigh) | function |
| Phase margin, OTA3's loop and ota_bd on Cbp | at least 60 deg | 87.1 deg | 86.9 deg | 86.4 deg (slow_cold_caplow) | stability |
| Settling after a supply ramp, Q code 3 | at most 10 ms | 7.23 ms | 7.37 ms | 8.49 ms (fast_hot_lowvdd_caphigh) | startup |
| bp and lp after power-up | within 100 mV of vcm | | 0.4 mV, -0.8 mV | -1.3 mV (lp, fast_hot_lowvdd_caphigh) | startup |
| lp after power-up, 20 samples at each 70 C corner | within 100 mV of vcm | | | 52.2 mV (fast_hot, sample 4) | startup |
| Cbp and Clp of the core deck against the channel's | within 1 % | | -0.005 %, -0.003 % | -0.011 % (slow_cold_caplow) | nodes |
| Gm ratio of code 0 to code 16 against the table, 3 sigma | at most 1.5 % | | -1.17 to 1.05 % | (typical only) | dac |
| Gm ratio of code 31 to code 16 against the table, 3 sigma | at most 1.5 % | | -0.70 to 0.72 % | (typical only) | dac |
| Model's step across each coarse boundary | 1.5 to 4.5 % | | 2.82 to 2.88 % | 2.26 % (fast_hot), 3.17 % (slow_cold) | model |
| Model's worst trimmed error, budget | at most 4 % | | 2.88 % | 3.23 % (fast_hot) | model |
| Cbp/Clp of the extracted core alone | 0.98 to 1.02 | | 1.012 | 1.010 to 1.014 | core (signoff/core.toml) |
| Input pairs' loss to well and substrate at 70 C | at most 1 % | | | 0.0042 % (sf, 1.98 V) | junction (signoff/junction.toml) |

The first fifteen rows and the start-up rows are the specification's. The node, ratio, boundary-step and budget
rows are the project's own, and the junction row is a design condition of the specification that
signoff/junction.toml holds at every process at 70 C and both supply ends. The "3 sigma" rows give the mean minus
and plus three sigma over the samples, and the limit applies to both.

## The model

The model (model/biquad.py) computes f0 = kb It / (2 UT) / (2 pi sqrt(Cbp Clp)) at each code. The model bench
runs the dac deck for the tail current It at all 32 codes, the ota deck at the tail currents of codes 0, 16 and
31 for kb (which falls from 0.186 to 0.175 over that span at typical, because the input devices are in moderate
inversion), and the core deck for Cbp and Clp. It then simulates the channel at codes 0, 7, 8, 15, 16, 23, 24 and
31 and compares. No figure of the model comes from the channel run that it is compared with.

| Corner | Worst error, code | Boundary steps | Model f16 | Untrimmed | Wiring | After trim | Mismatch | Budget |
|---|---|---|---|---|---|---|---|---|
| typical | -0.32 %, code 8 | 2.82 to 2.88 % | 928.2 Hz | -2.7 % | -2.5 % | 1.38 % | 1.5 % | 2.88 % |
| slow_cold | -0.29 %, code 8 | 3.08 to 3.17 % | 874.8 Hz | -8.3 % | -2.2 % | 1.49 % | 1.5 % | 2.99 % |
| fast_hot | -0.28 %, code 7 | 2.26 to 2.29 % | 986.7 Hz | +3.4 % | -2.8 % | 1.73 % | 1.5 % | 3.23 % |
| slow_cold_caplow | -0.33 %, code 8 | 3.08 to 3.17 % | 1095.7 Hz | +14.9 % | -2.8 % | 1.46 % | 1.5 % | 2.96 % |
| fast_hot_lowvdd_caphigh | -0.24 %, code 7 | 2.33 to 2.36 % | 783.2 Hz | -17.9 % | -2.2 % | 1.68 % | 1.5 % | 3.18 % |

These are from `signoff sim signoff/channel.toml model --corner C` at each corner, on the extracted core. The
model reads 0.15 to 0.33 % low at every tested code and corner, so its error is nearly a constant factor, which a trim would take
out. Its predicted step across the coarse boundaries is the figure that a wrongly drawn fine leg moves. With the
4s leg drawn as five s cells (tests/faults/fdac_4s_leg_five_cells.patch) the smallest step falls to 0.53 % at
typical and -0.13 % at fast_hot, and the row catches it.

The error budget adds, at each corner, the worst error after trim over the readings that the wiring can move
f16 to, and the ratio mismatch that the dac rows hold. The first term contains the quantisation of the code and
the departure of the corner's ratios from the table (process, supply, temperature). The wiring term is how far the
extraction moved f0 at code 16 from the schematic's estimate (core deck on both netlists), and the mismatch term
is the 1.5 % limit of the dac ratio rows, which the dac deck's 20 samples check.

The budget is largest at fast_hot, 3.23 % against the 4 % limit. For comparison, the trimmed f0 over the five
corners lies within -0.8 to +1.4 % of 954 Hz on the transistors, and within -1.6 to +1.8 % over 200 mismatch
samples at typical (doc/records.md).

The model's noise estimate is printed by the noise bench beside its .noise figure. The thermal part is
v^2 = 0.70 (4/kb) (kT/C) (2Q + 2 + H0)/H0^2 with kb and C from the ota and core decks, and the flicker part adds
the band-pass weighted mean of fc/f, where fc is the 1/f corner of the OTA's own input noise (ota deck, 100 Hz and
10 kHz). At typical that gives 174.9 uVrms thermal, a corner of 181.9 Hz and 190.5 uVrms in all, against
203.4 uVrms from .noise (`signoff sim signoff/channel.toml noise --corner typical`), so the model reads 6 % low.

## Curves

Each plot is drawn by doc/plots/make_plots.py (`make plots`) from the runs listed in doc/plots/README.md.

![f0 against code](plots/f0_vs_code.png)

The centre frequency at every code and Q code 2 at the five corners, with the code that the trim picks circled.
The coarse bits scale the range geometrically and the fine bits step it linearly, so the steps stay between
2.4 and 3.5 % at every corner.

![Response at the four Q codes](plots/q_response.png)

The response from the source to out at the trimmed code. Because H0 = Q, the peak gain rises with Q.

![Input-referred noise density](plots/noise_density.png)

The input-referred noise density at typical (`make noise-density`). At f0 the fold sinks give 75 % of the output
noise power, the input pairs 15 % and the mirrors 9 %.

![THD against amplitude](plots/thd_vs_amplitude.png)

THD at Q code 0 against input amplitude (`make thd-sweep`). It stays under 0.5 % up to 200 mVpp at every corner
swept, so the 1 % point lies beyond the sweep. With 203 uVrms of noise that gives a dynamic range of more than
50 dB (70.7 mVrms at 200 mVpp against 0.203 mVrms).

![Start-up](plots/startup.png)

bp, lp and out after a supply ramp from 0 V at typical, Q code 3, with the vertical PNPs of the input pairs
attached.

![Drawn core](plots/layout.png)

The drawn core. The four OTA slices (OTA1, OTA2, OTA4, OTA3) sit in one row over the eight MIM units, C1 C2 C1 C2
over C2 C1 C2 C1, so that a gradient cancels in Cbp/Clp.

## Special cases

Start-up. With no input the channel settles within 7.37 ms of a 100 us supply ramp at typical and 8.49 ms at
fast_hot_lowvdd_caphigh. bp and lp then sit within 1.3 mV of vcm, and lp within 52.2 mV in 40 mismatch samples at the two 70 C corners,
where the input pairs' vertical PNPs draw the most current.

Junction. At 70 C, with the wells moved by the largest swing of normal operation, the input pairs lose at most
0.0042 % of their tail current to their wells and the substrate (`signoff run signoff/junction.toml`, every
process at both supply ends). The design limit is 1 %.

Overload. After 20 ms of 150 mVpp at f0 and Q code 3, bp and lp swing about 220 mV from vcm, and the channel gives
its small-signal gain again 5.2 ms (typical) to 5.6 ms (fast_hot) after the input drops to 10 mVpp, which is no
longer than the filter's own ring-down (`make overload`, doc/records.md).

Mismatch. Over 200 samples at typical the trimmed f0 lies between 938.6 and 971.0 Hz, with a sigma of 7.9 Hz,
and no sample falls outside 915.84 to 992.16 Hz (`make mc200`, doc/records.md).

Crossings. At the crossings of the supply, temperature and process ranges (`make crossings`, doc/crossings.md)
every row is met. The settle time is longest at ss, 70 C, 1.62 V (9.40 ms) and Q at Q code 3 lowest at sf, 0 C,
1.98 V (2.897).

## Placing twelve channels

Each channel takes its bias from one 5 nA reference into iref, which its own bias tree mirrors to the DACs. The
benches load out with 2 pF and estimate about 300 um of metal 2 to 4 on every net outside the core
(cells/wire_loads.spice). Longer bias lines add capacitance on vtail, vbn and the cascode gates, which sets no
figure at DC. The wiring on bp adds to Cbp, so the follower should sit next to the core. Twelve channels sharing
one bias tree have not been simulated yet.
