| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at Vtune = 0 V, from transient zero crossings, untrimmed | at most 58 | 58 | GHz | ff_cold | 56.826 | 58 | met on the schematic |
| oscillation frequency at Vtune = VCC, from transient zero crossings, untrimmed | at least 63 | 65.373 | GHz | ss_hot | 65.373 | 67.214 | met on the schematic |
| least differential peak amplitude at the follower output over Vtune = 0, VCC/2 and VCC | at least 300 | 348.84 | mV | ss_hot | 348.84 | 786.02 | met on the schematic |
| pair negative conductance over tank loss conductance at Vtune = 0 V, by AC analysis | at least 2 | 1.7751 |  | ss_hot | 1.7751 | 4.7724 | missed on the schematic |
| pair negative conductance over tank loss conductance at Vtune = VCC, by AC analysis | at least 2 | 2.9159 |  | ss_hot | 2.9159 | 10.346 | met on the schematic |
| the lower of the two conductance ratios under mismatch of the pair and the bias | at least 2 | 2.9232 |  | tt sample 13 | 2.9232 | 3.4173 | met on the schematic |
| from enable to within 10% of final amplitude, with the sequencer acting | at most 30 | 8.066 | ns | ss_cold | 3.544 | 8.066 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| analog supply current in power-down | at most 2 | 1.6653 | uA | ff_hot | 1.6653 | 1.6653 | met on the schematic |
| analog supply current while oscillating at mid-tune | at most 25 | 30.035 | mA | tt | 30.035 | 30.035 | missed on the schematic |
| real-number model against the transistors on mid-tune frequency | at most 1 |  | % |  |  |  | not measured |
| estimate at 1 MHz offset by Leeson's formula from the pair's .noise and the loaded tank Q | at most -85 | -95.697 | dBc/Hz | ss_hot | -100.16 | -95.697 | met on the schematic (stretch) |
| seq_bench | at most 0 |  |  |  |  |  | not measured |
| seq_reset | at most 0 |  |  |  |  |  | not measured |
| seq_routed | at most 0 |  |  |  |  |  | not measured |
| seq_slack_slow | at least 0 |  | ns |  |  |  | not measured |
| seq_slack_fast | at least 0 |  | ns |  |  |  | not measured |
| least conductance ratio over 11 Vtune points from 0 to vcc, each part taken alone, at full pair current | at least 2 | 1.7751 |  | ss_hot | 1.7751 | 4.7055 | missed on the schematic |
| highest collector-emitter peak of the pair over the three tuning runs, start-up and Vtune steps included, against the npn13G2 model's vce_max | at most 1.6 | 2.0542 | V | ff_cold | 1.503 | 2.0542 | missed on the schematic |
| highest voltage of the strip's open end (the varactor gates) against vss and against vtune over the three tuning runs, start-up and Vtune steps included, against the sg13_lv model cards' 1.6 V | at most 1.6 | 2.2296 | V | ff_cold | 1.6827 | 2.2296 | missed on the schematic |
| the longer of the two Vtune steps (0 to vcc and vcc to 0) from the step to the tank amplitude's entry into 10% of its new value for good | at most 10 | 1.231 | ns | ff_hot | 0.86 | 1.231 | met on the schematic |
| the larger overshoot of the tank amplitude past its new value after the two Vtune steps, in percent of that value, against the design target | at most 10 | 12.45 | % | ss_hot | 0.04 | 12.45 | missed on the schematic (stretch) |
| vcc less the iref pin voltage, so that a user's pMOS mirror on vcc keeps its current | at least 0.25 | 0.3214 | V | ss_cold | 0.3214 | 0.7126 | met on the schematic |
| with the pair's bases held at vss, osc_ok stays low, ready never rises and timeout does | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| after a power-down that leaves the detector's hold node charged, a new enable with the pair's bases held at vss raises neither osc_ok nor ready | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
