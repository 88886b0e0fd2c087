# CI run of 2026-12-23

`bash .ci/run` in a clean clone of commit d699471, with an empty environment apart from PATH and PDK_ROOT, on this machine's eight cores. table.md and values.csv are copied unchanged from build/signoff/teklo/spec/. printed.csv holds the lines that the tune and wake runs printed (run.log and post.log of each corner), because the table leaves a row blank where one corner gave no figure. ci-time.txt holds the time of the whole run, its verdict line and its last line. ci-time-2cores.txt holds the same for a second `bash .ci/run`, in a clean clone of commit 57c1c05 under `taskset -c 0,1` (two cores), whose values.csv was equal to this one. The tune figures are those of runs/2026-12-22-ci to the last digit, because the tune deck did not change.

Each bench's time per corner, from the time stamps of its run folder (eight single-thread runs shared the eight cores):

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tune (s) | 430 | 303 | 398 | 563 | 437 |
| wake (s) | 475 | 407 | 567 | 630 | 412 |
| stuck (s) | 139 | 154 | 146 | 123 | 133 |
| pn (s) | 183 | 48 | 182 | 199 | 150 |
| gneg (s) | 3 | 4 | 4 | 4 | 5 |
| pd (s) | | | | | 13 |

The 30 mismatch samples of gneg took 97 s in all. make test took under a minute.
