# CI run of 2026-12-23 on the extracted core

`bash .ci/run` in a clean clone of commit b10649c, with an empty environment apart from PATH and PDK_ROOT, on this machine's eight cores. It passed (exit status 0). make test passed, `signoff run` gave SIGNOFF OPEN for teklo and teklo_bias, with every failed row in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. table.md and values.csv are copied unchanged from build/signoff/teklo/spec/, and ci-time.txt holds the verdict lines, the wall time and the CPU time that CI printed.

The design is that of commit f03dc1e: the varactor array, pair and bias drawn and extracted (the varactors and bias folded by layout/fold.py), the follower, detector and comparator on their schematics, the amplitude loop open and the pair on its 10 Ohm tail. The figures of the tune and gneg runs equal those of the stopped CI of runs/2026-12-23-core to the last digit.

The run took 2734 s (45.6 minutes) and 290 CPU minutes, against the budget of 30 minutes on eight cores and 180 CPU minutes. Another simulation job of up to two cores shared the machine during part of the run, so the wall time reads long by an unknown part. The wake runs (ready 38.5 to 48.6 ns after the enable, the one at ff_cold over 15 CPU minutes) and the three tune decks of each corner set the cost.

A second `bash .ci/run`, in a clean clone of commit b75f0a9 (which changed only documents, run records and the open rows' text since b10649c) with nothing else running on the machine, passed with the same four verdicts in 1898 s (31.6 minutes) and 219 CPU minutes (ci-time.txt). Both runs are over the budget.
