# CI run of 2026-12-26, shared mid deck and decks one at a time

`bash .ci/run` in a clean clone of commit 9e7b1eb, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 08:25. Nothing else ran beside it. It exited with status 0: make test passed (154 tests), and `signoff run` gave SIGNOFF OPEN for teklo, teklo_bias and teklo_step, with every failed row in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time and the CPU time that the run printed. The clone had no ../shared beside it, so signoff reported the lock check as not applicable there.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/, and step-table.md and step-values.csv from build/signoff/teklo_step/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py` from the clone's build/signoff: verdicts.csv and areas.csv by the tool of commit 9e7b1eb in the clone, and printed.csv by the tool of commit 1297318, which left out the folder of shared tune decks (in commit 9e7b1eb that folder lay beside the benches' folders, and the tool of 9e7b1eb listed those decks' figures a second time, under their keys; the folder now lies outside the benches' folders).

The run took 4107 s (68.5 minutes) and 529 CPU minutes, against 6984 s and 903 CPU minutes for the same circuits in runs/2026-12-26-ci, and against the budget of 30 minutes on eight cores and 180 CPU minutes. signoff printed 3983 s for the specification of teklo, 80 s for its three planted faults (all caught) and 2770 s for the specification of teklo_step, which ran beside it. With the decks of a bench run one after another, the three tune decks of a corner took 34 to 49 CPU minutes (tt 34.8, ss_hot 48.7, ss_cold 37.9, ff_cold 45.5, ff_hot 33.9), against 53 to 77 when run at once, the step runs 13.4 and 13.5 CPU minutes at 10 fs and 24.1 and 24.6 at 5 fs (about 22 and 37 before), and the retune runs 12.4 to 15.8 (16.3 to 21.4). The model bench ran no tune deck of its own: at each corner it took the tune bench's mid deck, after waiting for it at three corners (model/CORNER/command.log), and its block decks took 3.3 to 4.1 CPU minutes a corner.

## Figures

values.csv and step-values.csv hold the same figures as runs/2026-12-26-ci, row for row and to the last digit printed, and printed.csv differs from that run's only in the model bench's CPU figures: the model's comparison reads the same mid deck as before, now run once. The step configuration no longer runs 20 fs, so its halving and band_low come from 10 and 5 fs as before (0.1107% and 57.5184 GHz at ff_hot, 0.134% and 57.7262 GHz at fast transistors, 1.08 V and 125 C).

The quiet bench now runs to 45 ns with a 0.1 ns step limit. In its 150 runs (30 samples at each corner, read from build/signoff/teklo/spec/quiet/*/run.log in the clone) osc_ok and ready stayed low in all: osc_ok peaked at 0.3 to 0.5 mV at four corners and 25.7 mV at ff_hot, ready at 0.50 mV or less, and det - ref at 2.90 mV (ss_cold) to 5.05 mV (ff_hot) at most.
