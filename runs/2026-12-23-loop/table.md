| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at Vtune = 0 V, from transient zero crossings, untrimmed | at most 58 |  | GHz |  |  |  | not measured |
| oscillation frequency at Vtune = VCC, from transient zero crossings, untrimmed | at least 63 |  | GHz |  |  |  | not measured |
| least differential peak amplitude at the follower output over Vtune = 0, VCC/2 and VCC | at least 300 |  | mV |  |  |  | not measured |
| pair negative conductance over tank loss conductance at Vtune = 0 V, by AC analysis | at least 2 | 1.7751 |  | ss_hot | 1.7751 | 4.7724 | missed on the schematic |
| pair negative conductance over tank loss conductance at Vtune = VCC, by AC analysis | at least 2 | 2.9159 |  | ss_hot | 2.9159 | 10.346 | met on the schematic |
| the lower of the two conductance ratios under mismatch of the pair and the bias | at least 2 | 2.9232 |  | tt sample 13 | 2.9232 | 3.4173 | met on the schematic |
| from enable to within 10% of final amplitude, with the sequencer acting | at most 30 |  | ns |  |  |  | not measured |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 |  |  |  |  |  | not measured |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 |  |  |  |  |  | not measured |
| analog supply current in power-down | at most 2 | 1.6653 | uA | ff_hot | 1.6653 | 1.6653 | met on the schematic |
| analog supply current while oscillating at mid-tune | at most 25 | 24.147 | mA | tt | 24.147 | 24.147 | met on the schematic |
| real-number model against the transistors on mid-tune frequency | at most 1 |  | % |  |  |  | not measured |
| estimate at 1 MHz offset by Leeson's formula from the pair's .noise and the loaded tank Q | at most -85 | -95.697 | dBc/Hz | ss_hot | -100.16 | -95.697 | met on the schematic (stretch) |
| seq_bench | at most 0 |  |  |  |  |  | not measured |
| seq_reset | at most 0 |  |  |  |  |  | not measured |
| seq_routed | at most 0 |  |  |  |  |  | not measured |
| seq_slack_slow | at least 0 |  | ns |  |  |  | not measured |
| seq_slack_fast | at least 0 |  | ns |  |  |  | not measured |
| highest collector-emitter peak of the pair over the three tuning runs, start-up and Vtune steps included, against the npn13G2 model's vce_max | at most 1.6 |  | V |  |  |  | not measured |
| highest voltage of the strip's open end (the varactor gates) against vss and against vtune over the three tuning runs, start-up and Vtune steps included, against the sg13_lv model cards' 1.6 V | at most 1.6 |  | V |  |  |  | not measured |
| the longer of the two Vtune steps (0 to vcc and vcc to 0) from the step to the tank amplitude's entry into 10% of its new value for good | at most 10 |  | ns |  |  |  | not measured |
| the larger overshoot of the tank amplitude past its new value after the two Vtune steps, in percent of that value, against the design target | at most 10 |  | % |  |  |  | not measured (stretch) |
| vcc less the iref pin voltage, so that a user's pMOS mirror on vcc keeps its current | at least 0.25 |  | V |  |  |  | not measured |
| with the pair's bases held at vss, osc_ok stays low, ready never rises and timeout does | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| after a power-down that leaves the detector's hold node charged, a new enable with the pair's bases held at vss raises neither osc_ok nor ready | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
