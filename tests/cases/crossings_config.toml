# Corners that tests/test_crossings_report.py reads, in the form of benches/crossings.toml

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
