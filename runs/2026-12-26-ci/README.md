# CI run of 2026-12-26, qualifier held low under mismatch

`bash .ci/run` in a clean clone of commit bb5a71a, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 03:22. Nothing else ran beside it except, near its end, two single ngspice runs of the quiet deck of about 30 s each. It exited with status 0: make test passed (149 tests), and `signoff run` gave SIGNOFF OPEN for teklo, teklo_bias and teklo_step, with every failed row in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time and the CPU time that the run printed. The clone had no ../shared beside it, so signoff reported the lock check as not applicable there.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/, and step-table.md and step-values.csv from build/signoff/teklo_step/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py runs/2026-12-26-ci --signoff build/signoff` in the clone.

The run took 6984 s (116 minutes) and 903 CPU minutes, against the budget of 30 minutes on eight cores and 180 CPU minutes. signoff printed 6813 s for the specification of teklo, 117 s for its three planted faults (all caught) and 4814 s for the specification of teklo_step, which ran beside it. The tune decks took 13 to 30 CPU minutes each (a corner: tt 54, ss_hot 77, ss_cold 59, ff_cold 72, ff_hot 53) and the step runs at 5 fs 36 to 37, where runs/2026-12-25-ci2 had 29 to 38 a corner and about 21. The 150 runs of the quiet bench, the new row no_false_ready_mismatch, ran last.

## Figures

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) | gneg_low | vce peak (V) | strip peak (V) | overshoot (%) | model error (%) | quiet samples held low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57.1138 | 61.3866 | 65.8705 | 607.01 | 22.113 | 3.287 | 1.8129 | 1.9602 | 0.03 | 3.295 | 30 of 30 |
| ss_hot | 55.7000 | 59.8804 | 63.3958 | 373.67 | 18.060 | 1.831 | 1.4898 | 1.6372 | 13.57 | 1.110 | 30 of 30 |
| ss_cold | 56.4834 | 61.3030 | 64.4400 | 466.81 | 16.431 | 3.252 | 1.6344 | 1.7701 | 0.03 | 3.005 | 30 of 30 |
| ff_cold | 57.5492 | 61.8096 | 67.2711 | 757.64 | 27.747 | 4.981 | 2.0620 | 2.1924 | 0.02 | 4.895 | 30 of 30 |
| ff_hot | 57.4558 | 60.9335 | 66.8393 | 722.31 | 29.791 | 2.846 | 1.9554 | 2.1143 | 0.02 | 3.084 | 30 of 30 |

Against runs/2026-12-25-ci2, the detector that couples 0.83 of the swing to eight Nx=1 devices raises the band's edges by 0.02 to 0.19 GHz (f_low at ff_cold 57.549 against 57.362 GHz), lowers the least amplitude by 0.5 to 2.2% (373.7 against 382.0 mV at ss_hot) and gneg_low at ss_hot from 1.859 to 1.831, since its loss at the open end rises from 0.057 to 0.198 mS at ss_hot (gneg). The step bench read, at 20, 10 and 5 fs with trap, 57.2901, 57.4547 and 57.5184 GHz at ff_hot (halvings 0.287 and 0.111%) and 57.5386, 57.6490 and 57.7262 GHz at fast transistors, 1.08 V and 125 C (0.192 and 0.134%), so band_low is read at 5 fs at both: 57.518 and 57.726 GHz against 58. The power-down current at ff_hot is 1.690 uA (1.682), the comparator's path 0.213 uA.
