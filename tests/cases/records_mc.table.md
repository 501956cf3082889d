| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim, 954 Hz +-4% | at least 915.84, at most 992.16 | 956.76 | Hz | typical | 956.76 | 956.76 | met on the schematic |
| Centre frequency after trim across the mismatch run | at least 915.84, at most 992.16 | 984 | Hz | typical sample 2 | 930.25 | 984 | met on the schematic |
