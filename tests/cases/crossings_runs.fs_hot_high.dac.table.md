| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step \| adjacent codes | at most 5 |  | % |  |  |  | not measured |
