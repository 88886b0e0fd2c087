| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at Vtune = 0 V, from transient zero crossings, untrimmed | at most 58 | 57.549 | GHz | ff_cold | 55.7 | 57.549 | met on the schematic |
| oscillation frequency at Vtune = VCC, from transient zero crossings, untrimmed | at least 63 | 63.396 | GHz | ss_hot | 63.396 | 67.271 | met on the schematic |
| least differential peak amplitude at the follower output over Vtune = 0, VCC/2 and VCC | at least 300 | 373.67 | mV | ss_hot | 373.67 | 757.64 | met on the schematic |
| pair negative conductance over tank loss conductance at Vtune = 0 V, by AC analysis | at least 2 | 1.8312 |  | ss_hot | 1.8312 | 4.9814 | missed on the schematic |
| pair negative conductance over tank loss conductance at Vtune = VCC, by AC analysis | at least 2 | 2.9201 |  | ss_hot | 2.9201 | 10.47 | met on the schematic |
| the lower of the two conductance ratios under mismatch of the pair and the bias | at least 2 | 3.039 |  | tt sample 13 | 3.039 | 3.5331 | met on the schematic |
| from enable to within 10% of final amplitude, with the sequencer acting | at most 30 | 8.047 | ns | ss_cold | 3.504 | 8.047 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the whole circuit oscillates and the sequencer raises ready without a timeout | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| analog supply current in power-down | at most 2 | 1.6895 | uA | ff_hot | 1.6895 | 1.6895 | met on the schematic |
| analog supply current while oscillating at mid-tune | at most 25 | 22.113 | mA | tt | 22.113 | 22.113 | met on the schematic |
| real-number model against the transistors on mid-tune frequency | at most 1 | 4.8948 | % | ff_cold | 1.1099 | 4.8948 | missed on the schematic |
| estimate at 1 MHz offset by Leeson's formula from the pair's .noise and the loaded tank Q | at most -85 | -95.919 | dBc/Hz | ss_hot | -100.23 | -95.919 | met on the schematic (stretch) |
| seq_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| seq_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| seq_routed | at most 0 | 0 |  | tt | 0 | 0 | met |
| seq_slack_slow | at least 0 | 1.6638 | ns | tt | 1.6638 | 1.6638 | met |
| seq_slack_fast | at least 0 | 2.4855 | ns | tt | 2.4855 | 2.4855 | met |
| osc_ok is high after 10 ns of a 100 mV a side drive at the open end and low with the drive off, on the follower, detector and comparator with their own bias | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| least conductance ratio over 11 Vtune points from 0 to vcc, each part taken alone, at full pair current | at least 2 | 1.8312 |  | ss_hot | 1.8312 | 4.9175 | missed on the schematic |
| highest collector-emitter peak of the pair over the start-up at Vtune = 0 and the Vtune steps to vcc and back, against the npn13G2 model's vce_max | at most 1.6 | 2.062 | V | ff_cold | 1.4898 | 2.062 | missed on the schematic |
| highest voltage of the strip's open end (the varactor gates) against vss and against vtune over the start-up at Vtune = 0 and the Vtune steps to vcc and back, against the sg13_lv model cards' 1.6 V | at most 1.6 | 2.1924 | V | ff_cold | 1.6372 | 2.1924 | missed on the schematic |
| the longer of the two Vtune steps (0 to vcc and vcc to 0) from the step to the tank amplitude's entry into 10% of its new value for good | at most 10 | 1.191 | ns | ff_hot | 0.794 | 1.191 | met on the schematic |
| the larger overshoot of the tank amplitude past its new value after the two Vtune steps, in percent of that value, against the design target | at most 10 | 13.57 | % | ss_hot | 0.02 | 13.57 | missed on the schematic (stretch) |
| vcc less the iref pin voltage, so that a user's pMOS mirror on vcc keeps its current | at least 0.25 | 0.3219 | V | ss_cold | 0.3219 | 0.7127 | met on the schematic |
| with the pair's bases held at vss, osc_ok stays low, ready never rises and timeout does | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| after a power-down that leaves the detector's hold node charged, a new enable with the pair's bases held at vss raises neither osc_ok nor ready | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| with the bias enabled and the tank held still by 15 Ohm across the open end, osc_ok stays low and ready does not rise, in each of 30 mismatch samples | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| the model's differential output amplitude at Vtune = vcc/2, from the pair's large-signal conductance against the tank loss | at least 300 | 458.58 | mV | ss_hot | 458.58 | 897 | met on the schematic |
