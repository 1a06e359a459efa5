| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fall of the buffered ramp at trim 255 (transistors) | at least 1.1 | 1.435 | V | slow temp=-20 | 1.435 | 1.7605 | met on the schematic |
| model against transistors on the CDS code of the same step | at most 2 |  | % |  |  |  | not measured |
