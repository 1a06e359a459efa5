| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fall of the buffered ramp at trim 255 (transistors) | at least 1.1 | 1.435 | V | slow temp=-20 | met on the schematic |
