# Band of the extracted core, varactor finger width and line inductance

These are `signoff sim signoff/teklo.toml gneg --corner CORNER --samples 0` runs of 2026-12-23 in scratch copies of the project at the merge of the resized pair and bias (Nx=8 pair, 540 uA replica), with the varactor array drawn and extracted (`make folded`, six fingers a node folded into one m=6 line) and the pair, bias, follower, detector and comparator on their schematics. Each copy changed only the varactor finger width (schematic and layout script together) and lstrip in spice/teklo_line.sp. Frequencies are by AC, where the transient reads about 1% higher. The band needs the highest f_low of the five corners at most 58.0 GHz and the lowest f_high at least 63.0 GHz, so the ratio of the two must reach 63/58 = 1.086.

| Finger width (um) | lstrip (pH) | f_low tt / ss_hot / ss_cold / ff_cold / ff_hot (GHz) | f_high tt / ss_hot / ss_cold / ff_cold / ff_hot (GHz) | lowest f_high over highest f_low | ratio_sweep_min at ss_hot |
|---|---|---|---|---|---|
| 1.5 | 1.49 | 58.30 / 57.38 / 57.52 / 59.33 / 60.18 | 64.43 / 62.67 / 63.08 / 66.38 / 67.38 | 1.041 | 2.55 |
| 2.0 | 1.49 | 55.93 / 55.25 / 55.31 / 56.70 / 57.50 | 62.93 / 61.35 / 61.71 / 64.68 / 65.64 | 1.067 | 2.27 |
| 2.5 | 1.49 | 53.82 / 53.33 / 53.33 / 54.38 / 55.14 | 61.53 / 60.10 / 60.41 / 63.09 / 64.03 | 1.090 | 2.04 |
| 2.5 | 1.35 | 56.56 / 56.05 / 56.04 / 57.15 / 57.95 | 64.64 / 63.14 / 63.47 / 66.27 / 67.25 | 1.090 | 1.93 |
| 2.5 | 1.37 | 56.14 / 55.63 / – / – / 57.52 | 64.17 / 62.68 / – / – / 66.76 | 1.090 | 1.95 |

The capacitor corner moves the whole band by about 4.8% between ss_hot and ff_hot, and the extracted 1.5 um array (about a quarter less capacitance than its schematic, because the extracted lines carry pre_layout=0) leaves too little tuning to cover that spread. Of the three widths run, only 2.5 um clears 1.086. Its lower Q at Vtune = 0 (7.5 against 8.8 at tt, `signoff sim signoff/teklo_varactors.toml section`) and the lower line inductance take the least start-up ratio at ss_hot under 2.
