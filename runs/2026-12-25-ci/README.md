# CI run of 2026-12-25, tune decks at 0.01 ps (failed)

`bash .ci/run` in a clean clone of commit 75048a6, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 12:48. make test passed (136 tests). `signoff run signoff/teklo.toml` then reported ERROR at spec after 4786 s, 15 of 26 items passed:

- The tune command ran its three decks at each of the five corners beside the wake, gneg, model and other benches, about 18 processes on eight cores, and signoff stopped it at its 60 minute time-out at ss_hot, ss_cold, ff_cold and ff_hot, where the low and high decks (about 28 CPU minutes each at 0.01 ps) had not ended. So band_low, band_high, amplitude, loop_settling, iref_headroom, collector_peak and varactor_peak had no value there. At tt the command ended: f_low 56.9819, f_mid 61.2748 and f_high 65.6500 GHz, amp_min 614.24 mV, idd 22.1423 mA, iref margin 0.5039 V, vce peak 1.8247 V, strip peak 1.9902 V, step settling 1.000 ns and overshoot 0.01%.
- gneg at ss_hot lost the operating point of its second Vtune point (singular nodes at the bias's dummy npn13G2 and in the drawn bias's rppd divider, then "Transient op failed"), so gneg_low, gneg_high and gneg_sweep had no value there. At the other corners ratio_low read 3.32462 (tt), 3.32049 (ss_cold), 5.01917 (ff_cold) and 2.50096 (ff_hot).
- model_match read 3.2469, 1.1113, 3.0178, 4.3957 and 2.916% at tt, ss_hot, ss_cold, ff_cold and ff_hot against the transistors' mid point at 0.01 ps; model_amplitude, wakeup, function, pd_current, active_current (22.1423 mA at tt), comparator_trip, no_false_ready and the sequencer's rows were met.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/ of that run. Commit 5e7ed2a mends both failures: the tune bench has a 120 minute time-out (the model and step benches 90), and gneg sets rshunt=1e12, with which `signoff sim signoff/teklo.toml gneg --corner ss_hot` ran all its points (ratio_low 1.85916, ratio_high 3.01892, ratio_sweep_min 1.85916). The CI's planted faults and the other configurations were still running when this record was written.
