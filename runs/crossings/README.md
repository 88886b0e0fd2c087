# Tune at the crossings

These are `make -j4 crossings` runs of 2026-12-23 on commit f03dc1e's design (the amplitude loop open, the 10 Ohm pair tail), one `signoff sim benches/crossings.toml tune --corner CORNER` a crossing, with the four crossings at once on eight cores (12 minutes, 72 CPU minutes). benches/crossings.toml simulates every cell on its schematic netlist, so the frequencies are not those of the extracted core (the drawn varactors carry about a quarter less capacitance, and the line is centred for them). The logs beside this file are the commands' output.

| Crossing | Process, supply, temperature, passives, HBT | f_low (GHz) | f_high (GHz) | Least amplitude (mV) | Supply (mA) | Collector peak (V) | Strip peak (V) | Step settling (ns) |
|---|---|---|---|---|---|---|---|---|
| ff_low_hot | ff, 1.08 V, 125 C, best, best | 56.94 | 65.40 | 453.2 | 27.20 | 1.514 | 1.733 | 1.30 |
| ff_low_cold | ff, 1.08 V, -40 C, best, best | 56.54 | 65.61 | 494.9 | 28.16 | 1.612 | 1.845 | 1.17 |
| ss_best_hot | ss, 1.08 V, 125 C, best, worst | 56.09 | 65.49 | **227.0** | 16.26 | 1.400 | 1.562 | 1.53 |
| ff_worst_cold | ff, 1.32 V, -40 C, worst, best | 55.15 | 63.57 | 717.6 | 27.94 | 1.906 | 2.237 | 1.34 |

The least amplitude at ss_best_hot, 227 mV at Vtune = 0 against the 300 mV of the amplitude row, is the one row missed at a crossing that the five corners meet. Its cause has not been traced beyond this run: the HBTs are slow at 125 C, as at ss_hot, while the passives are best-case, and the supply current (16.26 mA) is near that of ss_hot. It stands in signoff/pending as crossing_amplitude, for the pair and the amplitude loop to mend. The strip and collector peaks over 1.6 V are the same misses as at the five corners (the loop is open), and the supply current row is judged at tt only.
