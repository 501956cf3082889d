| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 915.84, at most 992.16 | 940.2 | Hz | sf_cold_low | 940.2 | 940.2 | met on the schematic |
| Centre frequency after trim across the mismatch run | at least 915.84, at most 992.16 | 930.25 | Hz | sf_cold_low sample 2 | 930.25 | 960 | met on the schematic |
| Centre frequency after trim, 954 Hz +-1% (stretch) | at least 944.46, at most 963.54 | 940.2 | Hz | sf_cold_low | 940.2 | 940.2 | missed on the schematic (stretch) |
