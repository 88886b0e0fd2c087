# TEKLO design notes

Each entry is a failure met while building the macro, with its cause and its fix. Every figure here comes from a schematic run of 2026-12-22 or 2026-12-23. Those from a CI run name its folder under runs/ (an entry that says only "CI run" means runs/2026-12-22-ci); the others are from `signoff sim` runs of single benches, or scratch transients of the core, on the netlists of the step that the entry describes.

## Build and benches

**Leaf netlists lost their kit devices.** The first netlists of the follower, detector and comparator held "IS MISSING" lines in place of every cap_cmim, rhigh, npn13G2 and cap_cpara, and MOS lines with no nodes. The shell's PDK variable named another kit, and the Makefile took it over its own default, so xschem loaded that kit's symbol library. The Makefile now sets the kit itself and rejects a netlist that lacks a symbol.

**The bench reference could hide a power-down leak.** The bench's iref mirror first ran on its own supply at {vdd}. In power-down the opened iref pin could then be pulled to that supply, and any current from the pin into vcc would subtract from the measured supply current. The mirror now runs from the macro's vcc source, and the pd bench counts the iref pin's current as well as the vcc pin's.

## Sequencer

**$isunknown on a concatenation.** Icarus Verilog 13 returned 1 for `$isunknown` on a concatenation of known bits, so the reset test counted false unknowns. The test now compares the XOR reduction of the outputs with 1'bx.

**Icarus language gaps.** Icarus rejects foreach over an array literal and ref task ports. The testbench uses indexed loops over a declared array and output task arguments.

**Wake-up read late.** The first wake measurement took each cycle's amplitude from the raw sample peaks, which fall between time steps, so cycles near the final amplitude read outside the 10% band and the figure came late. Each peak is now refined by a parabola through the three samples around it.

## Resonator and pair

**Band far below 58 to 63 GHz.** The first core tuned only 52.1 to 54.0 GHz at tt (gneg). About 60 fF of differential load sat at the open end (follower 36 fF, pair 18 fF, detector 3.4 fF, routing), as much as the whole line's strip capacitance, and the varactors held too small a share to tune. The follower's opposite-phase sink-gate drive was cut from 97 fF to about 10 fF (follower load 36 to 20 fF), each strip node now carries six 1.5 um varactor fingers, and the loop inductance per section was lowered from 7 pH to 3.7 pH with the series resistance scaled to keep the line Q at 20. The band now reads 55.7 to 65.4 GHz at tt by AC (gneg, CI run) and 56.9 to 65.9 GHz in transient (tune, CI run).

**Varactor Q sets the loss.** The inversion sg13_lv_nmos with rfmode=1 gives a Q of only 5.0 to 5.8 at Vtune = 0 for any finger width from 0.5 to 1.5 um, and more fingers per device lower it further, because the RF model's bulk resistance grows with ng/w. With 59% of the low-end tank capacitance in varactors, the line and varactor loss at Vtune = 0 doubled (3.5 to 7.6 mS at tt). This is not fixed. It is the reason the gneg rows are unmet.

**Pair swing without a limit.** With separate 10 Ohm emitter resistors the pair ran class C until its collectors saturated, at about 0.77 V per side and a collector-emitter peak of 2.06 V at tt, against the model's 1.6 V. The emitters now share a 20 Ohm rppd tail, which sets the swing by the bias current (0.31 V per side at tt and Vtune = 0, scratch transient; collector-emitter peak 1.56 V at tt in the CI run). The swing still reaches 0.53 V per side at Vtune = vcc, where the tank loss is half.

**Weak pair at ss_hot.** The pair's conductance at ss_hot is about 0.6 of its tt value, which is more than the HBT's gm alone explains. The replica's pMOS mirror is suspected to run out of headroom at 1.08 V and 125 C. Not yet found or fixed.

**Accumulation varactor does not reach Q below 1.** The bench reads a Q of 3.2 at Vtune = 0 for the sg13_lv_pmos accumulation connection, not the value below 1 that the hand estimate gave. It stays rejected, because its capacitance does not tune (it is lower at Vtune = 0 than at vcc). The varactor bench prints both.

## Outputs

**Follower sink gate at AC ground.** With the pull-down's gate held at AC ground only the HBT drives the mixer load, and the output was 1.02 times the tank swing. Driving the sink gate from the opposite phase raised it to 1.32. The drive capacitor was later cut to 3 by 3 um to lower the end load, which leaves 303 mV at ss_cold with 0.28 V of tank drive.

**Follower pull-down short of 3.5 mA.** The 40 um sink carries 1.36 mA at its DC gate bias and 2.5 mA at peak opposite-phase drive at ss_cold, against the 3.5 mA at 50 mV of the budget. A 56 um sink meets it but adds capacitance and current for no gain in amplitude (333 mV against 335 mV at ss_cold). The smaller sink is kept, and the amplitude row judges the result.

**Comparator offset too low.** A 25 mV offset tripped near 66 mV per side at tt. It is now 32 mV, a 2.5 kOhm rhigh drop from a tail mirrored off vbn, so the offset follows the detector's falling slope at high temperature through the rhigh temperature coefficient.

**Output bench drive read high.** The AC-calibrated stand-in tank gave about 18% less swing in transient, because the follower's small-signal negative input conductance makes the AC gain read high. The outputs bench now calibrates each drive level with a short large-signal transient.

## Benches

**The sequencer image runs once an ngspice process.** The tune bench first ran three transients with `alter` between them, and the second failed with "This VVP simulation has already run and can not be reused". The three tuning points now follow one another in a single transient, with Vtune stepped through its 1 kOhm source.

**Bias held off at the operating point.** The sequencer's Icarus image sees no input event at the operating point, so bias_en stayed low and the tune bench measured 7 nA. The bench now releases rst_n 20 ps into the run.

**The wake latch chattered.** The bench latch that stops the start pulses was a current source switched off at exactly 1 V, so the node sat on the threshold and the time step collapsed. Its charge current now fades as (1 - v(lat)), and a 1 GOhm resistor gives the node a DC path, without which the operating point was singular.

**Comparisons in `let`.** In ngspice's control language `>` and `<` inside `let` redirect output to a file, so the wake bench's ready test wrote a file and then failed. The benches use `gt` and `lt`.

**A failed wake transient read as ready.** The first wake bench took any stop before 120 ns as ready. A transient that aborted with "timestep too small" then printed a ready time. The bench now reads the ready pin at the stop before it reports a time.

**Wake too slow at the tune time step.** At the 0.13 ps step that the frequency rows need, the wake run to ready cost over an hour of CPU. The wake bench then took a 0.5 ps step limit, but in the CI run of 2026-12-22 it still cost 39 to 54 CPU minutes a corner, because at reltol=1e-4 gear takes 0.08 ps steps once the tank oscillates, so the limit never acted (runs/2026-12-23-step). The wake deck now sets reltol=1e-2 for its own run, which lets the steps grow to about 0.44 ps. At tt the wake-up time moved from 5.19 ns (runs/2026-12-22-ci, reltol=1e-4) to 5.157 ns and at ss_hot from 8.67 to 8.722 ns, and a wake run costs 7 to 11 minutes a corner (runs/2026-12-23-ci).

**Ready read as 0 though it rose.** In the CI run of 2026-12-22 the wake bench reported ready = 0 at every corner. Its log shows the stop on v(ready) > 0.5 firing 38 to 49 ns after the enable, but the bench then tested the ready pin at that same sample against vddd/2 (0.54 to 0.66 V), found it below, skipped the 5 ns after ready and printed 0. The bench now tests the stop sample against the stop level, 0.5 V, and the final test 5 ns later against vddd/2. In the CI run of 2026-12-23 ready = 1 at every corner, 38.4 to 48.6 ns after the enable, so function_tt and function are met.

**Varactor fingers cost CPU.** Six repeated single-finger instances per strip node put 192 PSP devices with the RF network into every transient, and the tune run at tt had not finished after 20 CPU minutes (the first cut, with one finger per node, took 17). The six fingers are now one kit sg13_lv_nmos line with m=6. The varactor bench reads the same C and Q to five digits either way (11.407 fF and 5.655 at Vtune = 0, tt), and the varactors carry no mismatch row. The m= rule of the project is kept for the project's own subcircuits.

**Tune points read while Vtune settled.** The single tune deck stepped Vtune through its 1 kOhm source every 2.5 ns and read f_mid while the varactor array still charged, so f_mid rose from 59.9 to 60.9 GHz over the last 0.7 ns of its step (runs/2026-12-23-step). Each tuning point is now its own deck (benches/tune_low.sp, tune_mid.sp and tune_high.sp), started from its own operating point, so Vtune has settled before the kick. A deck runs in chunks of 0.5 ns and reads its point once the tank's half swing has moved by under 0.3% over a chunk. At tt the points then read 56.912, 61.527 and 65.870 GHz (runs/2026-12-23-tune, run a).

**The sequencer image again.** Because the Icarus image runs once an ngspice process, three decks cannot share a process, and because the locked rows read tune.f_low_ghz and amp_min_mv over all three points, they cannot be three benches either (benches share no results). The tune bench is therefore a command, `python3 tools/teklo_wave.py tune --run`, which writes each deck with the run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, expands $ROOT in the project's own includes as signoff does (ngspice expands it in an include path but not in the d_cosim image name), runs the three decks at once and reads them. signoff starts each bench at each corner as one job from its pool, in the order of the configuration, and gives a job no core count, so a tune job takes three cores while it runs (TEKLO_TUNE_JOBS=1 runs the decks one after another). That keeps the longest tune process near 9 CPU minutes, against 16 minutes for the three in a row at tt and 19 at ss_cold, so the last jobs of a CI run end together.

**Halving test of the tune decks.** At tt, tightening reltol from 1e-4 to 3e-5 moved f_low, f_mid and f_high by 0.023%, 0.057% and 0.228%, and cutting the step limit from 0.13 ps to 0.045 ps (half the mean step that gear takes in oscillation) moved them by 0.070%, 0.054% and 0.205%. Every amplitude moved by under 0.3% (runs/2026-12-23-tune, runs a to c). The low and mid decks keep reltol=1e-4 and the 0.13 ps limit. The tank settles at the first point in 3.5 to 7 ns after the start pulse, so the settling checks, not a fixed time, end each reading.

**Tolerance changes between stop and resume do nothing.** An `option reltol` given between a `stop` and a `resume` left the step count of a scratch oscillator deck unchanged (242 steps for 4 ns whether reltol went from 1e-3 to 1e-6 at 2 ns or stayed at 1e-3, against 537 with 1e-6 from the start), so a loose start-up with a tight reading window is not possible in one transient. An `alter` of a DC source between stop and resume does act, and the decks use it for the Vtune step.

**Strip peak over 1.6 V at tt.** With the fixed bias of the first cut the strip (the varactor gates at the open end) peaks at 1.780 V against vss and 1.513 V against vtune at tt, in the start-up and Vtune-step runs of tune (runs/2026-12-23-tune, run a), against the sg13_lv model cards' 1.6 V. The tank swings 0.53 V a side once Vtune reaches vcc and the loss halves. The row varactor_peak judges it, and the amplitude loop is the fix.

**Restart from a charged hold node.** The stuck bench now powers the macro down after its timeout, charges the detector's hold node to vcc less 0.3 V through a bench source while pd is high, lets go 7 ns before a second enable and keeps the pair's bases at vss. At tt the hold node still held 0.899 V at the enable, osc_ok rose to 1.20 V on a dead tank and ready rose to 1.20 V, so restart_ok = 0, and at ff_hot (1.019 V held) ready rose as well (stuck runs at tt and ff_hot, 2026-12-23). A first version charged the node to a fixed 0.6 V, which lies under the comparator's reference at ff_hot (0.72 V), so that corner passed without testing anything. The present detector's hold node has no discharge path while off is high. The fix is a discharge switch on the hold node driven by off.

**.noise stopped with a stale message.** The pn bench's noise analysis printed "Too many iterations without convergence" at every corner, although op and ac converged, and `.option sparse` (which the deck already held) did not help. The line just before it in the log reads "Noise input source vtune has no AC value". ngspice's noise analysis returned its "ac input not found" error for the input source, which had no `ac` value, and the frontend printed the message left by the first Newton attempt of the operating point that dynamic gmin stepping had then rescued, not the noise analysis's own error. A scratch resistor divider whose operating point converges at once prints "doAnalyses: ac input not found" for the same missing AC value. The deck now names the AC test current Iac as the noise input. The output noise, which the estimate uses, does not depend on that choice. pn_1mhz_dbc now reads -92.59, -82.05, -92.61, -94.12 and -91.59 dBc/Hz at tt, ss_hot, ss_cold, ff_cold and ff_hot (pn runs of 2026-12-23, runs/2026-12-23-tune).

## Layout

The core is drawn by layout/teklo_core.py from the kit's PCells, and `make layout` writes build/layout/teklo_varactors.gds, teklo_pair.gds and teklo_bias.gds (one KLayout process, about 2 s). `make plots` renders doc/teklo_varactors.png, doc/teklo_pair.png and doc/teklo_bias.png from those files. Each cell's device sizes sit in one table at the top of the script (VARACTORS, PAIR, BIAS_PMOS, BIAS_NMOS and BIAS), in the schematic's values, so that a resized schematic changes only its table. Every figure below comes from `signoff run -j 2 signoff/CELL.toml` or `signoff extract` on 2026-12-23, unless the entry names another run.

| Cell | Drawn | Area from LVS (um2) |
|---|---|---|
| teklo_varactors | 16 sections at a 5 um pitch, each with a six-finger sg13_lv_nmos per strip node (gates to a Metal2 pin, sources and drains to one vtune strap), substrate ties between sections | 644.5 |
| teklo_pair | four npn13G2 of Nx=1 in ABBA, the two cap_cmim couplers mirrored below the row, two rppd tail resistors and one rhigh feed with its pull-down at each end | 1066.2 |
| teklo_bias | one pMOS row in a common well and one nMOS row sharing a channel of Metal3 tracks, then a shorted npn13G2 dummy beside the replica, the replica's rppd and the 10 um cap_cmim on vbp | 1114.1 |

The core is 2824.8 um2 in all. The bias first held its capacitor below the tracks, which left the cell 23.4 um tall and 1748.1 um2 in area. The capacitor now sits at the end of the row, beside the replica's resistor.

LVS merges what the schematic writes as one device. Each varactor node is drawn as one PCell of six 1.5 um fingers (w=9u, ng=6), which Magic extracts as six devices of w=1.5u and netgen matches against the schematic's m=6 line. Each pair transistor is drawn as two Nx=1 halves, which signoff matches against the schematic's Nx=2 device under its own name. In the bias, parallel schematic units are drawn as the fingers of one PCell (MN1 and MN2 as ng=2, MR1 to MR12 as ng=12). The dummy npn13G2 has every terminal on vss and is dropped by LVS.

**Varactor bulks on an untied substrate.** The first array failed LVS with the 32 varactor bulks on a net of their own. The ptap1 PCell insets its Metal1 from its diffusion, so the substrate ties stopped 0.03 um short of the vss rails. The rails now overlap the ties (signoff extract teklo_varactors).

**Open-end wiring too heavy.** With every bus of the pair drawn across the whole cell, extraction gave 5.0 fF between ta and tb, and the coupler's bottom-plate strap ran over a collector strap of the opposite side. The tank and base buses now end at their last tap, the bottom-plate straps run outside the transistor row, and the couplers are 3 um apart. The pair now carries 0.71 fF between ta and tb, 4.53 fF from ta to vss and 3.45 fF from tb to vss (signoff extract teklo_pair). ta carries 1.1 fF more than tb, because its bus lies 2.2 um further from the row, so the A collector straps and its coupler strap are longer. Giving both tank buses the same span raised ta to tb to 1.07 fF and still left 0.9 fF between their loads to vss (signoff extract teklo_pair), so the shorter buses were kept. The schematic's estimate in spice/teklo_core.sp was 1.5 fF a side and 0.5 fF across.

**Pair DRC.** The first pair had Metal1, Metal2 and Metal4 islands under the minimum area at single via stacks (M1.d, M2.d, M4.d), ring rails 0.14 um from the ties' Metal1 (M1.b), base pull-downs drawn on top of their own buses (M2.b) and a 0.2 um notch between a coupler plate and its strap (M5.b). The via stacks now have two rows, the rails overlap the ties, the pull-downs sit below the control buses and the straps abut the plates.

**Bias DRC.** The gate contacts' Metal1-to-Metal2 vias came 0.165 um from the source and drain fingers (31 M1.b errors), single gate contacts were under the Metal1 area (M1.d), and the vss tie rail ran into the npn13G2 substrate ring (npnG2.c, Cnt.b). The gate bars moved 0.1 um down with a wider Metal1 pad, and the rail stops short of the ring.

**Extracted varactors lose a quarter of their capacitance.** The extracted section reads 8.91 fF and a Q of 8.78 at Vtune = 0 at tt, against 11.41 fF and 5.66 on the schematic, and 4.53 fF against 5.74 fF at Vtune = vcc (cell bench benches/cell_varactors.sp). Extraction writes pre_layout=0 on every MOS line, and the kit's model card makes the overlap length, the charge length and the gate fringe capacitance depend on it. The same extracted netlist with pre_layout=1 reads 12.21 fF and a Q of 6.06 (ngspice run of the signoff deck at tt with only that flag changed), so the wiring adds 0.8 fF and the flag removes 3.3 fF. Not fixed: the line must be re-centred on the extracted varactors.

The macro's gneg bench shows what this does to the band. The table compares the drawn varactors, pair and bias with their schematics (`signoff sim` of benches/gneg.sp with --samples 0 on a scratch copy of signoff/teklo.toml that adds the three layouts, follower, detector and comparator on their schematics, and the core's estimated wire loads still in spice/teklo_core.sp). f_low is read by AC, which at tt reads about 1.2 GHz below the transient.

| Corner | f_low by AC (GHz), drawn / schematic | f_high by AC (GHz) | ratio_low | ratio_high | pair capacitance at Vtune = 0 (fF) |
|---|---|---|---|---|---|
| tt | 58.16 / 55.66 | 66.20 / 65.38 | 2.22 / 1.62 | 4.04 / 3.19 | 31.2 / 25.5 |
| ss_hot | 57.64 / 55.48 | 64.66 / 64.09 | 1.16 / 0.89 | 1.82 / 1.55 | 31.4 / 25.6 |
| ss_cold | 57.89 / 55.60 | 65.39 / 64.74 | 1.92 / 1.36 | 3.56 / 2.73 | 29.9 / 24.0 |
| ff_cold | 58.70 / 55.89 | 67.75 / 66.66 | 3.51 / 2.45 | 7.27 / 5.33 | 30.1 / 24.4 |
| ff_hot | 58.51 / 55.83 | 67.18 / 66.21 | 2.16 / 1.62 | 3.87 / 3.17 | 31.2 / 25.7 |

The low end of the band moves up by 2.2 to 2.8 GHz, so band_low (at most 58.0 GHz from the transient) is expected to fail at every corner on the drawn core. The conductance ratios rise because the extracted varactors lose less (line and varactor loss at Vtune = 0 falls from 7.6 to 5.1 mS at tt), not because the pair gains. The extracted array also holds 192 single-finger varactors with the RF network where the schematic holds 32 lines of m=6, which is the cost that the tune run met before (see "Varactor fingers cost CPU" above).

The tune bench on the same scratch configuration at tt confirms both. It reads f_low = 58.71 GHz (band_low missed, 56.92 GHz on the schematic in runs/2026-12-23-ci), f_high = 66.85 GHz, amp_min_mv = 587, idd_ma = 18.7 and vce_max_v = 1.666 (collector_peak missed, 1.56 on the schematic), and it took 2450 CPU seconds against 430 s for the schematic run at tt in runs/2026-12-23-ci. The band rows on the drawn core therefore need the line re-centred, and CI needs a cheaper varactor netlist, for example a project netlist (`extracted = "path"`) that folds each node's six extracted fingers back into one m=6 line with Magic's capacitances.

**Pair conductance after extraction.** The pair's cell bench (benches/cell_pair.sp, bases fed from a 500 uA npn13G2 diode) reads 12.52 mS at tt against 13.43 mS on the schematic, and 8.24 mS at ss_hot against 8.78 mS, about 7% less at every corner, with the wiring capacitance of the bases and of the open end.

**vbp headroom at ss_cold.** The bias cell bench (benches/cell_bias.sp) reads vcc less vbp of 0.099 V at ss_cold against the 0.13 V that the pMOS feed needs, 0.193 V at ss_hot and 0.205 V at tt. The extracted and schematic netlists agree to five digits, so this is the first-cut bias sizing, not the layout. Not fixed here: the bias sizes are still to be revised.

## Open failures

**f_high does not converge with the tolerance.** At Vtune = vcc the tune_high deck reads 65.870, 66.020 and 66.162 GHz at reltol 1e-4, 3e-5 and 1e-5, about 0.2% for each factor of three, and at reltol=3e-6 the transient aborts at 1.3 fs with "Timestep too small" on node vtune (runs/2026-12-23-tune, runs a, b, d and e). A step limit of 0.045 ps at reltol=1e-4 reads 66.005 GHz, and method=trap reads 65.849 GHz at the 0.13 ps limit and 65.959 GHz at 0.065 ps (runs f and g). The strip swings 0.53 V a side there with the fixed bias, and the varactors, which then pass through their abrupt C-V step in every cycle, are suspected to need the finer steps, but this is not confirmed. Every refinement raises f_high, so the committed deck (reltol=1e-4) reads the low side and band_high is judged pessimistically. The high deck does not meet the 0.1% halving rule. The smaller swing that the amplitude loop will hold may change this, so the test is to be repeated on that circuit.

