# CI run of 2026-12-24

`bash .ci/run` in a clean clone of commit 26ac317, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores with nothing else running. make test passed (114 tests), and `signoff run` gave SIGNOFF OPEN for teklo and teklo_bias, with every failed row and fault in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time and the CPU time that CI printed; the exit status was not captured, because the run was started in the background.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py runs/2026-12-24-ci --signoff build/signoff` in the clone: every `name = number` line that a bench printed at a corner (mismatch samples left out), each configuration's verdict, and each drawn cell's area from its LVS.

The design is that of commit 6ce978a: the varactor array, pair and bias drawn and extracted, the follower, detector and comparator on their schematics, the amplitude loop open and the pair on its 10 Ohm tail, the line at 1.36 pH. The model, sequencer, flow and fault checks run here for the first time in a complete CI.

The run took 3558 s (59.3 minutes) and 355 CPU minutes, against the budget of 30 minutes on eight cores and 180 CPU minutes: the specification 2416 s and the planted faults 1081 s. The CI run before it, on commit 2d1de80 (the same design), took 3890 s and 386 CPU minutes and failed, because two planted-fault copies drawn side by side broke each other's PCell library (doc/design_notes.md, "Fault builds broke each other's drawing"); the failed rows that its log showed read the same figures as these, and its record was not kept.

A second `bash .ci/run`, in a clean clone of commit 357a195 (which changed only documents, this record, tools/record_run.py, the plot captions and the tests since 26ac317), passed with exit status 0 and the same four verdicts in 3799 s (63.3 minutes) and 367 CPU minutes (ci-time.txt): make test 115 passed, the specification 2490 s and the planted faults 1242 s. Its values.csv equals this record's in every row, corner and value.
