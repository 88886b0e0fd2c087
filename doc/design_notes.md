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

## Open failures

**f_high does not converge with the tolerance.** At Vtune = vcc the tune_high deck reads 65.870, 66.020 and 66.162 GHz at reltol 1e-4, 3e-5 and 1e-5, about 0.2% for each factor of three, and at reltol=3e-6 the transient aborts at 1.3 fs with "Timestep too small" on node vtune (runs/2026-12-23-tune, runs a, b, d and e). A step limit of 0.045 ps at reltol=1e-4 reads 66.005 GHz, and method=trap reads 65.849 GHz at the 0.13 ps limit and 65.959 GHz at 0.065 ps (runs f and g). The strip swings 0.53 V a side there with the fixed bias, and the varactors, which then pass through their abrupt C-V step in every cycle, are suspected to need the finer steps, but this is not confirmed. Every refinement raises f_high, so the committed deck (reltol=1e-4) reads the low side and band_high is judged pessimistically. The high deck does not meet the 0.1% halving rule. The smaller swing that the amplitude loop will hold may change this, so the test is to be repeated on that circuit.

