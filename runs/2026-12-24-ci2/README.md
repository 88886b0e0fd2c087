# CI run of 2026-12-24, second design

`bash .ci/run` in a clean clone of commit 3bcece5, with an empty environment apart from PATH, PDK_ROOT and an empty HOME, on this machine's eight cores with nothing else running. It exited with status 0: make test passed (126 tests), and `signoff run` gave SIGNOFF OPEN for teklo and teklo_bias, with every failed row and fault in signoff/pending, and SIGNOFF PASS for teklo_pair and teklo_varactors. ci-time.txt holds the verdict lines, the wall time, the CPU time and the exit status that the run printed.

table.md and values.csv are copied unchanged from build/signoff/teklo/spec/. printed.csv, verdicts.csv and areas.csv were written by `python3 tools/record_run.py runs/2026-12-24-ci2 --signoff build/signoff` in the clone.

The design is that of runs/2026-12-24-ci with the comparator whose second-stage pull-up is half its tail and whose threshold resistor is about 0.9 kOhm, the outputs bench with its row comparator_trip, and the model bench's block decks starting every npn13G2's thermal node at ambient. comparator_trip is met at every corner. Every other figure agrees with runs/2026-12-24-ci to within a few tenths of a percent, except the tune bench's mid point at ss_cold: it read 61.03 GHz at 18.71 mA at 14.5 ns after the enable, where runs/2026-12-24-ci read 60.46 GHz at 20.13 mA, so model_match at ss_cold moved from 0.68% to 1.60% (doc/design_notes.md, "Mid point at ss_cold read during a slow drift").

The run took 4451 s (74.2 minutes) and 438 CPU minutes, against the budget of 30 minutes on eight cores and 180 CPU minutes: the specification 2961 s and the planted faults 1422 s.
