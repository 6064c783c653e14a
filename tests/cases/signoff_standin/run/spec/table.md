| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error \|G - 1\|, every corner | at most 1 | 0.081 | % | slow_hot | 0.026 | 0.081 | met on the schematic |
| model against transistors | at most 3 | 3.68 | dB | fast_cold | 1.26 | 3.68 | missed on the schematic |
| range | at least 1 | 0.9 | V | typ | 0.9 | 0.9 | missed (stretch) |
| counter | at most 0 | 0 |  | typ | 0 | 0 | met |
