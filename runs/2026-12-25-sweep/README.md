# Frequency against the time step with trap and gear, 2026-12-25

Runs of the halving-test deck benches/step.sp as signoff wrote it in the CI of commit 75048a6 (build/signoff/teklo_step/spec/step/CORNER/10fs/run.sp of that clean clone: the extracted core with the line at 1.395 pH, the bias on from the operating point, one start pulse at 0.1 ns, Vtune = 0, reltol=1e-4, run to 3 ns), with only `.param step_limit` changed and, for trap, an `option method=trap` line added before the transient. Each ran alone in ngspice 45 with one thread, at most eight at once on the eight cores. Frequency, amplitude (half the peak-to-peak of outp - outn) and the vcc pin current are read from 2 to 3 ns by `measure_step` of tools/teklo_wave.py. The decks and waveforms were kept under /tmp only. The 40, 20 and 10 fs gear figures are those of that CI run (its teklo_step record), and the 20 fs trap figure comes from a run of the same deck with the same netlist made earlier on 2026-12-25 under /tmp.

## ff_hot

| Limit (fs) | 40 | 20 | 10 | 5 | 2.5 |
|---|---|---|---|---|---|
| gear, f (GHz) | 56.7807 | 57.1192 | 57.2449 | 57.3469 | 57.4652 |
| gear, move on halving (%) | | 0.596 | 0.220 | 0.178 | 0.206 |
| gear, amplitude (mV) | 766.4 | 750.2 | 743.4 | 730.6 | 716.6 |
| gear, vcc current (mA) | 33.33 | 31.98 | 31.42 | 30.86 | 30.15 |
| gear, CPU (s) | 251 | 486 | 879 | 1212 | 2261 |
| trap, f (GHz) | | 57.2033 | 57.3658 | 57.4064 | |
| trap, move on halving (%) | | | 0.284 | 0.071 | |
| trap, amplitude (mV) | | 744.7 | 736.0 | 725.8 | |
| trap, vcc current (mA) | | 31.60 | 30.87 | 30.56 | |
| trap, CPU (s) | | | 715 | 1202 | |

## ff_low_hot (fast transistors, best-case passives and HBTs, 1.08 V, 125 C)

| Limit (fs) | 40 | 20 | 10 | 5 | 2.5 |
|---|---|---|---|---|---|
| gear, f (GHz) | 57.1131 | 57.3888 | 57.5177 | 57.5923 | 57.6657 |
| gear, move on halving (%) | | 0.483 | 0.225 | 0.130 | 0.128 |
| gear, amplitude (mV) | 541.4 | 528.6 | 524.1 | 516.5 | 507.4 |
| gear, CPU (s) | 237 | 462 | 817 | 1163 | 2177 |
| trap, f (GHz) | | 57.4583 | 57.5683 | 57.6332 | |
| trap, move on halving (%) | | | 0.191 | 0.113 | |
| trap, amplitude (mV) | | 524.7 | 521.7 | 513.6 | |
| trap, CPU (s) | | 365 | 668 | 1158 | |

The trap rows of this corner, and the trap rows of ff_hot repeated to the fourth digit, come from `signoff run signoff/teklo_step.toml` of the working tree after the step deck took trap (build/dev-step, 2026-12-25), on the same netlists.

## What the runs show

With trap the frequency's move on halving falls by a factor of four from 20 to 5 fs at ff_hot, as for a second-order method, and the halving of 10 fs moves it by 0.071%, under the 0.1% rule; at ff_low_hot it falls only from 0.191 to 0.113%, over the rule. With gear the move stays near 0.2% down to 2.5 fs, and the 2.5 fs figure lies 0.10% above trap's 5 fs figure, so the two methods do not yet agree on a limit. The amplitude falls by 0.9 to 2.1% at each halving with either method down to the finest step, and the vcc current by 1.0 to 4.1%, without the moves shrinking. The frequency follows the swing. So the frequency is known to about 0.1 to 0.2% at these steps, and the amplitude is not converged in the step.

## What does not cause it

Variants of the same deck at 40 and 20 fs with gear at ff_hot (scratch copies of the kit's model files under /tmp, 2026-12-25), each against 56.7807 and 57.1192 GHz as extracted (a move of 0.596%):

| Variant | f at 40 fs (GHz) | f at 20 fs (GHz) | Move (%) |
|---|---|---|---|
| varactors without the NQS model (swnqs = 0 in the RF model card) | 56.8355 (trap) | 57.1863 (trap) | 0.62 |
| varactors without gate resistance (rshg = rgo = 0) | 56.7856 (trap) | 57.1433 (trap) | 0.63 |
| varactor charge length at its pre_layout=1 value (dlq) | 54.6762 (trap) | 54.8652 (trap) | 0.35 |
| varactor overlap length at its pre_layout=1 value (lov) | 54.3960 (trap) | 54.5741 (trap) | 0.33 |
| varactor fringe capacitance at its pre_layout=1 value (cfrw) | 56.1316 (trap) | 56.4433 (trap) | 0.55 |
| varactor lines with pre_layout=1 (all three, 710 mV) | 52.2493 (trap) | 52.2200 (trap) | -0.06 |
| npn13G2 without self-heating (selft = 0) | 56.8029 | 57.1519 | 0.61 |
| npn13G2 without quasi-saturation (rci = qco = 0) | 56.6411 | 56.9340 | 0.52 |
| chgtol = 1e-17 (against 1e-14), gear at 40 fs | 56.7807 | | |
| trtol = 1, gear at 40 fs | 56.7807 | | |

The rows marked trap were run with trap against trap's 56.857 and 57.203 GHz as extracted (0.61%). Each pre_layout parameter adds capacitance and lowers the frequency and the swing, and the move shrinks with them, as with the resistor across the open end in runs/2026-12-25-step. The varactor array alone, driven with 0.9 V a side at 58 GHz from ideal sources, drew a fundamental current of 139.205 mA at 40 fs and 139.198 mA at 10 fs with gear (0.005%). Tightening chgtol or trtol left the waveform unchanged to the fourth digit, so the truncation-error control does not see the error. The cause was not found.
