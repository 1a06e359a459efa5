| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fall of the buffered ramp | at least 1.1 | 1.25 | V | slow temp=-20 | 1.25 | 1.5 | met on the schematic |
