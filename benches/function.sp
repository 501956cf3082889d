Channel function: tones at f0/8, f0 and 8 f0 through the channel at code 16, Q code 2
* By hand, from benches: SPICE_SCRIPTS=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b function.sp

* the kit's models for a run by hand, which signoff drops for its corner's own
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include channel_fixture.inc

* Each tone is 10 mV peak behind the 100 kOhm of Rin, injected at in as its Norton current, which is
* the same as a source in series with Vin.
Itone_low 0 in dc 0 sin(0 100n 119.25)
Itone_f0 0 in dc 0 sin(0 100n 954)
Itone_high 0 in dc 0 sin(0 100n 7632)

.control
* 10 ms to settle, then two periods of the lowest tone, 40 steps per period of the highest
tran 3.2756813u 26.7715m 0 3.2756813u
linearize v(out)
let record = v(out)
let tone_low_hz = 119.25
let tone_f0_hz = 954
let tone_high_hz = 7632
let tone_peak = 0.01
let settle = 10e-3
.endc
.include measure_tones.inc

.end
