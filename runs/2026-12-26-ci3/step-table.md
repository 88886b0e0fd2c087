| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| move of the frequency at Vtune = 0 when the chosen step limit is halved | at most 0.1 | 0.134 | % | ff_low_hot | 0.1107 | 0.134 | missed on the schematic |
| oscillation frequency at Vtune = 0 V at the step limit that the halving test chose, from transient zero crossings, untrimmed | at most 58 | 57.726 | GHz | ff_low_hot | 57.518 | 57.726 | met on the schematic |
