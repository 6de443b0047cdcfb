| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Falling edge | at least 3, at most 7 | 3.601 | ns | ff_cold | 3.601 | 4.574 | met on the schematic |
| Model error | at most 15 |  | % |  |  |  | not measured |
