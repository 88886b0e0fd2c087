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

## Bias, amplitude loop and headroom

The entries in this section come from `signoff sim` runs of 2026-12-23 on the schematic netlists of this revision: gneg (`signoff sim signoff/teklo.toml gneg --corner CORNER --samples 0`), pd at ff_hot, and scratch copies of the tune and outputs benches kept under build/ (the tune copy saves the loop nodes and the strip, and kicks the tank every 0.5 ns, as the wake bench does). A figure without a corner is at the corner named in its sentence.

**Replica feed out of headroom.** The feed pMOS (20 um, 0.13 um) kept 0.1 to 0.2 V, and its saturation voltage at ss_cold was 0.24 V, so the replica ran in triode. The replica now runs at 540 uA on one Nx=1 unit and the pair at the same density on Nx=8 devices. The feed is 288 um by 0.25 um, fed from a 160 um diode at 300 uA, and every mirror on vbn uses wider units (4 um by 0.25 um for 50 uA), which lowered vbn from 0.60 to about 0.45 V at ss_cold. With a 2.1 Ohm pair tail and 33 Ohm under the replica (17 mV each) vbp sat 149 mV below vcc at ss_cold. The tail is now 10 Ohm with 165 Ohm under the replica (see the loop entry below), and vbp sits only 110 mV below vcc at ss_cold, against the 130 mV of the budget (gneg, ss_cold). Three sources still miss the 50 mV margin: the feed itself at ss_cold (-9 mV, it delivers 353 uA), and the comparator and transconductor tails at ss_hot and ff_hot (-21 mV and 25 mV at worst), whose pMOS inputs sit one source-gate voltage above the detector's idle level of 0.38 V. The follower pull-downs run in triode at the slow corners by design and are not listed.

**Pair too weak at ss_hot.** The start-up ratio at ss_hot, least over 11 Vtune points, grew with the pair current and the coupler: 1.45 with Nx=5 and 4.0 mA (replica starved), 1.32 with Nx=6, 5.7 mA and 97 fF couplers, 1.54 with Nx=6, 5.7 mA and 150 fF, 1.99 with Nx=8, 7.7 mA and 150 fF, and 2.34 with Nx=8 and 250 fF couplers. The kept design (Nx=8, 150 fF, 540 uA replica) reads 1.88 at ss_hot, 2.93 at ss_cold, 3.29 at tt, 4.68 at ff_cold and 2.48 at ff_hot, and 3.19 in the worst of 30 mismatch samples at tt (gneg, `--samples 30`, run with a 600 uA replica). The pair delivers about 40% of -gm/2, because its input capacitance at 0.5 mA a unit is a third of the coupler. The 250 fF coupler adds 10 fF to the end and cut the tuning ratio f_high/f_low from 1.113 to 1.106 at ss_hot, so it was not kept. 2.5 at ss_hot needs about 30% more pair current, which would put the active current at tt over 25 mA with the followers as they are. Open: ratio_sweep_min 1.88 at ss_hot.

**Band cannot be centred at every corner.** The Nx=8 pair doubled the pair's end capacitance (25 to 64 fF), which moved the band from 55.5 to 64.1 GHz down to 49.2 to 54.9 GHz at ss_hot. The line was re-centred to 1.37 pH a strip, and then to 1.45 pH, because the tune transient reads the low end 1.5 to 2 GHz above AC at these swings (tune, tt: 59.59 GHz against 57.52 GHz by AC). At 1.45 pH the tune bench reads 57.17 to 64.19 GHz at ss_hot and 58.31 to 66.64 GHz at tt, so band_low, met at tt by the first cut, was missed there. With 1.49 pH the tune bench reads 57.58 to 65.70 GHz at tt and 56.48 to 63.26 GHz at ss_hot, which meets both band rows at both corners but misses the plan's 63.5 GHz at ss_hot. The fast corners were not run by the tune bench at this step. The tuning ratio f_high/f_low is now 1.112 at ss_hot and 1.142 at ff_hot by AC, while the corner spread of the cap corner moves the whole band by 3.8% (f_low 56.90 GHz at ss_hot, 59.06 GHz at ff_hot). No value of lstrip meets f_low at most 57.5 GHz at the fast corners and f_high at least 63.5 GHz at ss_hot together. Open: the least fixed capacitance at the open end (pair 64 fF, follower 23 fF, detector 6 fF) must come down, or the varactor array must tune further.

**The bias ramp first took 12 ns.** With 100 uA into the mirror's pMOS diode and a 59 kOhm gate resistor, pg slewed at 40 mV/ns into about 2.5 pF of gates, and vbp reached only 0.58 V 12 ns after the enable (scratch tune, ss_hot). The tank never started before the Vtune step. The mirror diode now takes 300 uA, the vbn units are a quarter of their former gate area, and a 70 Ohm rppd replaces the gate resistor, so the pg slew itself sets the ramp. vbp now reaches half its final value about 3 ns after the enable and its final value after about 5 ns (scratch ramp deck of bias, pair and detector, ss_hot).

**Loop transconductor out of headroom.** The first transconductor (pMOS pair on a 120 uA tail, comparing the hold node with the threshold) had its det-side drain on a 1 um nMOS diode, which put that device in triode, so the sink took 96 uA from vbp with the tank still (ss_hot). The det-side drain now goes to vss, and a 50 uA dead zone at the sink mirror input keeps the sink off at the operating point at every corner. Its tail still starves whenever the hold node rises above about 0.6 V at ss_hot, because the input pair's sources then sit within 0.1 V of vcc.

**Loop does not hold the strip peak.** Four loops were tried in the scratch tune run, each at ss_hot and ff_cold:

| Attempt | Loop | ss_hot | ff_cold |
|---|---|---|---|
| 1 | 120 uA tail, 4:1 sink, 20 kOhm pole, 12 ns bias ramp | tank started only at the Vtune step, strip 1.72 V | strip 1.76 V |
| 2 | 200 uA tail, 4:1 sink, 20 kOhm pole, 5 ns ramp | strip 1.68 V, output about 475 mV | output 0.91 V, 45 mA supply |
| 3 | 200 uA tail, 8:1 sink, 5.5 kOhm pole | strip 1.68 V, collector-emitter 1.62 V | strip 2.44 V, collector-emitter 2.37 V, squegging |
| 4 | as 3, with a 10 Ohm pair tail and a 165 Ohm replica resistor | strip 1.55 V, output about 395 mV | strip 2.29 V, output about 0.82 V |

In attempts 2 and 3 the sink gate rose over 4 to 6 ns, vbp fell by 60 to 80 mV at ss_hot, and the swing (0.54 to 0.62 V a side) did not move. At ff_cold the loop pulled vbp from 0.92 to 0.49 V before the swing fell, the tank then died and restarted 2.5 ns later at 1.1 V a side. The cause is the pair. With a 2 Ohm shared tail, which the 17 mV degeneration budget allows, nothing limits the pair's peak current, so it runs class C until its collectors approach saturation, and its swing no longer follows its DC bias until the bias falls below what sustains the oscillation. A 10 Ohm tail (attempt 4) limits the swing a little and adds 68 mV to vbp at ss_cold. It is kept, because with the 2.1 Ohm tail the class-C pair drew 30.8 mA at tt with a collector-emitter peak of 1.96 V (tune, tt), against 25.3 mA and 1.71 V with 10 Ohm and the 600 uA replica (tune, tt), and the replica was then cut to 540 uA. Open: the loop needs an actuator with authority over the swing, such as a current-limited tail that fits the 1.08 V headroom, and the strip peak is unmet at every corner that was run.

**Loop threshold follows the resistor corner.** The threshold is the detector's replica level plus a 10 kOhm rppd drop fed by 33 uA from the iref mirror, less a 25 kOhm rppd to vss that lowers it as vcc rises. The drop scales with the rppd sheet resistance (plus and minus 10% at the slow and fast corners), so the held strip peak would move by about 10% between corners even with a loop of high gain, and the 25 kOhm term carries the replica's Vbe drift (0.28 times its temperature slope). A strip peak held to 1.50 V at every corner needs a reference that is absolute over process and temperature, which neither iref times a kit resistor nor a Vbe gives.

**Detector load and comparator trip.** A 38 fF shunt at each detector base, added to divide the swing, raised the detector's end load from 3.8 to 12.6 fF and moved the band down by 1.1 GHz (gneg, tt). The coupler is now 20 fF over a 10 fF shunt, 6 fF at the end, and the base sees about 0.55 of the swing. With that division the comparator's 32 mV offset no longer tripped at 100 mV a side (outputs, ss_cold, det rise 28 mV), so its offset resistor was halved to 16 mV. The outputs bench still reads no trip at 100 mV a side at ss_cold (det rise 28 mV, trip_high_ok = 0), so osc_ok now needs somewhat more swing than the bench asks. The wake bench at tt still raises ready (ready = 1, wakeup 4.34 ns, ready 38.5 ns after the enable, with the 2.1 Ohm tail), and the stuck bench at tt still gives stuck_ok = 1.

**Power-down leakage of the wide mirrors.** The wider bias devices raised pd current at ff_hot to 2.63 uA. The mirror sinks on vbn leaked through the pMOS diode's pull-up, so a series switch now opens their sources in power-down (2.7 to 0.6 uA on that path), a second pull-up holds the feed's gate at vcc, and the header is 32 um by 0.25 um. pd current is 1.67 uA at ff_hot, and 0.80 uA of it is the feed path, mostly the 288 um feed pMOS at a vgs of zero. Its off current scales with its width as its on current does, so the 1 uA target conflicts with the feed's saturation margin at ss_cold. Open: pd_current 1.67 uA against the 1 uA target (limit 2 uA).

## Outputs

**Follower sink gate at AC ground.** With the pull-down's gate held at AC ground only the HBT drives the mixer load, and the output was 1.02 times the tank swing. Driving the sink gate from the opposite phase raised it to 1.32. The drive capacitor was later cut to 3 by 3 um to lower the end load, which leaves 303 mV at ss_cold with 0.28 V of tank drive.

**Follower pull-down short of 3.5 mA.** The 40 um sink carries 1.36 mA at its DC gate bias and 2.5 mA at peak opposite-phase drive at ss_cold, against the 3.5 mA at 50 mV of the budget. A 56 um sink meets it but adds capacitance and current for no gain in amplitude (333 mV against 335 mV at ss_cold). The smaller sink is kept, and the amplitude row judges the result.

**Comparator offset too low.** A 25 mV offset tripped near 66 mV per side at tt. It is now 32 mV, a 2.5 kOhm rhigh drop from a tail mirrored off vbn, so the offset follows the detector's falling slope at high temperature through the rhigh temperature coefficient.

**Output bench drive read high.** The AC-calibrated stand-in tank gave about 18% less swing in transient, because the follower's small-signal negative input conductance makes the AC gain read high. The outputs bench now calibrates each drive level with a short large-signal transient.

**Follower transfer at the held swing.** The outputs bench now drives the tank stand-in at the swing that the loop is to hold (0.35 V a side at 1.08 V and 0.2 V at 1.32 V, straight between) and prints the follower's gain a side. At ss_cold it gives 339 mV from 0.35 V a side, a gain of 0.48 a side, with the emitter's least level at 72 mV (outputs, ss_cold, scratch configuration). With the vbn units widened, the sinks reached their designed mirror ratio, and with the former 1 um gpd diode the followers drew 12 to 13 mA at ff_cold. The gpd diode is now two fingers, so the 40 um sinks carry 20 times the 200 uA of MB3 (5.1 mA for both followers at ss_cold). At ff_cold the stand-in tank oscillated on its own, through the follower's negative input conductance, even with its source resistors lowered from 170 to 100 Ohm, so the calibration steps read 11 mV where 50 mV was asked and the ff transfer has no figure. Open: the ff gain of 0.9 a side is not shown, and the ff runs have not been repeated with the two-finger diode.

## Benches

**The sequencer image runs once an ngspice process.** The tune bench first ran three transients with `alter` between them, and the second failed with "This VVP simulation has already run and can not be reused". The three tuning points now follow one another in a single transient, with Vtune stepped through its 1 kOhm source.

**Bias held off at the operating point.** The sequencer's Icarus image sees no input event at the operating point, so bias_en stayed low and the tune bench measured 7 nA. The bench now releases rst_n 20 ps into the run.

**The wake latch chattered.** The bench latch that stops the start pulses was a current source switched off at exactly 1 V, so the node sat on the threshold and the time step collapsed. Its charge current now fades as (1 - v(lat)), and a 1 GOhm resistor gives the node a DC path, without which the operating point was singular.

**Comparisons in `let`.** In ngspice's control language `>` and `<` inside `let` redirect output to a file, so the wake bench's ready test wrote a file and then failed. The benches use `gt` and `lt`.

**A failed wake transient read as ready.** The first wake bench took any stop before 120 ns as ready. A transient that aborted with "timestep too small" then printed a ready time. The bench now reads the ready pin at the stop before it reports a time.

**Wake too slow at the tune time step.** At the 0.13 ps step that the frequency rows need, the wake run to ready cost over an hour of CPU. The wake bench then took a 0.5 ps step limit, but in the CI run of 2026-12-22 it still cost 39 to 54 CPU minutes a corner, because at reltol=1e-4 gear takes 0.08 ps steps once the tank oscillates, so the limit never acted (runs/2026-12-23-step). The wake deck now sets reltol=1e-2 for its own run, which lets the steps grow to about 0.44 ps. At tt the wake-up time moved from 5.19 ns (runs/2026-12-22-ci, reltol=1e-4) to 5.157 ns and at ss_hot from 8.67 to 8.722 ns, and a wake run costs 7 to 11 minutes a corner (runs/2026-12-23-ci).

**Ready read as 0 though it rose.** In the CI run of 2026-12-22 the wake bench reported ready = 0 at every corner. Its log shows the stop on v(ready) > 0.5 firing 38 to 49 ns after the enable, but the bench then tested the ready pin at that same sample against vddd/2 (0.54 to 0.66 V), found it below, skipped the 5 ns after ready and printed 0. The bench now tests the stop sample against the stop level, 0.5 V, and the final test 5 ns later against vddd/2. In the CI run of 2026-12-23 ready = 1 at every corner, 38.4 to 48.6 ns after the enable, so function_tt and function are met.

**Varactor fingers cost CPU.** Six repeated single-finger instances per strip node put 192 PSP devices with the RF network into every transient, and the tune run at tt had not finished after 20 CPU minutes (the first cut, with one finger per node, took 17). The six fingers are now one kit sg13_lv_nmos line with m=6. The varactor bench reads the same C and Q to five digits either way (11.407 fF and 5.655 at Vtune = 0, tt), and the varactors carry no mismatch row. The m= rule of the project is kept for the project's own subcircuits.

## Open failures

**.noise does not converge.** The pn bench's noise analysis stops with "Too many iterations without convergence" at its operating point, although the op and ac analyses of the same deck converge. Raising itl1 and moving the noise analysis ahead of the loss run did not help. The phase-noise row (a stretch row) has no figure.

**Tune frequency not converged to 0.1%.** The step rule asks that halving the step move the frequency by under 0.1%. At tt the tune deck's f_high moved by 0.08% when its step limit was halved, but by 0.24% when reltol went from 1e-4 to 3e-5 (65.896 to 66.053 GHz), because gear's own step control, not the limit, sets the step. Looser settings moved it by 0.4 to 0.8%, so the tune deck keeps reltol=1e-4. The same runs show f_mid still rising at the end of its 2.5 ns step (from 59.9 to 60.9 GHz over the last 0.7 ns), since the varactor array charges through the 1 kOhm vtune source (runs/2026-12-23-step). Not yet fixed. One run per Vtune point, each starting from its own operating point, removes the settling, and a tighter tolerance or step is to be chosen by the same test.
