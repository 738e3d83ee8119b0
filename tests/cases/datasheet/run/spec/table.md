| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency \| over all bands | at most 3.9 | 3.726 | GHz | ff | 3.436 | 3.726 | met |
| duty cycle at the crossings | at least 47.5, at most 52.5 | 49.5 | % | ss sample 2 | 49.5 | 50.6 | not measured |
| worst setup slack | at least 0 |  | ns |  |  |  | not measured (stretch) |
| cold start to lock | at most 20 | 8.896 | us | ss | 8.408 | 8.896 | met on the schematic |
