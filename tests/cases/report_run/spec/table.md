| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits right of the segment | at least 40 | 39 |  | ff_hot | 39 | 40 | missed on the schematic |
| Fall to 30 % of the step | at most 12.5 | 10.66 | ns | ss_cold | 6.97 | 10.66 | met on the schematic |
| Bits right at two levels | at least 40 | 23 |  | ff_hot level_dbm=-8 | 23 | 40 | missed on the schematic |
| Residual offset over the step | at least -0.1666, at most 0.1666 | 0.41 |  | tt, 3sigma of 6 samples | -0.35 | 0.41 | missed on the schematic |
| Slicer delay | at most 3 | 2.66 | ns | ss_cold | 1.78 | 2.66 | met on the schematic |
| Model against transistors | at most 1 |  |  |  |  |  | not measured |
| Sensitivity estimated from .noise | at most -54 | -52.64 | dBm | tt | -52.64 | -52.64 | missed on the schematic (stretch) |
