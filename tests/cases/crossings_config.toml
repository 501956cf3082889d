# Corners, benches and rows that tests/test_crossings_report.py reads, in the form of benches/crossings.toml

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fs_hot_high"
process = "fs"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 70
res = "high"
cap = "high"

[[cell]]
name = "bpf_core"
layout = "build/gds/bpf_core.gds"

[[bench]]
name = "trim"
command = "python3 benches/channel.py trim"
cell = ["bpf_core", "bias_tree", "fdac", "qdac", "sf_buf"]

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "f0_trimmed"
about = "Centre frequency after trim"
figure = "trim.f0_hz"
min = 915.84
max = 992.16
unit = "Hz"

[[spec]]
name = "f0_trimmed_mismatch"
about = "Centre frequency after trim across the mismatch run"
figure = "trim.f0_hz"
min = 915.84
max = 992.16
unit = "Hz"
samples = 3

[[spec]]
name = "f0_narrow"
about = "Centre frequency after trim, 954 Hz +-1% (stretch)"
figure = "trim.f0_hz"
min = 944.46
max = 963.54
unit = "Hz"
stretch = true

[[spec]]
name = "dac_step_max"
about = "Largest step | adjacent codes"
figure = "dac.step_max_pct"
max = 5
unit = "%"

[[spec]]
name = "dac_step_max_mismatch"
about = "Largest step between adjacent codes, 3 sigma over the mismatch run"
figure = "dac.step_max_pct"
max = 5
unit = "%"
samples = 3
statistic = "3sigma"
