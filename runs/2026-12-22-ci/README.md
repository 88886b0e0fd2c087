# CI run of 2026-12-22

These files are generated, not written by hand. table.md and values.csv are copied unchanged from build/signoff/teklo/spec/ after `bash .ci/run` in a clean clone of commit a1d9509 on eight cores, and ci-time.txt holds the last lines of its log: the wall time, the CPU time of the whole run and the verdict (SIGNOFF FAIL, because function_tt was missed and was not yet in signoff/pending).
