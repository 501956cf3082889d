Channel reach: centre frequency at codes 0 and 31, Q code 2
* By hand, from benches: SPICE_SCRIPTS=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b reach.sp

* the kit's models for a run by hand, which signoff drops for its corner's own
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include channel_fixture.inc

.control
let high = @vdd[dc]

foreach pin vf4 vf3 vf2 vf1 vf0
  alter $pin dc = 0
end
ac dec 200 50 20k
let response_lowest = v(out)

foreach pin vf4 vf3 vf2 vf1 vf0
  alter $pin dc = $&high
end
ac dec 200 50 20k
let response_highest = v(out)
let response_lowest = ac1.response_lowest

set centre_responses = ( lowest highest )
.endc
.include measure_centre.inc

.end
