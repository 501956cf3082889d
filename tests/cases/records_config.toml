# Corners, benches and rows that the record tests of tests/test_records.py read, in the form of benches/records.toml

[[corner]]
name = "typical"
process = "tt"
vdd = 1.80
temp = 37

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[cell]]
name = "bpf_core"
layout = "build/gds/bpf_core.gds"

[[bench]]
name = "trim"
command = "python3 benches/channel.py trim"
cell = ["bpf_core", "bias_tree", "fdac", "qdac", "sf_buf"]

[[bench]]
name = "thd_sweep"
command = "python3 benches/records.py thd_sweep"
cell = ["bpf_core", "bias_tree", "fdac", "qdac", "sf_buf"]

[[bench]]
name = "noise_density"
command = "python3 benches/records.py noise_density"
cell = ["bpf_core", "bias_tree", "fdac", "qdac", "sf_buf"]

[[bench]]
name = "overload"
command = "python3 benches/records.py overload"
cell = ["bpf_core", "bias_tree", "fdac", "qdac", "sf_buf"]

[[spec]]
name = "f0_trimmed"
about = "Centre frequency after trim, 954 Hz +-4%"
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
