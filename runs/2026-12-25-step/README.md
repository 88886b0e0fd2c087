# Frequency against the time step on the extracted core, 2026-12-25

Scratch runs made while finding why the transient frequency of the extracted core depends on the time step limit. Each deck held the conditions of benches/step.sp, written before that bench: the macro's blocks with the bias on from the operating point and no sequencer, vcc at the corner's supply through the bench rail, 100 uA into iref from the bench mirror, vtune through 1 kOhm, 40 fF and 1 kOhm on each output, the varactor array, pair and bias as extracted and folded (the netlist of a `signoff sim` of tune at ff_hot on commit 25c4753), and the line at 1.36 pH. The tank was started by the tune decks' pulse train and latch from 0.05 ns, the run went to 3 ns, and frequency, amplitude (half the peak-to-peak of outp - outn) and the vcc pin current were read from 2 to 3 ns. reltol=1e-4. The decks and waveforms were kept under /tmp only.

## ff_hot, Vtune = 0, against the step limit

| Step limit (ps) | 0.08 | 0.04 | 0.02 | 0.01 |
|---|---|---|---|---|
| trap, f (GHz) | 57.4426 | 57.7145 | 58.0652 | 58.1729 |
| trap, amplitude (mV) | 765.0 | 753.8 | 737.3 | 732.5 |
| trap, vcc current (mA) | 34.05 | 33.02 | 31.53 | 31.09 |
| gear, f (GHz) | 57.3801 | | 57.9773 | |
| CPU (s), trap | 109 | 198 | 400 | 730 |

At the 0.13 ps limit with trtol=1 and 0.3 (gear and trap) the frequency read 57.25 to 57.32 GHz: the truncation-error control does not see the error, so only the limit removes it. `.options klu` read 57.4423 GHz at 0.08 ps with trap, the same waveform, in 100 s against 109 s.

## What in the core needs the step

Each variant at 0.08 and 0.04 ps, trap:

| Variant | f at 0.08 ps (GHz) | f at 0.04 ps (GHz) | Move (%) | Amplitude (mV) |
|---|---|---|---|---|
| as extracted | 57.4426 | 57.7145 | 0.47 | 765 |
| varactor junction areas spread evenly (as=ps=0 on every line) | 57.4430 | 57.7160 | 0.48 | 765 |
| varactor array without its strip-to-strip coupling capacitors | 57.4654 | 57.7401 | 0.48 | 765 |
| varactor lines with pre_layout=1 | 52.9517 | 52.9543 | 0.005 | 656 |
| pre_layout=1 and the line at 1.12 pH | 58.4472 | 58.4502 | 0.005 | 518 |
| as extracted, with 250 Ohm across the open end | 58.0383 | 58.0431 | 0.008 | 626 |

The varactor array alone, driven with 0.5 V a side at 58 GHz from ideal sources, drew a fundamental current of 78.336 mA at 0.08 ps and 78.320 mA at 0.01 ps (0.02%). pre_layout=1 raises the capacitance of a six-finger line by about 42% (26.1 against 37.3 fF at 2 V, AC at 1 GHz), which lowers both the frequency and the swing. With the extracted view unchanged and the swing lowered by a resistor, the step no longer matters; with pre_layout=1 and the line shortened to bring the frequency back, it does not matter either. The step is needed by the large swing of the fast corners, not by an element of the extracted varactor view, so nothing in the view was removed.

## Band edges at 0.01 ps, gear, line at 1.36 pH

| Corner | Vtune | f (GHz) | amplitude (mV) | vcc current (mA) |
|---|---|---|---|---|
| ff_low_hot (ff, 1.08 V, 125 C, best-case passives and HBTs) | 0 | 58.3204 | 522.1 | 24.20 |
| ff_hot | 0 | 58.0998 | 736.7 | 31.42 |
| tt | 0 | 57.7707 | 614.9 | 23.80 |
| ff_cold | 0 | 57.8050 | 800.7 | 31.45 |
| ss_hot | vcc | 64.1141 | 473.5 | 17.24 |
| ss_cold | vcc | 65.1068 | 548.7 | 15.16 |
| ss_best_hot (ss, 1.08 V, 125 C, best-case passives, worst-case HBTs) | vcc | 65.9561 | 479.4 | 17.90 |
| tt | vcc | 66.4603 | 673.5 | 19.88 |

Each run took 600 to 660 CPU seconds. The highest f_low (58.32 GHz) and the lowest f_high (64.11 GHz) set the line: f scales about as lstrip^-0.5 (1.29 to 1.36 pH moved f_low at ff_hot by -2.7%, runs/2026-12-24-tune), so 1.395 pH puts them near 57.6 and 63.3 GHz, about 0.6% inside each limit. A run at slow transistors, 1.32 V and 125 C with the line at 1.395 pH stopped at its operating point ("Timestep too small; initial timepoint" in the pair's npn13G2) and gave no figure.

## The step bench with gear, line at 1.36 pH

`signoff run signoff/teklo_step.toml -j 1` in a worktree of commit 25c4753 with benches/step.sp, benches/teklo_running.sp, tools/teklo_wave.py and the configuration of this change, the line still at 1.36 pH, gear (the configuration's method) and `.options klu` in the deck. At fast transistors, 1.08 V and 125 C:

| Step limit (fs) | 40 | 20 | 10 | 5 |
|---|---|---|---|---|
| f (GHz) | 57.8733 | 58.1413 | 58.2665 | 58.3399 |
| amplitude (mV) | 535.7 | 523.6 | 519.5 | 512.1 |
| vcc current (mA) | 25.70 | 24.68 | 24.19 | 23.77 |
| CPU (s) | 205 | 359 | 614 | 1136 |

Each halving moved the frequency by 0.46, 0.22 and 0.13%, so gear converges to first order here and no limit down to 5 fs meets the 0.1% rule. band_low is missed at every limit. The 5 fs run ended normally but printed "Warning: singular matrix: check node vtune", which the bench refuses, so the figures above were read from the four waveforms with tools/teklo_wave.py (measure_step and halving) by hand. The run at ff_hot was stopped before it ended, when the decks moved to Sparse (`.options klu` printed singular-matrix warnings that Sparse does not).

## The step bench with trap, line at 1.395 pH

`signoff sim signoff/teklo_step.toml step --corner CORNER` with `option method=trap` in benches/step.sp, the machine shared with other runs. The 5 fs runs were stopped before they ended, to free the machine for CI.

| Corner | f at 40 fs (GHz) | 20 fs | 10 fs | moves (%) | CPU at 10 fs (min) |
|---|---|---|---|---|---|
| ff_hot | 56.8574 | 57.2033 | 57.3658 | 0.61, 0.28 | 16.6 |
| fast transistors, 1.08 V, 125 C | 57.1835 | 57.4583 | 57.5683 | 0.48, 0.19 | 15.7 |

Trap converges no faster than gear here and costs about 60% more CPU a step (10.2 CPU minutes at 10 fs with gear), so the benches keep gear.
