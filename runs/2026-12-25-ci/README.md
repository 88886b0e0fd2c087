# CI run of 2026-12-25, tune decks at 0.01 ps (failed)

`bash .ci/run` in a clean clone of commit 75048a6, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 12:48. make test passed (136 tests). `signoff run signoff/teklo.toml` then reported ERROR at spec after 4786 s, 15 of 26 items passed:

- The tune command ran its three decks at each of the five corners beside the wake, gneg, model and other benches, about 18 processes on eight cores, and signoff stopped it at its 60 minute time-out at ss_hot, ss_cold, ff_cold and ff_hot, where the low and high decks (about 28 CPU minutes each at 0.01 ps) had not ended. So band_low, band_high, amplitude, loop_settling, iref_headroom, collector_peak and varactor_peak had no value there. At tt the command ended: f_low 56.9819, f_mid 61.2748 and f_high 65.6500 GHz, amp_min 614.24 mV, idd 22.1423 mA, iref margin 0.5039 V, vce peak 1.8247 V, strip peak 1.9902 V, step settling 1.000 ns and overshoot 0.01%.
- gneg at ss_hot lost the operating point of its second Vtune point (singular nodes at the bias's dummy npn13G2 and in the drawn bias's rppd divider, then "Transient op failed"), so gneg_low, gneg_high and gneg_sweep had no value there. At the other corners ratio_low read 3.32462 (tt), 3.32049 (ss_cold), 5.01917 (ff_cold) and 2.50096 (ff_hot).
- model_match read 3.2469, 1.1113, 3.0178, 4.3957 and 2.916% at tt, ss_hot, ss_cold, ff_cold and ff_hot against the transistors' mid point at 0.01 ps; model_amplitude, wakeup, function, pd_current, active_current (22.1423 mA at tt), comparator_trip, no_false_ready and the sequencer's rows were met.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/ of that run. Commit 5e7ed2a mends both failures: the tune bench has a 120 minute time-out (the model and step benches 90), and gneg sets rshunt=1e12, with which `signoff sim signoff/teklo.toml gneg --corner ss_hot` ran all its points (ratio_low 1.85916, ratio_high 3.01892, ratio_sweep_min 1.85916). The planted faults then took 2915 s: 3 of 4 passed, and cross_coupler_own_base stood open as its pending row says (its row gneg_low is open), so the faults check was OPEN and teklo's verdict SIGNOFF FAIL for the spec errors above. teklo_bias gave SIGNOFF OPEN (vbp_headroom 0.110631 V at ss_cold, pending) and teklo_pair SIGNOFF PASS. signoff/teklo_step.toml started at about 14:58 and was still running when this record was written.

## Tune at the four other corners

`signoff sim signoff/teklo.toml tune --corner CORNER` on commit 5e7ed2a (the decks of the CI run with the 120 minute time-out), run beside the CI. The figures are those that the tune command printed:

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) | strip peak (V) | vce peak (V) | step settling (ns) | CPU, low/mid/high (min) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 56.4114 | 61.1243 | 64.3112 | 474.37 | 16.4775 | 1.7906 | 1.6497 | 0.765 | 28.6 / 19.5 / 32.9 |
| ff_cold | 57.1169 | 61.4016 | 67.0316 | 770.95 | 28.8376 | 2.2463 | 2.0732 | 1.052 | 36.0 / 17.0 / 33.5 |
| ff_hot | 57.2558 | 60.7678 | 66.5613 | 727.78 | 30.0478 | 2.1623 | 1.9817 | 1.205 | 34.0 / 17.4 / 37.8 |

At ss_hot the command refused the low deck, whose operating point printed "Warning: singular matrix: check node q.xdut.xbias.x444.qnpn13g2#baseBP" during gmin stepping; the high and mid decks ran (31.7 and 16.8 CPU minutes). The decks now hold the thermal nodes at ambient while the operating point starts (doc/design_notes.md, "Tune bench timed out in CI").

## signoff/teklo_step.toml in the same CI

Started at about 14:58 with the line at 1.395 pH and gear. The 40, 20 and 10 fs runs had ended when this record was written (read from their waveforms with tools/teklo_wave.py measure_step); the 5 fs runs were still running, so the bench had printed no figure and the configuration had no verdict yet.

| Corner | f at 40 fs (GHz) | 20 fs | 10 fs | moves (%) | amplitude at 10 fs (mV) | vcc current at 10 fs (mA) | CPU at 10 fs (min) |
|---|---|---|---|---|---|---|---|
| ff_hot | 56.7807 | 57.1192 | 57.2449 | 0.60, 0.22 | 743.4 | 31.42 | 14.7 |
| ff, 1.08 V, 125 C | 57.1131 | 57.3888 | 57.5177 | 0.48, 0.22 | 524.1 | 24.09 | 13.6 |
