# Whole sign-off with the amplitude loop closed, 2026-12-23

This is `signoff run signoff/teklo.toml` (then teklo_varactors, teklo_pair and teklo_bias) in the project folder at commit ee1419d plus its uncommitted design notes, on eight cores, with the amplitude loop closed (spice/teklo.sp fed the detector's hold node to the bias cell's det input). It took 1858 s for the spec group. table.md and values.csv are the ones signoff wrote for teklo.toml, tune.txt holds the figures each tune command printed, and wake.txt the wake figures.

The loop broke rows that the fixed bias met:

- wake did not settle at tt and ff_hot (the post script found the amplitude 10 to 12% under its last 20 cycles at 42 to 43 ns), and wakeup read 43.8 ns at ss_cold and 40.5 ns at ff_cold against 30 ns, so wakeup, function_tt and function gave no figure or missed.
- tune at Vtune = 0 squegged at ff_cold and ff_hot: at ff_cold the tank had fallen back to 0.6 mV differential at 29 ns after reaching its swing, and both decks ended at their 30 ns limit unsettled, so every tune row at the fast corners gave no figure.
- After the vcc-to-0 step at ss_cold the amplitude dipped 79% under its new value.

At tt, ss_hot and ss_cold tune read f_low 56.85, 57.90 and 57.29 GHz, f_high 66.24, 66.21 and 65.72 GHz, amp_min 643, 294 and 497 mV, vce_max 1.81, 1.50 and 1.64 V and a strip peak of 1.98, 1.68 and 1.78 V, so the loop held neither peak. The macro therefore runs with the loop open (the bias cell's det input on vss) until the loop is stable. The gneg, pd, stuck and pn figures do not depend on the loop, and CI repeats them.
