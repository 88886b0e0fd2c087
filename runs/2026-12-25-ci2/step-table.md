| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| move of the frequency at Vtune = 0 when the chosen step limit is halved | at most 0.1 | 0.1127 | % | ff_low_hot | 0.0708 | 0.1127 | missed on the schematic |
| oscillation frequency at Vtune = 0 V at the step limit that the halving test chose, from transient zero crossings, untrimmed | at most 58 | 57.633 | GHz | ff_low_hot | 57.366 | 57.633 | met on the schematic |
