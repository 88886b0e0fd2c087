# CI run of 2026-12-26, mid tune deck first

`bash .ci/run` in a clean clone of commit b84dfa7, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores, started at 09:39. Nothing else ran beside it. It exited with status 0: make test passed (154 tests), and `signoff run` gave SIGNOFF OPEN for teklo, teklo_bias and teklo_step, with every failed row in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time and the CPU time that the run printed. The clone had no ../shared beside it, so signoff reported the lock check as not applicable there.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/, and step-table.md and step-values.csv from build/signoff/teklo_step/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py runs/2026-12-26-ci3 --signoff build/signoff` in the clone.

The run took 4257 s (71 minutes) and 549 CPU minutes, against 4107 s and 529 CPU minutes for runs/2026-12-26-ci2 and the budget of 30 minutes on eight cores and 180 CPU minutes. signoff printed 4129 s for the specification of teklo, 85 s for its three planted faults (all caught) and 2901 s for the specification of teklo_step, which ran beside it. The three tune decks of a corner took 34.8 to 50.6 CPU minutes (tt 36.1, ss_hot 50.6, ss_cold 39.5, ff_cold 47.3, ff_hot 34.8), the step runs 14.3 to 14.6 at 10 fs and 24.4 and 24.6 at 5 fs, the retune runs 13.0 to 16.3, and the model bench's block decks 3.4 to 4.0 a corner. With the tune bench's mid deck run first, the model bench took it at every corner without waiting (model/CORNER/command.log); the shared decks lay in build/signoff/teklo/shared-tune, outside the benches' folders.

## Figures

values.csv, step-values.csv, verdicts.csv and areas.csv are the same as in runs/2026-12-26-ci2 and runs/2026-12-26-ci, and printed.csv differs from runs/2026-12-26-ci2 only in the model bench's CPU figures.
