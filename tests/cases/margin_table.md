| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Verify threshold at MSEL 01 | at most 10 | 2.31 | % | ss | 0.42 | 2.31 | met on the schematic |
| Verify threshold at MSEL 10 | at most 10 | 11.2 | % | ss | 1.05 | 11.2 | missed on the schematic |
| margin_11 | at most 10 | 4.7 | % | ff | 0.88 | 4.7 | met on the schematic |
| Model against the transistors | at most 15 | 1.4 | % | ss | 0.39 | 1.4 | met on the schematic |
