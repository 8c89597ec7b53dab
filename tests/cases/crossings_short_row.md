| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least lead of an early phase over its late phase, over every edge | at least 5 | 14.258 | ns |
