| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at Vtune = 0 V, from transient zero crossings, untrimmed | at most 58 |  | GHz |  |  |  | not measured |
| oscillation frequency at Vtune = VCC, from transient zero crossings, untrimmed | at least 63 |  | GHz |  |  |  | not measured |
| least differential peak amplitude at the follower output over Vtune = 0, VCC/2 and VCC | at least 300 |  | mV |  |  |  | not measured |
| pair negative conductance over tank loss conductance at Vtune = 0 V, by AC analysis | at least 2 | 0.89234 |  | ss_hot | 0.89234 | 2.4497 | missed on the schematic |
| pair negative conductance over tank loss conductance at Vtune = VCC, by AC analysis | at least 2 | 1.5496 |  | ss_hot | 1.5496 | 5.327 | missed on the schematic |
| the lower of the two conductance ratios under mismatch of the pair and the bias | at least 2 | 1.4757 |  | tt sample 2 | 1.4757 | 1.7625 | missed on the schematic |
| from enable to within 10% of final amplitude, with the sequencer acting | at most 30 | 8.722 | ns | ss_hot | 3.907 | 8.722 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| analog supply current in power-down | at most 2 | 1.9881 | uA | ff_hot | 1.9881 | 1.9881 | met on the schematic |
| analog supply current while oscillating at mid-tune | at most 25 | 17.728 | mA | tt | 17.728 | 17.728 | met on the schematic |
| real-number model against the transistors on mid-tune frequency | at most 1 |  | % |  |  |  | not measured |
| estimate at 1 MHz offset by Leeson's formula from the pair's .noise and the loaded tank Q | at most -85 |  | dBc/Hz |  |  |  | not measured (stretch) |
| seq_bench | at most 0 |  |  |  |  |  | not measured |
| seq_reset | at most 0 |  |  |  |  |  | not measured |
| seq_routed | at most 0 |  |  |  |  |  | not measured |
| seq_slack_slow | at least 0 |  | ns |  |  |  | not measured |
| seq_slack_fast | at least 0 |  | ns |  |  |  | not measured |
| highest collector-emitter peak of the pair over the three tuning points, against the npn13G2 model's vce_max | at most 1.6 |  | V |  |  |  | not measured |
| vcc less the iref pin voltage, so that a user's pMOS mirror on vcc keeps its current | at least 0.25 |  | V |  |  |  | not measured |
| with the pair's bases held at vss, osc_ok stays low, ready never rises and timeout does | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
