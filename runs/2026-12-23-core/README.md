# CI run of 2026-12-23 on the extracted core, stopped

`bash .ci/run` in a clean clone of commit 56683e0 with an empty environment, on eight cores. make test passed (43 tests). The run was stopped 23 minutes into `signoff run signoff/teklo.toml`, after every tune run and gneg run had finished, because the wake run at tt had already aborted: "Timestep too small; time = 2.902e-08 ... trouble with ... q.xdut.xcore.xpair.xqa1" at 29 ns, so function_tt, function and wakeup would have failed at tt. ci.log is the CI's own output up to the stop, and tune.txt holds what each tune command printed.

That commit put rshunt=1e12 into the simulator options of every bench (signoff/teklo.toml). The wake run at tt on the same netlists without it, a `signoff sim` run of 2026-12-23 before the option was added, reached ready 38.49 ns after the enable with a wake-up of 5.27 ns. The option now sits only in the three tune decks, which need it at ss_hot. No complete CI run of that state was made.

## Figures of the finished runs

The varactor array, pair and bias are extracted, and the follower, detector and comparator are schematics. The amplitude loop is open.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f_low (GHz), limit at most 58.0 | 56.83 | 57.86 | 57.29 | 58.00 (57.9998) | 57.19 |
| f_mid (GHz) | 61.12 | 62.10 | 62.04 | 59.37 | 60.76 |
| f_high (GHz), limit at least 63.0 | 66.22 | 65.37 | 65.72 | 67.21 | 67.11 |
| amp_min (mV), limit at least 300 | 632 | 349 | 498 | 786 | 770 |
| idd (mA), limit at most 25 at tt | 30.03 | 18.48 | 19.55 | 40.63 | 37.89 |
| iref margin (V), at least 0.25 | 0.50 | 0.39 | 0.32 | 0.64 | 0.71 |
| vce peak (V), at most 1.6 | 1.81 | 1.50 | 1.64 | 2.05 | 1.96 |
| strip peak (V), at most 1.6 | 1.98 | 1.68 | 1.78 | 2.23 | 2.17 |
| step settling (ns), at most 10 | 1.04 | 1.21 | 0.86 | 1.21 | 1.23 |
| step overshoot (%), target 10 | 0.16 | 12.45 | 0.06 | 0.04 | 0.04 |
| gneg ratio_low, at least 2 | 3.17 | 1.78 | 3.15 | 4.77 | 2.40 |
| gneg ratio_high, at least 2 | 6.03 | 2.92 | 6.13 | 10.35 | 4.55 |
| gneg ratio_sweep_min, at least 2 | 3.17 | 1.78 | 2.93 | 4.71 | 2.40 |

gneg_mismatch: the least ratio_min of the 30 samples at tt was 2.92. At ss_hot, ss_cold and ff_hot the wake runs had raised ready 38.58, 48.58 and 38.45 ns after the enable when the run was stopped. The pd, stuck and pn runs had not finished.

## Runs after the option was moved

`signoff sim signoff/teklo.toml BENCH --corner CORNER --samples 0` on commit 1d24ab9, 2026-12-23:

| Bench, corner | Figures |
|---|---|
| wake, tt | ready 38.49 ns after the enable, wakeup 5.27 ns, ready = 1 |
| wake, ss_cold | ready 48.59 ns, wakeup 8.07 ns, ready = 1 |
| wake, ff_cold | ready 38.45 ns, wakeup 4.14 ns, ready = 1 |
| wake, ff_hot | ready 38.45 ns, wakeup 3.54 ns, ready = 1 |
| tune, ss_hot | f_low 57.856 GHz, amp_min 348.84 mV, step settling 1.21 ns, the same as in the stopped CI |

The wake run at ss_hot was not repeated; in the stopped CI it raised ready 38.58 ns after the enable.
