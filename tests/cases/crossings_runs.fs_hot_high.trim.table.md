| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 915.84, at most 992.16 | 900.5 | Hz | fs_hot_high | 900.5 | 900.5 | missed on the schematic |
| Centre frequency after trim across the mismatch run | at least 915.84, at most 992.16 | 890.1 | Hz | fs_hot_high sample 1 | 890.1 | 913.3 | missed on the schematic |
| Centre frequency after trim, 954 Hz +-1% (stretch) | at least 944.46, at most 963.54 | 900.5 | Hz | fs_hot_high | 900.5 | 900.5 | missed on the schematic (stretch) |
