# Quiet bench under mismatch, 2026-12-26

benches/quiet.sp: the whole macro on the schematic netlists, pd falling at 2 ns, the
tank held still by 15 Ohm across the open end, vtune at vcc/2 through 1 kOhm, the
outputs on the mixer model, iref from the kit pMOS mirror and a 100 MHz clock, run to
40 ns. Each run is one fixed-seed mismatch sample (seeds 1 to 30) with the kit's
mismatch models on every device. The row no_false_ready_mismatch of
signoff/teklo.toml takes quiet_ok = 1 when osc_ok and ready stay under vddd/2 from the
enable to the end. Command, one corner at a time:

    signoff sim signoff/teklo.toml quiet --corner CORNER --samples 30 -j 6 --out build/dev-quiet6-CORNER

The CSV files are the values.csv that each command wrote (row, sample, figure).

| Qualifier | Corner | Samples that held osc_ok and ready low | osc_ok peak (V) | det - ref at 40 ns (mV) | File |
|---|---|---|---|---|---|
| former (commit 5b5a476) | ff_hot | 14 of 30 | 0.0011 to 1.316 | -7.01 to 12.27 | before-ff_hot-values.csv |
| intermediate, 1:2 tail mirror and a 2 um by 0.5 um M9 | ff_hot | 2 of 30 | 0.443 to 1.267 | -4.94 to 4.97 | not kept |
| this commit | tt | 30 of 30 | 0.00034 to 0.00039 | -3.70 to 3.75 | after-tt-values.csv |
| this commit | ss_hot | 30 of 30 | 0.00028 to 0.00031 | -4.96 to 4.91 | after-ss_hot-values.csv |
| this commit | ss_cold | 30 of 30 | 0.00029 to 0.00037 | -2.90 to 2.90 | after-ss_cold-values.csv |
| this commit | ff_cold | 30 of 30 | 0.00048 to 0.00055 | -2.86 to 2.95 | after-ff_cold-values.csv |
| this commit | ff_hot | 30 of 30 | 0.0072 to 0.0257 | -4.94 to 4.97 | after-ff_hot-values.csv |

Ready stayed under 0.6 mV in every run, so the failures above are osc_ok alone, which the
sequencer's two-sample qualification did not turn into ready within the 40 ns. The
former qualifier was run at ff_hot only; the intermediate one's run folder was deleted
before it was copied, and its figures are typed from the command's printed summary.
One sample of the first run on the new cells stopped at 0.05 ps with a singular node in
the drawn bias's rppd divider; the bench has set option rshunt=1e12 since, so the former
qualifier's run above was made without it (doc/design_notes.md, "Qualifier read a still
tank as running under mismatch").
