# CI run of 2026-12-25, tune points with trap at 0.01 ps

`bash .ci/run` in a clean clone of commit a706009, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 19:14. For its first 21 minutes a `signoff sim` of the tune bench at ss_hot (three more ngspice processes, stopped by hand, no figures kept) ran beside it; after that nothing else ran. It exited with status 0: make test passed (148 tests), and `signoff run` gave SIGNOFF OPEN for teklo, teklo_bias and teklo_step, with every failed row in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time and the CPU time that the run printed. The clone had no ../shared beside it, so signoff reported the lock check as not applicable there.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/, and step-table.md and step-values.csv from build/signoff/teklo_step/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py runs/2026-12-25-ci2 --signoff build/signoff` in the clone.

The run took 4107 s (68.5 minutes) and 494 CPU minutes, against the budget of 30 minutes on eight cores and 180 CPU minutes. signoff printed 3998 s for the specification of teklo, 75 s for its three planted faults (all caught) and 2873 s for the specification of teklo_step, which ran beside it.

## Figures

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) | vce peak (V) | strip peak (V) | step settling (ns) | overshoot (%) | model error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57.0276 | 61.3458 | 65.7377 | 613.63 | 21.953 | 1.8203 | 1.9659 | 0.979 | 0.02 | 3.359 |
| ss_hot | 55.6514 | 59.8303 | 63.3767 | 382.04 | 18.095 | 1.5003 | 1.6469 | 1.133 | 12.21 | 1.141 |
| ss_cold | 56.4492 | 61.1821 | 64.3897 | 473.97 | 16.374 | 1.6449 | 1.7784 | 0.797 | 0.10 | 3.109 |
| ff_cold | 57.3623 | 61.5692 | 67.2230 | 770.85 | 28.257 | 2.0672 | 2.1960 | 1.109 | 0.01 | 4.656 |
| ff_hot | 57.3634 | 60.8552 | 66.7043 | 726.08 | 29.711 | 1.9610 | 2.1189 | 1.195 | 0.03 | 3.055 |

The frequencies, amplitudes and currents come from the tune bench (trap, 0.01 ps), the peaks, settling and overshoot from the retune bench (gear, 0.04 ps), and the model error from the model bench against its own run of the tune deck at vcc/2. The step bench read, at 20, 10 and 5 fs with trap, 57.2033, 57.3658 and 57.4064 GHz at ff_hot (halvings 0.284 and 0.071%, band_low 57.3658 GHz at 10 fs) and 57.4583, 57.5683 and 57.6332 GHz at fast transistors, 1.08 V and 125 C (0.192 and 0.113%, band_low 57.6332 GHz at 5 fs). The three tune decks of a corner took 29 to 38 CPU minutes (tt 30, ss_hot 36, ss_cold 38, ff_cold 33, ff_hot 29), the model bench's whole-circuit run 9 to 15.

Against runs/2026-12-25-ci (gear, 0.01 ps), trap reads the band's edges 0.1 to 0.2% higher (f_low at ff_hot 57.363 against 57.256 GHz, f_high at ss_hot 63.377 against 63.336 GHz), the amplitudes within 0.8%, and the stretch row loop_overshoot, now from one retune run at 0.04 ps, 12.21% at ss_hot against 7.43% when the low and high tune decks carried the Vtune steps at 0.01 ps (signoff's note in the CI of commit 69cc63d).
