# Tune decks at 0.01 ps with the bias on from the operating point, 2026-12-25

`signoff sim signoff/teklo.toml tune --corner CORNER` (and `make sim BENCH=tune CORNER=ff_hot`) on the extracted core with the tune decks of this change at their 0.01 ps step limit and gear, the line at 1.395 pH, and `.options klu` in the decks (since removed: the same waveform as Sparse at 0.08 ps, runs/2026-12-25-step, but singular-matrix warnings at ss_hot). Several runs shared the machine. The figures are those that the tune command printed at ff_hot; at ss_hot the command refused the runs for the warnings, and the figures below were read from the same waveforms by hand with tools/teklo_wave.py (measure_point).

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) | strip peak (V) | vce peak (V) | step settling (ns) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 57.256 | 60.768 | 66.561 | 727.79 | 30.048 | 2.1623 | 1.9817 | 1.205 |
| ss_hot | 55.655 | 59.812 | 63.336 | 378.82 | 18.129 | 1.6730 | 1.5103 | 0.945 |

The points were read 3.1 ns (low, high) and 3.6 ns (mid) after the start at ff_hot, and 4.6, 3.6 and 2.6 ns at ss_hot. At ss_hot the tank passed 10 mV 0.353, 0.309 and 0.269 ns after the start in the low, mid and high decks. A deck cost 12.6 (mid), 25.7 (low) and 24.2 CPU minutes (high, ss_hot).

Runs with `option method=trap` in the decks, stopped before their steps had settled when the decks went back to gear: the mid deck read 22.004 mA at tt (61.297 GHz, 613.4 mV, 14.7 CPU minutes) and 28.234 mA at ff_cold (61.568 GHz, 770.0 mV).
