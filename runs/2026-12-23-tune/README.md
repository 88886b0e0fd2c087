# Tune decks, halving tests and bench cost of 2026-12-23

These runs are `signoff sim` runs on the schematic netlists of the first cut (fixed bias, no amplitude loop), made while the tune bench was split into one deck per Vtune point. Runs a to g used the decks of commit 99a2794 or the step end test of 50 mV that followed it, and run h the decks as committed with this file, whose later changes (checks that stop a deck whose transient ends early, printed detector levels, comments) move no reading. At most two ngspice processes ran at once, so each deck ran on a core of its own. The CPU times are each ngspice process's own user and system time, which the tune command writes into cpu.txt beside each deck's log.

## Tune decks

| Deck | Starts at | Reads | Then |
|---|---|---|---|
| benches/tune_low.sp | Vtune = 0 | f_low, amp_low | steps Vtune to vcc (loss halves) |
| benches/tune_mid.sp | Vtune = vcc/2 | f_mid, amp_mid, idd_ma, iref_margin_v | ends |
| benches/tune_high.sp | Vtune = vcc | f_high, amp_high | steps Vtune to 0 (loss doubles) |

Each deck starts from its own operating point, so Vtune has settled before the start pulse at 2 ns. It checks the tank every 0.5 ns and reads its point once the tank's half swing has moved by under 0.3% over the last chunk. After the step it runs until the same test passes and Vtune is within 50 mV of its new value, and stops. The tank amplitude's overshoot and settling are taken from the cycles after the step, and the peaks over the whole run.

## Halving test at tt

Run a is the deck as committed (project reltol=1e-4, 0.13 ps step limit). Run a ended its steps at Vtune within 10 mV, the later runs at 50 mV, which changes only the end of a run. Run b tightens reltol to 3e-5 and run c cuts the step limit to 0.045 ps, half the mean step that gear takes in oscillation at reltol=1e-4 (0.087 to 0.097 ps in run a). Runs d and e change only the high deck.

| Run | Change | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_low (mV) | amp_mid (mV) | amp_high (mV) |
|---|---|---|---|---|---|---|---|
| a | none | 56.9118 | 61.5268 | 65.8699 | 425.63 | 486.00 | 604.60 |
| b | reltol=3e-5 | 56.9247 | 61.5621 | 66.0201 | 425.01 | 485.49 | 605.57 |
| c | step limit 0.045 ps | 56.9515 | 61.5599 | 66.0049 | 424.65 | 485.60 | 605.37 |
| d | reltol=1e-5, high deck | | | 66.1615 | | | 606.36 |
| e | reltol=3e-6, high deck | | | aborted | | | |
| f | method=trap, high deck | | | 65.8493 | | | 604.38 |
| g | method=trap, step limit 0.065 ps, high deck | | | 65.9590 | | | 605.08 |

From run a, run b moves f_low by 0.023%, f_mid by 0.057% and f_high by 0.228%. Run c moves them by 0.070%, 0.054% and 0.205%. Every amplitude moves by under 0.3%. The low and mid decks pass the test at the committed settings. The high deck does not: f_high rises by about 0.15 GHz for each factor of three in reltol (runs a, b and d) and shows no sign of converging, and at reltol=3e-6 (run e) the transient aborted at 1.3 fs with "Timestep too small" on node vtune. With method=trap (runs f and g) the high deck reads 65.849 GHz, and halving its step limit raises that by 0.167%, so the trapezoidal rule does not meet the test either. Every change that refines the run raises f_high, so the committed figure is the low side of the error and band_high (at least 63.0 GHz) is judged pessimistically.

| Run | Step up overshoot (%) | Step up settling (ns) | Step down overshoot (%) | Step down settling (ns) |
|---|---|---|---|---|
| a | 0 | 1.025 | 3.33 | 0.565 |
| b | 0 | 1.025 | 4.82 | 0.557 |
| c | 0 | 1.023 | 4.76 | 0.557 |
| d | | | 6.15 | 0.550 |
| f | | | 2.81 | 0.566 |
| g | | | 3.87 | 0.560 |

The step up (run a) takes the tank from 624 to 1064 mV differential and the step down from 1061 to 615 mV. The step down's small dip under its new value grows as the run is refined, which is the same sensitivity as f_high's, because it starts from the Vtune = vcc point.

## Figures of the committed decks

Run h repeats run a with the committed decks. Its readings equal run a's to the last digit, and only the step figures moved, because the runs now end once Vtune is within 50 mV of its new value.

| Figure | tt (run h) | ss_cold |
|---|---|---|
| f_low_ghz | 56.912 | 56.352 |
| f_mid_ghz | 61.527 | 63.140 |
| f_high_ghz | 65.870 | 65.218 |
| amp_min_mv | 425.63 | 209.74 |
| idd_ma | 16.589 | 11.065 |
| iref_margin_v | 0.4872 | 0.3132 |
| vce_max_v | 1.5585 | 1.3967 |
| strip_vss_max_v | 1.7780 | 1.5727 |
| strip_vtune_max_v | 1.5130 | 1.3076 |
| step_up_overshoot_pct, step_up_settle_ns | 0, 1.010 | 0, 0.828 |
| step_down_overshoot_pct, step_down_settle_ns | 3.41, 0.565 | 24.35, 1.318 |

At ss_cold the tank reads its points 6 to 7 ns after the start pulse, and the step down (vcc to 0) drains the tank from 917 to about 245 mV before the pair refills it to 324 mV, a dip of 24% under the new value. The decks cost 324.5, 328.8 and 493.9 CPU seconds there (low, mid, high), 19.1 minutes in all.

The commands were `make netlists rtl`, then `signoff sim signoff/teklo.toml tune --corner tt --out build/tune_tt` with TEKLO_TUNE_JOBS=2 for run a, TEKLO_TUNE_RELTOL=3e-5 or TEKLO_TUNE_STEP=0.045p with TEKLO_TUNE_JOBS=1 for runs b and c, `python3 tools/teklo_wave.py tune --run --points high` with TEKLO_TUNE_RELTOL, TEKLO_TUNE_METHOD or TEKLO_TUNE_STEP set, in the header and netlist of run a, for runs d to g, and `signoff sim signoff/teklo.toml tune --corner ss_cold` with TEKLO_TUNE_JOBS=1.

## Other benches

| Bench, corner | Figures |
|---|---|
| stuck, tt | stuck_ok = 1 (osc_ok at most 0.37 mV before the power-down), held_det_v = 0.899, restart_ref_v = 0.471, restart_osc_ok_max_v = 1.20, restart_ready_max_v = 1.20, restart_ok = 0 |
| stuck, ff_hot | stuck_ok = 1, held_det_v = 1.019, restart_ref_v = 0.721, restart_osc_ok_max_v = 1.32, restart_ready_max_v = 1.32, restart_ok = 0 |
| stuck, tt and ff_hot, hold node charged to 0.6 V | restart_ok = 0 at tt (osc_ok 1.20 V, ready stayed low), restart_ok = 1 at ff_hot, where 0.6 V lies under the reference (0.721 V) |
| pn, tt | pn_1mhz_dbc = -92.59, f0 59.59 GHz, loaded Q 6.11, noise factor 6.21, tank peak 765 mV |
| pn, ss_hot | pn_1mhz_dbc = -82.05, f0 60.76 GHz, loaded Q 6.38, noise factor 4.32, tank peak 221 mV |
| pn, ss_cold | pn_1mhz_dbc = -92.61, f0 63.68 GHz, loaded Q 9.91, noise factor 7.99, tank peak 661 mV |
| pn, ff_cold | pn_1mhz_dbc = -94.12, f0 58.22 GHz, loaded Q 6.06, noise factor 8.33, tank peak 897 mV |
| pn, ff_hot | pn_1mhz_dbc = -91.59, f0 57.99 GHz, loaded Q 5.72, noise factor 6.14, tank peak 769 mV |

The pn figures are Leeson estimates. At ss_hot the tank is still growing at the end of the 3 ns transient that gives the signal power, because the pair barely exceeds the loss there, so its estimate is pessimistic.

## Cost per simulated nanosecond at tt

| Bench | Run | Simulated (ns) | CPU (s) | CPU per ns (s) |
|---|---|---|---|---|
| tune_low | a | 11.0 | 428.2 | 38.9 |
| tune_mid | a | 6.0 | 181.9 | 30.3 |
| tune_high | a | 12.5 | 434.7 | 34.8 |
| tune_low | b (reltol=3e-5) | 8.5 | 377.4 | 44.4 |
| tune_high | b (reltol=3e-5) | 9.5 | 504.1 | 53.1 |
| tune_low | h | 8.5 | 347.3 | 40.9 |
| tune_mid | h | 6.0 | 190.0 | 31.7 |
| tune_high | h | 9.5 | 422.9 | 44.5 |
| wake | 2026-12-23 (reltol=1e-2, ready at 38.49 ns, wakeup_ns = 5.157) | 45.5 | 507 | 11.1 |
| stuck | 2026-12-23 | 470 | 191 | 0.41 |
| pn | 2026-12-23 | 3 of transient, with op, ac and noise | 120 | |

The first 2 ns of each tune deck (before the start pulse) run at the 0.13 ps step limit and cost about 15,500 steps. The oscillating part costs about 40 s per ns at reltol=1e-4.

## CI budget

signoff runs each bench at each corner as one job, from a pool of as many jobs as `-j` allows (by default the cores it may use), and starts them in the order of the benches in signoff/teklo.toml. A job gets no core count, so the tune command runs its three decks at once (TEKLO_TUNE_JOBS, 3 by default) and takes three cores for the time it runs. The configuration lists tune, wake, stuck and pn first, so the long jobs start first and the short ones fill the end of the run. The budget below is built from the CPU per simulated ns above and, for the other corners, from the ratio of each corner to tt in the CI run of 2026-12-23 (runs/2026-12-23-ci) or, for tune at ss_cold, from its own run.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | Five corners (CPU min) |
|---|---|---|---|---|---|---|
| tune (three decks) | 16.0 | 11.2 | 19.1 | 21.0 | 16.3 | 84 |
| wake | 8.5 | 6.8 | 9.5 | 10.5 | 6.9 | 42 |
| stuck | 3.2 | 3.5 | 3.3 | 2.8 | 3.0 | 16 |
| pn | 2.0 | 0.7 | 2.1 | 2.5 | 1.8 | 9 |
| gneg with 30 mismatch samples | 1.7 | 0.1 | 0.1 | 0.1 | 0.1 | 2 |
| pd | | | | | 0.2 | 0.2 |
| make test | | | | | | 1 |
| All | | | | | | 154 |

The tune figure at tt is run h, and at ss_hot, ff_cold and ff_hot it is tt scaled by the old tune deck's corner ratio (0.70, 1.31 and 1.02). CI therefore costs about 154 CPU minutes, under the 180 of the budget. On eight cores the run cannot end before 154/8, about 19 minutes, and its longest single process is the wake run at ff_cold (10.5 minutes), so CI should take about 21 minutes, under 30. On two cores it should take about 80 minutes, under 100. The wake bench still sets the longest process, because it must run to ready plus 5 ns (about 45 ns), while no tune deck should last more than about 9 CPU minutes (the high deck at ff_cold).

With the amplitude loop the pair's bias ramps over about 5 ns from the enable, which adds about 3 ns of oscillation before each tuning point can be read, or about 2 CPU minutes a deck and 30 minutes over the five corners. That would bring CI to about 185 CPU minutes, just over the limit, and on eight cores to about 25 minutes. The cheapest saving left is the first 2 ns of each tune deck, which run at the 0.13 ps step limit before anything moves (about 15,500 steps, a sixth of a deck), and which a shorter wait before the start pulse would cut once the loop's ramp sets the start.
