| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least lead of an early phase over its late phase, over every edge | at least 5 | 14.258 | ns | tt | 14.258 | 16.373 | met on the schematic |
| least non-overlap between the two phase families, over every edge | at least 5 | 14.953 | ns | tt | 14.953 | 19.124 | met on the schematic |
