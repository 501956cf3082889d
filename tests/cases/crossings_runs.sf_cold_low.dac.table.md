| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step \| adjacent codes | at most 5 | 3.3787 | % | sf_cold_low | 3.3787 | 3.3787 | met on the schematic |
| Largest step between adjacent codes, 3 sigma over the mismatch run | at most 5 | 4.4 | % | sf_cold_low, 3sigma of 3 samples | 2.9 | 4.4 | met on the schematic |
