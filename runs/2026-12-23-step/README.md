# Time step and tolerance runs of 2026-12-23

These are `signoff sim signoff/teklo.toml BENCH --corner tt` runs on the schematic netlists of commit ed15a7e, each in a scratch copy of the project whose bench deck had one line changed: an `option` line in its .control section, or the time step of its `tran`. The figures were copied from the line that each run printed. Two to eight runs shared the eight cores at a time, so the CPU times are rough.

## tune at tt

The baseline is the deck as committed: `method=gear reltol=1e-4` from signoff/teklo.toml and a 0.13 ps step limit. Gear takes about 0.09 ps steps in oscillation there, so the step limit is not what sets the step.

| Run | Options in the deck | Step limit (ps) | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_low (mV) | amp_high (mV) | Wall (min) |
|---|---|---|---|---|---|---|---|---|
| a | none (reltol=1e-4) | 0.13 | 56.922 | 60.809 | 65.896 | 439.2 | 626.8 | 6.5 |
| e | none (reltol=1e-4) | 0.065 | 56.956 | 60.822 | 65.947 | 438.7 | 627.2 | 9.7 |
| h | reltol=3e-5 | 0.13 | 56.932 | 60.830 | 66.053 | 438.8 | 628.1 | 8.2 |
| b | reltol=3e-3 | 0.13 | 56.920 | 60.729 | 65.470 | 440.2 | 627.4 | 4.5 |
| c | reltol=3e-3 | 0.25 | 56.792 | 60.606 | 65.343 | 442.8 | 621.3 | 2.8 |
| d | reltol=3e-3 | 0.065 | 56.740 | 60.777 | 65.972 | 473.7 | 641.3 | 8.4 |
| f | reltol=1e-3 method=trap | 0.25 | 56.908 | 60.737 | 65.499 | 443.2 | 622.5 | 2.6 |
| g | reltol=1e-3 method=trap | 0.125 | 56.950 | 60.780 | 65.571 | 440.2 | 623.0 | 4.6 |

Halving the step limit at reltol=1e-4 moved f_high by 0.08% (a to e), but tightening reltol to 3e-5 moved it by 0.24% (a to h), so the committed tune deck is not yet converged to the 0.1% that the model row needs at the high end. Every looser setting moved f_high by 0.4% to 0.8%, and run d wandered at the low end (the amplitude there still moved by 10% between windows of 20 cycles). The tune deck keeps its tolerance. In runs a, e and h the frequency at Vtune = vcc/2 was still rising at the end of its 2.5 ns step (57.2, 58.3, 59.9 and 60.9 GHz in successive windows of 20 cycles about 0.7 ns apart), because the varactor array charges through the 1 kOhm vtune source, so f_mid is not a settled reading, and f_high still crept by about 0.1% over its last 0.6 ns.

## wake at tt

The first five runs stopped at 8 ns (6 ns after the enable), so their wakeup_ns is taken against the amplitude of that short record and only compares the settings with one another.

| Run | Options in the deck | Run to | wakeup_ns | ready | Mean step in oscillation (ps) | Wall (min) |
|---|---|---|---|---|---|---|
| 0 | none (reltol=1e-4) | 8 ns | 4.946 | | 0.082 | 2.8 |
| a | reltol=1e-3 | 8 ns | 4.956 | | 0.185 | 1.6 |
| f | reltol=3e-3 | 8 ns | 4.950 | | 0.287 | 1.4 |
| h | reltol=1e-2 | 8 ns | 4.943 | | 0.442 | 1.0 |
| full, 3e-3 | reltol=3e-3 | ready + 5 ns | 5.163 | 1 (38.49 ns after the enable) | | 10.7 |
| full, 1e-2 | reltol=1e-2 | ready + 5 ns | 5.157 | 1 (38.49 ns) | | 6.5 |
| full, 1e-2, ss_hot | reltol=1e-2 | ready + 5 ns | 8.722 | 1 (48.58 ns) | | 6.5 |

The CI run of 2026-12-22 (runs/2026-12-22-ci, reltol=1e-4) read 5.19 ns at tt and 8.67 ns at ss_hot. The amplitude in the 7.5 to 8 ns window was 486, 489, 491 and 490 mV for reltol 1e-4, 1e-3, 3e-3 and 1e-2. benches/wake.sp now sets reltol=1e-2 for its own run.

## stuck and pn at tt

stuck took 2.0 min with its 2 ps step limit and 2.0 min with 20 ps (osc_ok at most 0.37 mV, stuck_ok = 1 in both), because its steps are set by the clock edges and the bias, not by the limit. It keeps its deck. pn took 2.2 min and stopped at its .noise analysis ("no such plot named noise1").
