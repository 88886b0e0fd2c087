# TEKLO design notes

Each entry is a failure met while building the macro, with its cause and its fix. Every figure here comes from a run of 2026-12-22 to 2026-12-24. Those from a CI run name its folder under runs/ (an entry that says only "CI run" means runs/2026-12-22-ci); the others are from `signoff sim` runs of single benches, or scratch transients of the core, on the netlists of the step that the entry describes.

## Build and benches

**Leaf netlists lost their kit devices.** The first netlists of the follower, detector and comparator held "IS MISSING" lines in place of every cap_cmim, rhigh, npn13G2 and cap_cpara, and MOS lines with no nodes. The shell's PDK variable named another kit, and the Makefile took it over its own default, so xschem loaded that kit's symbol library. The Makefile now sets the kit itself and rejects a netlist that lacks a symbol.

**The bench reference could hide a power-down leak.** The bench's iref mirror first ran on its own supply at {vdd}. In power-down the opened iref pin could then be pulled to that supply, and any current from the pin into vcc would subtract from the measured supply current. The mirror now runs from the macro's vcc source, and the pd bench counts the iref pin's current as well as the vcc pin's.

**Line test held the old end capacitance.** The test that doubles the strip resistance loaded the line with a fixed 105 fF, which resonated the 1.85 pH line near 60 GHz. At 1.29 pH it resonates above the test's 70 GHz sweep, so the test failed in the CI run of 2026-12-23 ("the impedance peak lies at the edge of the sweep"). Both line tests now tune the end capacitance to 60 GHz first.

**Fault builds broke each other's drawing.** In the CI of commit 2d1de80 the faults check erred on vccs_header_on: "the fault's build failed". The kit's PCell library, loading at KLayout's start, writes each device module preprocessed into the temporary folder, imports it and deletes it under a fixed name (rfnmosHV_code_pre.py), so the patched copies, drawn side by side with TMPDIR=/tmp, deleted each other's file and one library broke off part-way. layout/teklo_core.py then stopped with sys.exit and a message, which KLayout ends with exit code 0, and make went on to extract the unpatched GDS that the copy still held, which LVS set against the patched schematic. Twenty KLayout starts, four at a time on one temporary folder, broke the library once. Fix: each KLayout process of the Makefile gets its own temporary folder under build/, the layout rule deletes the old drawings first and fails on a missing one, and the script stops with exit code 1 when the library lacks a PCell.

**The run record left out the command benches.** The first record of runs/2026-12-24-ci held no figure of the tune and model benches, so the datasheet printed "not measured" for the frequency at vcc/2 and the supply current at every corner, and left the model's frequencies blank. tools/record_run.py read only run.log and post.log, which the spice benches write, while a command bench (tune, model, seq, flow) logs to command.log, and its test had put the tune figures into run.log. Fix: the record reads command.log too, and the test writes the tune figures where the tune command leaves them. The generator had hidden the gap by printing "not measured" and blanks; it now fails on any figure that its tables read and the record lacks, and a test drops one figure of each kind from a whole record.

## Sequencer

**$isunknown on a concatenation.** Icarus Verilog 13 returned 1 for `$isunknown` on a concatenation of known bits, so the reset test counted false unknowns. The test now compares the XOR reduction of the outputs with 1'bx.

**Icarus language gaps.** Icarus rejects foreach over an array literal and ref task ports. The testbench uses indexed loops over a declared array and output task arguments.

**Wake-up read late.** The first wake measurement took each cycle's amplitude from the raw sample peaks, which fall between time steps, so cycles near the final amplitude read outside the 10% band and the figure came late. Each peak is now refined by a parabola through the three samples around it.

**String parameters into the model.** The first compile of the model bench (tests/seq/tb_teklo_vco.sv, 2026-12-23) stopped in Icarus Verilog 13 with "Unable to bind variable `RUNNING'", where a string parameter of the bench overrode the model's PARAMS. A string literal binds, so the bench takes its two parameter files as the macros RUNNING_PARAMS and DEAD_PARAMS, which tools/teklo_seq.py defines with -D.

**The flow reports one slack for both corners.** The stock flow's 6_finish.rpt and 6_report.json give the worst slack over the slow and fast Liberty corners together, and OpenROAD 26Q2 rejects `report_worst_slack -corner` (report_checks takes `-scenes`). flow/corners.tcl now runs after the final extraction as POST_FINAL_REPORT_TCL and writes 6_corners.rpt with the slack of every path group at each corner, and tools/teklo_flow.py fails unless the worst of those equals the flow's own worst slack to 1 ps. In the flow run of build/flow the worst setup path at the slow corner is the 3 ns bound from rst_n to a flop's RESET_B (1.6638 ns), ahead of the worst clk path (4.8956 ns).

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

**The closed loop broke the wake-up.** With the loop closed and the core drawn, the whole sign-off of 2026-12-23 (runs/2026-12-23-loop) found the wake-up amplitude still wandering 10 to 12% at 42 ns at tt and ff_hot, wake-up times of 43.8 ns at ss_cold and 40.5 ns at ff_cold against 30 ns, and the tune decks at Vtune = 0 squegging at ff_cold and ff_hot (the tank fell back to 0.6 mV at 29 ns at ff_cold), while it still held neither the strip nor the collector peak (1.98 V and 1.81 V at tt). Those rows were met with the fixed bias. The macro now runs with the loop open (spice/teklo.sp puts the bias cell's det input on vss, so the loop's sink never takes current from vbp), and the loop stays in teklo_bias, drawn and checked, for a later stable design. The peak rows stay open.

**A current-limited tail does not give the loop a stable actuator either.** Attempts 5 to 7 gave the pair a tail device: each rppd tail (22 um) ends on its own foot, which goes to vss through a 160 um sg13_lv_nmos (MTA, MTB) whose gate vt the bias drives, with a pMOS pull-up MVU that ramps vt from the enable, the loop's sink MLS on vt instead of vbp, and MVD holding vt low in power-down. The design is kept on branch tail-loop, and its layout (pair 87.3 by 33.2 um, 2897.5 um2, DRC and LVS clean, pair_conductance met at five corners) on branch tail-layout. The runs were `signoff sim` on a scratch configuration with the pair and bias on their schematics (2026-12-23).

| Attempt | Change | ss_hot | ff_cold | tt |
|---|---|---|---|---|
| 5 | MVU 60 uA, MLS twice MLD, 2.3 kOhm and 3 by 3 um on lg, 20 um tails | | tank started at vt = 0.55 V, swung to 0.69 V a side, died at 6.5 ns and restarted every 3.5 ns, strip 2.08 V | |
| 6 | MVU 19 uA, MLS equal to MLD | no start 13 ns after the enable (vt 0.59 V, needs about 0.7 V) | overshoot to 0.57 V a side, then collapse to 0.12 V, and a common-mode oscillation near 108 GHz | |
| 7 | MVU 49 uA, 4 um MLD and MLS, 2 kOhm, 30 uA threshold, 0.6 pF cap_cmim on each foot | strip 1.541 V, collector-emitter 1.381 V, amplitude 331.7 mV, 16.4 mA, overshoot 36.9% | swing cycling every 2 ns between 0.24 and 0.75 V a side, low and high decks never settled | strip 1.840 V, 23.7 mA, overshoot 28.3% |

The cause is the tail device's steep transfer. Sized as a 3.9 Ohm short at vt = vcc, so that the start-up current still follows the replica, it runs in moderate inversion at the held current of 1 to 1.5 mA a device, where the swing doubles for about 50 mV on vt. The start needs vt from about 0.45 V at ff_cold to 0.7 V at ss_hot, so a ramp fast enough for ss_hot crosses the whole ff_cold range in under a nanosecond, faster than the detector and the loop filter act, and at tt and ss_hot the loop idles with vt at vcc in triode, where it has little authority after a Vtune step. The held level was also too high, because the threshold node refl carries only MLB's gate and its 10 kOhm feed, and the gate capacitance to lt kicked it by -45 to +370 mV while the tank swung (at tt the loop held det - ref at 266 mV against 132 mV with the tank still). The 0.6 pF foot capacitors were needed because, with the tail device saturated, the emitter node saw the tail rppd in series with about 100 fF, so the pair acted as emitter followers with a capacitive emitter and oscillated in common mode near 108 GHz. The start-up ratio at ss_hot was 1.875 at full current, as with the 10 Ohm tail (1.872 on the same bench). The ways not yet tried are a tail whose current follows vt less steeply (resistance under the device's source), a vt ramp that jumps to a preset near the start level and then slows, and a capacitor on refl with a threshold that does not follow Vbe. The macro keeps the fixed 10 Ohm tail with the loop open.

### Tail mirror and integrating loop

In the design of branch dev-loop of this repository (commit b128bf3) the pair runs on a current tail, and spice/teklo.sp closes the loop with the bias's det input on the detector's det node. The macro on the main line keeps the fixed 10 Ohm tail with the loop open, because this design does not yet meet the start-up ratio or the strip peak. The drawing of this pair and bias on branch dev-layout is described at the end of this section. Each npn13G2 (Nx=8) has its own rppd into the node tail, and a 1440 um sg13_lv_nmos (144 fingers of 10 um) on tg sinks it, with a 0.6 pF cap_cmim from tail to vss. tg is the diode MTD (100 um) in teklo_bias, which carries the control current. That current is a floor (MCF) plus the share of a 50 Ohm degenerated pMOS pair (MCA, MCB on the tail MCT) that is steered into tg. The integrator voltage vint on MCB's gate sets the share against vfix (0.3 vcc) on MCA, so vint at vss gives the floor alone and a high vint the full current. A pMOS transconductor (MLA on det, MLB on the threshold refl, 90 uA tail) charges a 1 pF cap_cmim at vint, which off discharges. The replica is one npn13G2 unit on a sixteenth of the tail (MTR), fed from vccs through a 15 Ohm rppd, and its base node is vbp. The figures below come from `signoff sim build/loop/scratch.toml BENCH --corner CORNER --samples 0 -j 1` on a scratch configuration with every cell on its schematic (a copy of benches/margins.toml with the gneg, tune and wake benches, the tune decks' emitter probes moved to ea and eb), from operating-point decks of the bias with the pair, follower and detector, and from a short transient of the tune_low netlist with a Vtune step at 18 ns and reltol=1e-3 (build/loop/quick), all of 2026-12-24. On this configuration the old core reads ratio_low 1.395 at 6.72 mA and f_low 52.51 GHz at ss_hot (build/loop/gneg0), against 1.775 and 56.27 GHz on the extracted core, so the schematic figures here are lower than the extracted ones.

**Loop threshold.** The threshold refl is the detector's replica level ref plus a 20 kOhm rppd (ROS) carrying MO1's 17 uA less a sink that a 43 kOhm rppd from vcc sets through the 4 um by 1 um diode MVD. The ratio of the two rppd sets how fast the held swing falls with vcc, free of the rppd corner, and MVD's falling Vgs lowers the threshold when hot. The detector's rise det - ref was taken from a sine drive of the detector alone (60 GHz, 3 ns), and refl - ref from the operating point with the detector's own ref:

| Corner | det - ref at the window's swing (mV) | refl - ref (mV) | swing that it holds, by the detector's transfer |
|---|---|---|---|
| ss_hot, 1.08 V | 135.2 at 0.38 V | 150.1 | about 0.41 V |
| ss_cold, 1.08 V | 154.8 at 0.38 V | 166.0 | about 0.40 V |
| tt, 1.2 V | 105.7 at 0.29 V | 127.8 | about 0.34 V |
| ff_cold, 1.32 V | 71.2 at 0.20 V | 72.8 | about 0.20 V |
| ff_hot, 1.32 V | 59.1 at 0.20 V | 69.9 | about 0.22 V |

MO1 was then cut from 12.4 to 12 um, which lowers refl by about 12 mV at every corner (not rerun). A first sink with a 0.5 um by 4 um diode in strong inversion gave the opposite temperature term (refl - ref 93 mV at ss_cold against 119 mV at ss_hot), and the 8 um by 0.5 um diode too much of it. The rppd in ROS still moves the held level with the resistor corner, because MO1's current comes from iref.

**Start-up ratio at full control current.** gneg forces the full control current by holding the bias's det input at vss, so the integrator rails. At ss_hot (build/loop/gneg1 to gneg7):

| Step | Change | Pair current (mA) | ratio_sweep_min |
|---|---|---|---|
| gneg1 | 960 um tail, 4.5 Ohm a side, 40 um steering pair | 4.42 | 0.822 |
| gneg2 | 120 um steering pair, which had needed 0.7 V of source-gate voltage and starved MCT | 6.75 | 1.065 |
| gneg3 | 1440 um tail, 3 Ohm a side | 7.12 | 1.194 |
| gneg4 | header MH1 from 32 to 96 um (vccs had dropped 143 mV under the replica's current), 2.3 Ohm a side | 8.60 | 1.381 |
| gneg5 | as gneg4 with the emitter resistors shorted, as a check | 8.76 | 1.631 |
| gneg6 | 1.6 Ohm a side, MTD 100 um, 30 Ohm feed | 10.15 | 1.586 (2.553 at ff_hot, 22.18 mA) |
| gneg7 | MCT 800 um | 11.49 | 1.686 |

Every ohm of emitter resistor costs ratio, because each side's rppd degenerates the differential gm (1.63 shorted against 1.38 with 2.3 Ohm). The full current is then limited by headroom at 1.08 V: at ss_hot the tail sits near 0.13 V at DC with a saturation voltage of 0.18 V, and MCT falls into triode (ct at 0.99 V). Open: ratio_sweep_min 1.686 at ss_hot on the schematic, against 2.

**Loop attempts.**

| Attempt | Loop | ss_hot | ff_cold |
|---|---|---|---|
| 8 | 20 um transconductor inputs with 2 kOhm degeneration, MCT 600 um, floor 150 uA | vint slewed at 17 mV/ns, tank started 10.5 ns after the enable, swing 0.16 V a side at 17 ns and still rising; after the Vtune step 0.378 V with det - refl at -3.6 mV at 29 ns, strip 1.419 V, collector-emitter 1.137 V, 16.35 mA (quick transient) | |
| 9 | 80 um inputs without degeneration, MCT 800 um, header 128 um, 15 Ohm feed | low deck stopped at 26 ns without a reading, 20.4 mA and still creeping (tune2_ss_hot) | loop at its floor from 5.5 ns and still 0.258 V a side at Vtune = 0 and 0.549 V at vcc, strip 1.815 V, collector-emitter 1.347 V, 21.0 mA (low deck, tune2_ff_cold) |
| 10 | floor 50 uA, follower reference at a fourth of the floor's density, 50 Ohm steering resistors, vfix 0.3 vcc | tank started about 14 ns after the enable, swing 0.216 V a side at 17 ns with vint near full and still rising; after the Vtune step 0.443 V at 21 ns (16% over the 0.38 V target, det - refl +24 mV) falling at about 5 mV/ns, 0.414 V at 29 ns, strip 1.483 V, collector-emitter 1.215 V, 18.8 mA (quick transient) | low deck of tune (tune3_ff_cold): tank started 8.5 ns after the enable without squegging, held 0.199 V a side (output 321 mV, det - ref 66.5 mV) at 18.9 mA; the Vtune step to vcc overshot to 0.475 V a side (strip 1.748 V, collector-emitter 1.347 V) and came back to 0.198 V within about 6 ns at 14.8 mA. The mid and high decks were not run |
| 11 | transconductor inputs 160 um on a 270 uA tail, integrator 0.38 pF with a 300 Ohm zero, steering pair 200 um on 30 Ohm, vfix 0.22 vcc | tank started about 9 ns after the enable; 0.319 V a side (output 338 mV) at full current with vint still rising and det - ref 121 mV against a threshold near 150 mV, 21.3 mA; after the Vtune step 0.506 V a side, strip 1.542 V, collector-emitter 1.346 V; the deck ended at 18.5 ns, because the voltage-limited swing was steady to 0.3% while vint was still falling (t11_ss_hot) | tank started about 7 ns after the enable; held 0.187 V a side (output 304 mV, det - ref 64 mV) at 18.9 mA; the step took the swing to 0.434 V a side within 1.5 ns (strip 1.684 V, collector-emitter 1.347 V), back under 0.23 V within 2.5 ns and 0.222 V (output 346 mV) at 15.35 mA 5 ns after it (t11_ff_cold) |
| 12 | as 11 with the tail device 2000 um | tank started about 9 ns after the enable; in regulation at 0.358 V a side (output 364 mV) at 22.3 mA; the step gave 0.505 V a side (32% over the 0.383 V it settled to at 24 ns, 16.8 mA), strip 1.539 V, collector-emitter 1.343 V (t12_ss_hot) | held 0.190 V a side before the step; after it the swing squegged between about 0.24 and 0.47 V a side with a period near 2 ns until the deck stopped at 30 ns with "the tank did not settle after the Vtune step within the run", so no peak was printed (t12_ff_cold, chunk amplitudes from the deck's log) |
| 13 | as 12 with MTD 140 um and MCT 1100 um (mirror ratio back near 14), steering pair 400 um, vfix 0.25 vcc, pMOS diode at 600 uA, transconductor tail 210 uA | tank started about 10.5 ns after the enable; in regulation at 0.364 V a side at 16.5 ns; the step gave 0.529 V a side, which fell to 0.325 V at 25.5 ns and rose again to 0.352 V at 29.5 ns, and the deck stopped at 30 ns without settling, so no peak was printed (t13_ss_hot) | tank started about 8 ns after the enable; held 0.178 V a side (output 290 mV, det - ref 59 mV) at 19.5 mA; the step gave 0.453 V a side (strip 1.703 V, collector-emitter 1.347 V) and 0.226 V (output 349 mV) at 16.0 mA within 3 ns, with one ring (t13_ff_cold) |
| 14 | as 13 with MO1 12.4 um, about 12 mV more threshold | not run | tank started about 7.5 ns after the enable and rose to 0.207 V a side (output 333 mV) before it settled; held 0.189 V a side (output 307 mV, det - ref 64.5 mV) at 19.9 mA; the step gave 0.462 V a side (strip 1.713 V, collector-emitter 1.347 V), rang with a period near 1 ns and settled at 0.210 V (output 329 mV) at 16.0 mA about 5 ns after it (t14_ff_cold) |

In attempt 8 the transconductor's tail starved, because its pMOS inputs at the detector's level of about 0.5 V put the tail node within 80 mV of vcc at ss_hot. In attempt 9 the floor alone held more swing than the window allows at ff_cold. The floor pMOS gave about 210 uA there, the precharge follower kept conducting at the floor's level, and MCA still passed about 5% of MCT's 1.6 mA with vint at vss and vfix at 0.2 vcc. The floor is now 50 uA, the follower's reference diode runs at a fourth of the floor's density, the steering pair's resistors are 50 Ohm and vfix is 0.3 vcc. By operating point the tail then carries 1.9 mA at ff_cold and 1.5 mA at ss_hot at the floor, and 20.4, 10.7 and 7.3 mA at full current at ff_cold, ss_hot and ss_cold.

With attempt 10, gneg reads ratio_sweep_min 1.615 at 10.56 mA at ss_hot and 2.671 at 25.18 mA at ff_hot (build/loop/gneg8), and f_low and f_high by AC 52.11 and 59.87 GHz at ss_hot against 52.51 and 60.49 GHz for the old core on the same configuration. The margins bench at ss_cold (build/loop/margins_ssc) gives the pair's tail -4.0 mV at 7.19 mA, the replica's tail -4.9 mV, MCT -65.7 mV with 799 uA into tg, the transconductor's tail 67.5 mV and every other source at least 53.5 mV, with vbp 30 mV under vcc.

The loop is too slow. At ff_cold a Vtune step that halves the loss at once more than doubles the swing before the integrator acts, which sets the strip peak of attempt 10. At ss_hot the integrator needs about 12 ns to bring the tail from the floor to the start, and it winds up to full current while the tank cannot reach its target at Vtune = 0, so the step to vcc overshoots by 16% and decays at a few millivolts a nanosecond. The transconductor gives only about 20 uA for 20 mV of error. Still to do: a larger transconductance with the same slew (a wider input pair on a larger tail, or a smaller integrator capacitor with a resistor in series for the zero), a floor set by the start-up at ss_hot rather than by ff_cold, and more headroom for the full current at 1.08 V. tune at tt and the wake bench were not run on this design.

Attempts 11 to 14 (branch dev-loop, commits de0fbe5, fdadfa3, f4326fe and 0431484, each figure from `signoff sim build/loop/scratch.toml BENCH --corner CORNER --samples 0 -j 1` on the schematics, 2026-12-24, with the low tune deck alone as a bench of that configuration) gave the integrator eight times the slew with a 300 Ohm zero, a 2000 um tail device, a wider tail mirror and steering pair, and 12 mV more threshold. ratio_sweep_min at ss_hot rose to 1.876 at 14.63 mA on the schematic (gneg, g14_ss_hot), against 1.615 in attempt 10 and the limit of 2. The loop starts the tank 7.5 to 10.5 ns after the enable and holds 0.189 V a side at ff_cold without squegging, but a 1 kOhm Vtune step still takes the strip to 1.68 to 1.71 V at ff_cold and overshoots 32 to 45% at ss_hot, because the step carries Vtune through the varactors' C-V step in about 0.5 ns, which would need a loop crossover near 2 GHz that the tail gate's pole forbids (attempt 12, with a lower pole, squegged). With Vtune ramped from 0 to vcc in 20 ns, the slew that the specification gives, the same core held the strip to 1.547 V at ff_cold with a 25% overshoot (a scratch copy of the low deck, build/loop/r14_ff_cold). The mid deck at tt read 20.06 mA (attempt 13), the wake bench at tt raised ready at 8.182 ns (attempt 14), and the margins bench at ss_cold left the pair's tail -48.9 mV and the replica's tail -29.7 mV at full current, because at 1.08 V and -40 C only about 0.1 V is left for the tail. strip_vtune_max_v read 1.657 V at ff_cold in every low deck from attempt 10 to 14, whatever the loop, and its cause was not found. The branch's doc/design_notes.md gives each attempt's cause in full. The next step is to run this core on the single tune deck with the ramp (branch dev-tune), because the step of the present decks is harsher than the specified slew.

The pair and bias of attempt 10 are drawn on branch dev-layout (commit 61ab563, layout/teklo_core.py): the pair in four Nx=4 halves in ABBA with six rppd stacked over each half and the tail device in eight groups of 18 fingers under the halves, 51.76 by 76.17 um, and the bias packed into rows of 125 um, 142.15 by 115.20 um, twice the area of the present bias because the loop's devices (MCT, the header, the 1 pF integrator) are added. Both pass DRC, and both pass LVS against a scratch netlist with the emitter and replica rppd at the drawn 0.5 um length (`signoff run` of copies of signoff/teklo_pair.toml and teklo_bias.toml under build/scratch/, 2026-12-24). Against the branch's schematics LVS fails, because the schematics draw those rppd at l = 0.4 um and the kit's rule Rppd.e sets 0.5 um as the least length: REA1 and REB1 must become w = 120 um, l = 0.5 um and RR w = 15 um, l = 0.5 um, which keeps each body's resistance. The drawing does not yet follow the sizes of attempts 11 to 14.

### Work not merged after the CI of commit 3a0548b

Commit 3a0548b (branch ci-3a0548b of this repository) carried the single tune deck of branch dev-tune (benches/tune.sp, run twice a corner with a Vtune ramp to vcc in 20 ns, the pair's least collector-emitter voltage, each run's CPU time, and the tests of the per-point measurement on the truncated cases short_12_cycles.txt and cut_mid_line.txt again), and the comparator of branch dev-outputs (pull-up at half the tail, threshold about 11 mV, trip at 100 mV a side at every corner on the outputs bench, a row comparator_trip on it). Its CI in a clean clone (2026-12-24, started while four tune runs of the same design shared the machine) failed the specification check for two reasons, and the main line went back to the circuits and benches of commit c238885, which passed CI.

| Failure | Cause | Fix still to make |
|---|---|---|
| tune at ff_cold had no figure | the ramp run had not finished after the tune bench's 60 minutes; with the loop open the tank swings 0.79 V a side at ff_cold, the ramp run costs well over the 53 CPU s/ns of tt, and the machine carried about 16 ngspice processes | the regulated swing of the amplitude loop, which sets the cost per ns, and a budget for the bench rebuilt from the measured cost |
| model had no figure at ss_hot and ff_hot | the model bench's qualifier decks (trip_0.2, trip_0.4) printed "singular matrix" at a node of the extracted bias's dummy npn13G2 with the new comparator, and the bench rejects any run that prints it (the 1 TOhm shunt was already set) | done with the comparator: the block decks start every npn13G2 at ambient temperature (section Outputs, "Qualifier decks stopped on a singular matrix at the hot corners") |

In that CI the tune bench read 57.00 to 65.27 GHz and 629 mV at tt, 56.37 to 63.62 GHz and 365 mV at ss_hot, 55.97 to 64.38 GHz and 491 mV at ss_cold, and 57.22 to 65.45 GHz and 756 mV at ff_hot, so band_low, band_high and amplitude held at those four corners, and active_current read 25.30 mA at tt. The comparator on the main line does not trip at its design value: a DC sweep of det against ref (scratch deck of the bias, detector and comparator on each corner's header, 2026-12-24) gave 22.8, 20.3, 25.4 and 18.8 mV at tt, ss_hot, ss_cold and ff_hot, against the 16 mV of its resistor, because the second stage's pull-up is as wide as the tail and carries twice the current that balances it. The comparator of dev-outputs halves that pull-up, which is its fix. The resized follower of dev-outputs had been taken out of 3a0548b before its CI, because with it and the line shortened to 1.32 pH the ramp run at ff_cold stopped with "Timestep too small" in the pair's npn13G2 at 7 ns (build/pre-ff_cold, 2026-12-24), while a copy of the deck with the former follower and 1.36 pH ran to its end (build/exp-v3).

## Outputs

**Follower sink gate at AC ground.** With the pull-down's gate held at AC ground only the HBT drives the mixer load, and the output was 1.02 times the tank swing. Driving the sink gate from the opposite phase raised it to 1.32. The drive capacitor was later cut to 3 by 3 um to lower the end load, which leaves 303 mV at ss_cold with 0.28 V of tank drive.

**Follower pull-down short of 3.5 mA.** The 40 um sink carries 1.36 mA at its DC gate bias and 2.5 mA at peak opposite-phase drive at ss_cold, against the 3.5 mA at 50 mV of the budget. A 56 um sink meets it but adds capacitance and current for no gain in amplitude (333 mV against 335 mV at ss_cold). The smaller sink is kept, and the amplitude row judges the result.

**Comparator offset too low.** A 25 mV offset tripped near 66 mV per side at tt. It was then raised to 32 mV, a 2.5 kOhm rhigh drop from a tail mirrored off vbn, so that the offset followed the detector's falling slope at high temperature through the rhigh temperature coefficient (since changed, see "Qualifier read a still tank as running under mismatch").

**Output bench drive read high.** The AC-calibrated stand-in tank gave about 18% less swing in transient, because the follower's small-signal negative input conductance makes the AC gain read high. The outputs bench now calibrates each drive level with a short large-signal transient.

**Follower transfer at the held swing.** The outputs bench now drives the tank stand-in at the swing that the loop is to hold (0.35 V a side at 1.08 V and 0.2 V at 1.32 V, straight between) and prints the follower's gain a side. At ss_cold it gives 339 mV from 0.35 V a side, a gain of 0.48 a side, with the emitter's least level at 72 mV (outputs, ss_cold, scratch configuration). With the vbn units widened, the sinks reached their designed mirror ratio, and with the former 1 um gpd diode the followers drew 12 to 13 mA at ff_cold. The gpd diode is now two fingers, so the 40 um sinks carry 20 times the 200 uA of MB3 (5.1 mA for both followers at ss_cold). At ff_cold the stand-in tank oscillated on its own, through the follower's negative input conductance, even with its source resistors lowered from 170 to 100 Ohm, so the calibration steps read 11 mV where 50 mV was asked and the ff transfer has no figure. Open: the ff gain of 0.9 a side is not shown, and the ff runs have not been repeated with the two-finger diode.

**Follower gain under 0.9 at 1.32 V.** Driven from antiphase sources at vcc through 2 Ohm, which leave the follower's negative input conductance (about -2 mS a side) no resonance to make oscillate, the macro's follower gives 0.81 a side at ff_cold and 0.78 at ff_hot at the held 0.2 V. The gain is lost in the base divider (0.87 of the tank), in the 40 um sink's 20 fF and 1.4 mS at the output, and in large-signal compression. On branch follower the couplers are 24 um, the followers Nx=4, the sinks 32 um and the opposite-phase drive 4.5 um, which gives 0.923 and 0.918, 328 mV from 0.35 V a side at ss_cold, 6.42 mA at tt against 7.53 mA, and saturation margins of 52.6 and 128 mV for the follower's mirror at ss_hot and ss_cold (make outputs and margins on that branch, 2026-12-23). It adds 4.3 fF of differential load to the open end, which took f_high at ss_hot from 65.37 to 64.65 GHz in the tune transient, and it is not merged until the tune runs at every corner. The comparator also fails to trip at 100 mV a side at four corners on that bench, because the detector rises only 17 to 25 mV against its 32 mV offset.

**Qualifier decks stopped on a singular matrix at the hot corners.** With the comparator at half pull-up and 0.9 kOhm, the model bench's decks trip_0.2 and trip_0.4 printed "Warning: singular matrix: check node q.xbias.x444.qnpn13g2#baseBP" at ss_hot and ff_hot (`signoff sim signoff/teklo.toml model --corner ss_hot --samples 0 -j 1 --out build/cmp/model0-ss_hot`, 2026-12-24), and the bench rejected the run although option rshunt=1e12 was set. X444 is the bias's dummy npn13G2, with all four pins on vss. ngspice starts every HBT that is not marked off with its junctions at the critical voltage, and the dummy, whose pins hold it at zero, drives its thermal node to NaN in the first Newton iterations. One npn13G2 alone with its pins on ground gives the same NaN and the same singular node at 125 C, and without self-heating on the dummy the trip deck runs clean. ngspice clears a NaN temperature only once a run, so when the dummy runs away again in the first gmin step (gmin 1e-3), the NaN reaches the matrix and the factorisation reports it at the dummy's base. Direct Newton fails at every corner in every block deck with the bias, so every op goes through gmin stepping, and whether the dummy runs away a second time depends on the whole circuit's iterations. An op-only copy of the trip deck on each corner's header, with the comparator's threshold resistor and pull-up varied over 16 sizes (the former comparator among them) showed the warning in 3 of 80 corner cases, among them the new comparator at ss_hot and ff_hot, and the former comparator in none. The block decks with the bias now set a nodeset of 0 on the thermal node of every npn13G2 of their cells, which holds the dummy at ambient while the op starts and is released before it converges. The same 80 cases then ran without the warning, as did op-only copies of every deck with the bias (pair_56, pair_66, load, load_ls, trip, bias) at the five corners, and the nodes checked (det, ref, vbp, vbn and the comparator's output stage) are unchanged to 1e-9 V. The trip decks alone at ff_hot reached osc_ok at the same times with and without the nodeset (1.448 and 1.077 ns), and without it both printed the warning (at baseBI). These scratch decks are under build/cmp/dev. Whole model bench on the extracted bias, 2026-12-24:

| Corner | error_pct | f model / transistors (GHz) | amp_mv model / transistors | trip_mv | trip_delay_ns | pd_ua | Run |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.9126 | 59.901 / 60.452 | 462.5 / 420.9 | 188.0 | 0.801 | 0.153 | build/cmp/model-ss_hot |
| ff_hot | 1.2961 | 59.750 / 60.535 | 850.8 / 756.2 | 148.5 | 0.606 | 1.683 | build/cmp/model-ff_hot |

The former comparator read 226.4 and 191.4 mV for trip_mv and 0.889 and 0.665 ns for the delay at these corners (runs/2026-12-24-ci), and error_pct was 0.911 and 1.281. Every block deck ran without a retry. The outputs bench (`signoff sim signoff/teklo.toml outputs --corner CORNER --samples 0 -j 1 --out build/cmp/outputs-CORNER`, 2026-12-24) gives trip_100mv_ok = 1 at all five corners, with the figures below. The follower's figures are those of the main line's follower (0.81 and 0.78 a side at 1.32 V).

| Corner | det rise at 100 mV (mV) | osc_ok after (ns) | det - ref idle (mV) | comparator (uA) | follower gain a side | follower (mA) |
|---|---|---|---|---|---|---|
| tt | 21.68 | 2.71 | -2.16 | 53.8 | 0.670 | 7.53 |
| ss_hot | 16.93 | 4.44 | -2.30 | 47.2 | 0.493 | 5.73 |
| ss_cold | 25.25 | 3.32 | -4.83 | 43.2 | 0.470 | 5.00 |
| ff_cold | 26.09 | 1.60 | -1.15 | 59.6 | 0.809 | 9.43 |
| ff_hot | 17.69 | 1.81 | 1.94 | 70.9 | 0.778 | 10.53 |

The wake bench at tt reads ready = 1 and wakeup_ns = 5.253 (build/cmp/wake-tt), as on the main line. The 16 um tail gives the comparator's tail source 56 mV of saturation margin at ss_hot and 118 mV at ff_hot, where the former 4 um tail had -21 and 25 mV (`signoff sim benches/margins.toml margins --corner CORNER --samples 0 -j 1 --out build/cmp/margins-CORNER`, five corners, 56 to 256 mV, against runs/margins). The wider pMOS raise the power-down current at ff_hot from 1.665 to 1.682 uA (pd, build/cmp/pd-ff_hot), the comparator's path from 0.193 to 0.208 uA. A test now runs one grounded npn13G2 at 125 C with and without the nodeset and expects the singular matrix only without it.

**osc_ok pulse after the enable at ff_hot.** The stuck bench gives stuck_ok = 1, restart_ok = 1 and no false ready at tt and ff_hot with the new comparator (`signoff sim signoff/teklo.toml stuck --corner CORNER --samples 0 -j 1 --out build/cmp/stuck-CORNER`, 2026-12-24). At ff_hot, however, osc_ok rises to 0.31 V for about 1.5 ns, 4 ns after the enable, where the former comparator left it at 0.65 mV (runs/2026-12-24-ci). After the enable det settles faster than ref and leads it by up to 10 mV between 4 and 7 ns, against a threshold of 7.8 mV there and a settled lead of 1.9 mV (scratch copy of the stuck deck that writes det, ref and osc_ok, build/cmp/dev/stuckff). The sequencer qualifies only on osc_ok at two successive clock edges 10 ns apart, and its input buffer switches near vddd/2, so the pulse cannot raise ready. The margin is smaller than with the former comparator, and the settling of ref against det after the enable is the place to widen it.

**Qualifier read a still tank as running under mismatch.** The quiet bench (benches/quiet.sp: the whole macro with the bias enabled at 2 ns, the tank held still by 15 Ohm across the open end, vtune at vcc/2 through 1 kOhm, a 100 MHz clock and 40 ns of run) on the former qualifier raised osc_ok in 16 of 30 fixed-seed mismatch samples at ff_hot, and ready in none within the run (`signoff sim signoff/teklo.toml quiet --corner ff_hot --samples 30 -j 7`, 2026-12-26, runs/2026-12-26-quiet). Scratch decks of the bias, detector and comparator at DC, with the comparator's det input swept (outside the repository), gave the causes:

- The margin was thin. The comparator tripped at det - ref of 8.0 mV at ff_hot to 16.9 mV at ss_cold, and the quiet det sat -4.0 to +2.9 mV from ref, because the loop's threshold current came into ref through ROS (about 13.8 uA at tt) and MR3 took 12.5 uA back out, and the two did not track over the corners. The still tank needed only 5.0 mV more at ff_hot to trip it.
- The mismatch was large. The kit gives every npn13G2 instance its own 10% spread of area (agauss on qarea, whatever its Nx), so the detector's two devices against the single Nx=2 replica spread det - ref by 3.4 mV sigma at tt and 4.4 mV at ff_hot, and the comparator's 8 by 0.25 um pair and 2 by 0.5 um mirror loads spread its threshold by about 4.5 mV; the trip from the still tank spread by 6.6 to 6.8 mV sigma.
- ref settled late. After the enable the loop's threshold node refl charged over about 6 ns, and while it was low ROS drew current out of ref, so det led ref by up to 11.1 mV at 5 ns at ff_hot even without mismatch (the 0.31 V pulse of the entry above).

The mend: the detector couples 0.83 of the open end's swing to its bases through 51 fF with no shunt (it was 0.56 through 20 fF over a 10 fF shunt), so the rise at 100 mV a side is 35.5 to 49.3 mV over the corners where it was 16.9 to 26.1 mV (outputs bench on the schematic detector, runs/2026-12-26-ci against runs/2026-12-25-ci2). Each side has two Nx=1 instances and the replica eight, at the same 12.5 uA each, with 4 um by 0.5 um bleeds and 22 kOhm feeds. The comparator's pair is 32 um by 0.5 um in weak inversion, its loads 8 um by 1 um, on a 50 uA tail mirrored 1:2 from a 25 uA input, and a 0.59 kOhm threshold resistor puts the trip 16.9 to 23.5 mV above the still tank; over 30 samples a corner the trip spreads by 2.6 to 2.9 mV sigma and is least 11.1 mV above the still tank, at ff_hot (make qualifier on the schematics, runs/qualifier). The loop is open, so its det and ref inputs now both sit on vss in teklo and the 12.5 uA sink MR3 is gone: ref is the replica alone, and after the enable det trails it. The quiet bench then holds osc_ok low in all 150 samples (2026-12-26, runs/2026-12-26-quiet), and it is row no_false_ready_mismatch of signoff/teklo.toml.

Failures on the way: 8 um by 0.5 um bleeds drew 108 uA where the 0.25 um vbn unit gives 50 uA, so the bleeds are 4 um by 0.5 um; 8 um by 2 um mirror loads left osc_ok low 4 ns into a 100 mV drive at every corner, so the loads are 8 um by 1 um on a doubled tail; the wide second-stage device M9 (4 um by 1 um) and the 50 uA mirror input M1 raised the comparator's power-down leakage at ff_hot from 0.211 to 0.344 uA, and with M9 at 2 um by 0.5 um and the tail mirrored 1:2 from a 25 uA input (0.233 uA, scratch deck) osc_ok rose to between 0.44 and 1.27 V about 2 ns after the enable in 28 of 30 samples at ff_hot in the quiet bench, because the mirror's gate settles over some 3 ns, and x, released by M16 but not yet pulled down by M7, floated near 0.27 V while M8 was still weak, so M9 is 2 um by 1 um, which leaves osc_ok under 26 mV in those 30 samples and 0.218 uA of leakage (scratch copies of the quiet runs); and one sample of the first quiet run on the new cells stopped at 0.05 ps with a singular node in the drawn bias's rppd divider, so the bench sets option rshunt=1e12, as gneg does; and make margins first stopped, because benches/margins.sp probed the detector's MR3, which is gone, so it probes MR4, the replica's second sink. The cost is load on the open end: by AC at 63 GHz the detector takes 341 uS and 10.6 fF a side at tt and 520 uS and 11.6 fF at ss_hot (make qualifier, runs/qualifier), where the former detector took 101 uS and 10.9 fF, and 144 uS and 12.0 fF (scratch decks). The saturation margins (make margins, runs/margins, 2026-12-26) leave the detector's 4 um by 0.5 um bleeds 47 mV at ss_cold, under the 50 mV design target (row source_margin), and the comparator's tail 58 to 275 mV. When the amplitude loop is closed it needs a threshold of its own, off the qualifier's ref.

In the CI of commit bb5a71a (runs/2026-12-26-ci) row no_false_ready_mismatch holds in all 30 samples at each corner, and every row that held before still holds. The detector's loss at the open end rose from 0.057 to 0.198 mS at ss_hot (gneg), which took gneg_low there from 1.859 to 1.831 and the least amplitude from 382.0 to 373.7 mV; the band's edges rose by 0.02 to 0.19 GHz. Halving the step from 10 to 5 fs now moves the frequency at ff_hot by 0.111% where it moved 0.071%, so the step configuration reads band_low at 5 fs at both of its corners (57.518 GHz at ff_hot, 57.726 GHz at fast transistors, 1.08 V and 125 C); why the detector makes the transient more sensitive to the step is not known. In the quiet run of the ff_hot sample with the largest det - ref (sample 17, rerun with its waveforms on 2026-12-26), det trails ref after the enable and settles 5.0 mV above it, below that sample's trip, and the comparator's z dips from 1.32 to 0.89 V about 2 ns after the enable while x floats near 0.3 V, against the output inverter's threshold near 0.66 V, so osc_ok peaks at 24 mV.

**Quiet run ended before the edge it was to watch.** The quiet bench ran to 40 ns, while the clock's rising edges fall at 10.3, 20.3, 30.3 and 40.3 ns and the sequencer raises ready at the fourth edge after an enable at 2 ns when osc_ok is high from the enable (ready rose 38.5 ns after the enable in the wake bench, runs/2026-12-26-ci), so ready_max could not have caught a false ready; osc_ok, which ready follows, was read over the whole run. Cause: the run's length was taken as 38 ns after the enable without placing the clock's edges. Fix: the run ends at 45 ns. With a 0.1 ns step limit, `signoff sim` at the five corners with 30 samples each held osc_ok and ready low in all 150 runs (build/dev-quiet45-*, 2026-12-26, not kept; osc_ok peaked at 25.7 mV at ff_hot and det - ref at 5.05 mV), and so did CI (runs/2026-12-26-ci2, runs/2026-12-26-ci3). The waveforms of the ff_hot sample with the highest osc_ok (sample 15 of runs/2026-12-26-ci2, rerun with wrdata outside the repository) show the clock's rising edges at 10.37 to 40.37 ns, osc_ok's 25.7 mV peak at 4.07 ns while det trails ref by up to about 530 mV as the bias starts, and ready under 0.5 mV to 45 ns.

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

**Halving test of the tune decks.** At tt, tightening reltol from 1e-4 to 3e-5 moved f_low, f_mid and f_high by 0.023%, 0.057% and 0.228%, and cutting the step limit from 0.13 ps to 0.045 ps (half the mean step that gear takes in oscillation) moved them by 0.070%, 0.054% and 0.205%. Every amplitude moved by under 0.3% (runs/2026-12-23-tune, runs a to c). The low and mid decks then kept reltol=1e-4 and the 0.13 ps limit (they now run at 0.01 ps, "Band read low at the coarse time step" below). The tank settles at the first point in 3.5 to 7 ns after the start pulse, so the settling checks, not a fixed time, end each reading.

**Tolerance changes between stop and resume do nothing.** An `option reltol` given between a `stop` and a `resume` left the step count of a scratch oscillator deck unchanged (242 steps for 4 ns whether reltol went from 1e-3 to 1e-6 at 2 ns or stayed at 1e-3, against 537 with 1e-6 from the start), so a loose start-up with a tight reading window is not possible in one transient. An `alter` of a DC source between stop and resume does act, and the decks use it for the Vtune step.

**Strip peak over 1.6 V at tt.** With the fixed bias of the first cut the strip (the varactor gates at the open end) peaks at 1.780 V against vss and 1.513 V against vtune at tt, in the start-up and Vtune-step runs of tune (runs/2026-12-23-tune, run a), against the sg13_lv model cards' 1.6 V. The tank swings 0.53 V a side once Vtune reaches vcc and the loss halves. The row varactor_peak judges it, and the amplitude loop is the fix.

**Restart from a charged hold node.** The stuck bench now powers the macro down after its timeout, charges the detector's hold node to vcc less 0.3 V through a bench source while pd is high, lets go 7 ns before a second enable and keeps the pair's bases at vss. At tt the hold node still held 0.899 V at the enable, osc_ok rose to 1.20 V on a dead tank and ready rose to 1.20 V, so restart_ok = 0, and at ff_hot (1.019 V held) ready rose as well (stuck runs at tt and ff_hot, 2026-12-23). A first version charged the node to a fixed 0.6 V, which lies under the comparator's reference at ff_hot (0.72 V), so that corner passed without testing anything. That detector's hold node had no discharge path while off was high. The detector now has a discharge switch on the hold node driven by off (MH2), and the stuck bench reads restart_ok = 1.

**.noise stopped with a stale message.** The pn bench's noise analysis printed "Too many iterations without convergence" at every corner, although op and ac converged, and `.option sparse` (which the deck already held) did not help. The line just before it in the log reads "Noise input source vtune has no AC value". ngspice's noise analysis returned its "ac input not found" error for the input source, which had no `ac` value, and the frontend printed the message left by the first Newton attempt of the operating point that dynamic gmin stepping had then rescued, not the noise analysis's own error. A scratch resistor divider whose operating point converges at once prints "doAnalyses: ac input not found" for the same missing AC value. The deck now names the AC test current Iac as the noise input. The output noise, which the estimate uses, does not depend on that choice. pn_1mhz_dbc now reads -92.59, -82.05, -92.61, -94.12 and -91.59 dBc/Hz at tt, ss_hot, ss_cold, ff_cold and ff_hot (pn runs of 2026-12-23, runs/2026-12-23-tune).

**Singular first step at ss_hot.** With the loop open, every tune deck at ss_hot printed "Warning: singular matrix: check node xdut.xbias.net_337_15_n12_41" at the first Newton step of its operating point, a node between two series pieces of the drawn bias's rppd divider, which floats while the bias is off. Dynamic gmin stepping then converged, but the waveform tool rejects any run that prints the warning, so ss_hot gave no tune figure (tune at ss_hot, 2026-12-23). rshunt=1e12 (1 TOhm from every node to ground) removes it: the same operating point at ss_hot prints no warning with the option (`signoff sim` of an op-only copy of tune_mid.sp with and without it, 2026-12-23). Given to every bench through signoff/teklo.toml, the option made the wake run at tt abort at 29 ns with "Timestep too small" in the pair's HBT (the stopped CI of runs/2026-12-23-core), where the same run without it had reached ready. The option now sits in the three tune decks alone.

**Tune points read during the bias overshoot.** The tune decks read each point once the tank's half swing had moved by under 0.3% over a 0.5 ns chunk, which came 5.5 to 6.5 ns after the enable at tt and ff_cold. The drawn bias is then still overshooting: a block run of the analog blocks without oscillation (the model bench's bias deck at tt, run by hand in a scratch folder) shows the pair current rising about 4.5 ns after the enable to 20 mA, 2.4 times its settled 8.35 mA, and settling about 10 ns after the enable. The voltage-limited swing hardly follows the current, but the pair's capacitance does, so the frequency was read off a moving bias. The decks now read a point only once the supply current has also moved by under 0.5% over each of the last two chunks (a single chunk passed on the overshoot's peak at ff_cold, where f_mid then read at 5.5 ns). Read that way (runs/2026-12-24-tune, line at 1.29 pH), the points moved as below, and band_low, met before, read 58.465 GHz at tt and 58.788 GHz at ff_hot. The reading now comes 8 to 15 ns after the start, and a tune run costs 28 to 42 CPU minutes a corner against 16 to 20 before. At ss_cold the low deck stopped with "Timestep too small" in the pair's npn13G2 1.5 ns after its Vtune step at 15 ns.

| Corner | f_low (GHz), before / settled | f_mid (GHz) | f_high (GHz) | idd at vcc/2 (mA) |
|---|---|---|---|---|
| tt | 56.83 / 58.465 | 61.12 / 62.559 | 66.22 / 67.077 | 30.03 / 25.90 |
| ss_hot | 57.86 / 57.856 | 62.10 / 62.094 | 65.37 / 65.373 | 18.48 / 18.52 |
| ff_cold | 58.00 / 57.849 | 59.37 / 62.004 | 67.21 / 68.153 | 40.63 / 34.62 |
| ff_hot | 57.19 / 58.788 | 60.76 / 62.172 | 67.11 / 67.344 | 37.89 / 34.27 |

The settled band still has room: the least f_high (65.37 GHz at ss_hot) over the greatest f_low (58.79 GHz at ff_hot) is 1.112, against the 1.086 that 58 to 63 GHz needs. Every inductor of the differential mode is a line inductor, so the resonance scales as 1/sqrt(lstrip), and lstrip went from 1.29 to 1.36 pH (a factor of 0.974 on frequency), which puts the two ends near 57.3 and 63.7 GHz. Read again at the five corners, the band is 57.21 GHz at ff_hot for the highest f_low and 63.68 GHz at ss_hot for the lowest f_high (runs/2026-12-24-tune).

**Time step collapsed on a start-pulse edge.** With the longer runs, the low deck at ss_cold stopped with "Timestep too small" in the pair's npn13G2 at 16.501 ns, and the high deck at ff_cold at 6.5 ns, both at the time of an edge of the start-pulse source, whose edges stay breakpoints every 0.5 ns for the whole run although the latch has long gated the pulses off (runs/2026-12-24-tune). The start pulses now come from a behavioural source, which sets no breakpoints, and both decks then ran to the end. The model bench's figure of merit moved with the reference: against the settled reading the model is 1.45% low at tt (attempt 4 below). The wake bench kept its pulse source and stopped the same way at tt in the CI of commit 8b0187f ("Timestep too small" at 23.021 ns, after the kicks had stopped), so function_tt and the wake rows had no figure at tt. Its kicks now come from the same kind of behavioural source, and `make wake-record` at tt then ran to ready (ready_ns = 38.494, wakeup_ns = 5.253, 11 CPU minutes, build/wake-tt of commit 1162745 with that change).

**Band read low at the coarse time step.** The tune decks took a 0.13 ps step limit from a halving test made at tt on the schematic netlists of the first cut, and the line was centred on their readings. On the extracted core at ff_hot and Vtune = 0 the frequency rises as the limit falls: 57.44, 57.71, 58.07 and 58.17 GHz at 0.08, 0.04, 0.02 and 0.01 ps with trap, while the swing falls from 765 to 733 mV and the vcc current from 34.05 to 31.09 mA (runs/2026-12-25-step). Tightening trtol at 0.13 ps moved nothing, because the truncation-error control does not see the error. So band_low, read at 57.22 GHz at ff_hot in runs/2026-12-24-ci2, lay at about 58.1 GHz at ff_hot and 58.3 GHz at fast transistors, 1.08 V and 125 C, over the 58.0 GHz limit. signoff/teklo_step.toml now shows it: the frequency at Vtune = 0 at 20, 10 and 5 fs with trap on the extracted core at those two corners, with rows step_halving (the chosen step's halving moves it by under 0.1%) and band_low at that step. With the line at 1.36 pH and gear it read 57.873, 58.141, 58.267 and 58.340 GHz at 40, 20, 10 and 5 fs at fast transistors, 1.08 V and 125 C (runs/2026-12-25-step): each halving moved it by about half the last move (0.46, 0.22 and 0.13%), and trap moved it by 0.48 and 0.19% from 40 to 10 fs there with the line at 1.395 pH (0.61 and 0.28% at ff_hot). The finer runs that chose the method and step are in the note "Gear does not converge in the step" below. Cause of the sensitivity: the swing, not an element of the extracted varactor view. Spreading the array's junction areas evenly or dropping its strip-to-strip capacitors left the 0.08-to-0.04 ps move at 0.48%, while the same extracted core with its swing lowered to 626 mV by 250 Ohm across the open end moved by 0.008%, and with pre_layout=1 on the varactor lines (42% more capacitance, 656 mV) by 0.005%, also with the line shortened to bring the frequency back to 58.4 GHz (518 mV, runs/2026-12-25-step). So nothing in the view was removed. To pay for the fine step the tune decks start the macro with its bias on from the operating point (benches/teklo_running.sp, the macro less its sequencer, whose start the wake bench keeps), so a point is read 2.6 to 4.6 ns after the kick instead of after the bias's 10 ns overshoot. Fix of the band: the line goes from 1.36 to 1.395 pH per strip, from the converged band edges at 1.36 pH (the highest f_low 58.32 GHz at fast transistors, 1.08 V and 125 C, the lowest f_high 64.11 GHz at ss_hot, runs/2026-12-25-step) and f about as lstrip^-0.5. Read at 0.01 ps with the new line (runs/2026-12-25-tune), f_low is 57.256 GHz at ff_hot and f_high 63.336 GHz at ss_hot. The layout is unchanged: the ladder lies outside the drawn cells. `.options klu` ran the decks about 10% faster with the same waveform, but at ss_hot it reported singular matrices during the operating point's gmin stepping, where Sparse reports none, and at slow transistors, 1.32 V and 125 C the operating point failed with it, so the decks keep Sparse.

**Tune bench timed out in CI.** The CI of commit 75048a6 (runs/2026-12-25-ci) ran the fifteen tune decks at 0.01 ps beside the wake, gneg, model and other benches on eight cores, about 18 processes at once, and signoff stopped the tune command at its 60 minute time-out at ss_hot, ss_cold, ff_cold and ff_hot, where the low and high decks (about 28 CPU minutes each) had not ended; only tt gave figures. The time-out of the tune bench is now 120 minutes, that of the model bench, whose whole-circuit run is the tune bench's mid deck, 90 minutes, and that of the step bench 90 minutes. The tune figures at the other four corners were then taken by `signoff sim` of the same decks (runs/2026-12-25-ci). In the same CI the gneg bench at ss_hot gave no figure: the operating point of its second Vtune point failed after gmin and source stepping, with singular nodes at the bias's dummy npn13G2 (whose temperature had run to NaN) and between the series pieces of the drawn bias's rppd divider. With the line at 1.36 pH the same deck had passed, so the 1.395 pH line only moved the Newton path. A .nodeset of the three dummies' thermal nodes at ambient did not help (the same failure, `signoff sim` of gneg at ss_hot, 2026-12-25); rshunt=1e12, as in the tune decks, did: the eleven Vtune points ran, with one singular-matrix warning at the dummy, and ratio_low read 1.859 (runs/2026-12-25-ci). The `signoff sim` of tune at ss_hot then had its low deck refused for "Warning: singular matrix: check node q.xdut.xbias.x444.qnpn13g2#baseBP" in the gmin stepping of its operating point, the dummy's thermal NaN again, now that the bias is on there. The tune and step decks now get a .nodeset of every npn13G2's thermal node at ambient, written from the run's netlist by tools/teklo_wave.py, as the model bench's block decks do: an operating-point copy of that low deck prints the warning without them and none with them, at the same operating point (7.5123308e-02 V on the pair's emitter, 2026-12-25), and in the CI of runs/2026-12-25-ci2 every tune deck ran through with them.

**Gear does not converge in the step.** Runs of the step deck down to 2.5 fs at ff_hot (runs/2026-12-25-sweep) gave, with gear, 56.781, 57.119, 57.245, 57.347 and 57.465 GHz at 40, 20, 10, 5 and 2.5 fs, a move near 0.2% at every halving from 20 fs on, and at fast transistors, 1.08 V and 125 C 0.13% at both of the last two halvings. With trap the move fell by a factor of four from one halving to the next at ff_hot, 0.284% from 20 to 10 fs and 0.071% from 10 to 5 fs, and at fast transistors, 1.08 V and 125 C by less, 0.191% and 0.113% (57.458, 57.568 and 57.633 GHz, `signoff run signoff/teklo_step.toml` of the working tree, build/dev-step, 2026-12-25); a trap run at 10 fs cost 715 CPU s against 879 s for gear. The tune decks and the step deck therefore integrate with trap at 10 fs, and the step bench runs 20, 10 and 5 fs; step_halving is met at ff_hot and missed at fast transistors, 1.08 V and 125 C, where band_low is read at 5 fs. The two methods still differ at the finest steps (gear at 2.5 fs reads 0.10% above trap at 5 fs), and the amplitude falls by 0.9 to 2.1% at each halving with either method down to 2.5 fs, so the swing is not converged in the step (row step_convergence in signoff/pending). Models turned off one at a time in scratch copies of the kit's cards (the varactors' NQS and gate resistance, the npn13G2's self-heating and quasi-saturation) and tighter chgtol or trtol left the move as it was, and the varactor array alone at 0.9 V a side converged, so the cause was not found.

**CI over two hours.** The CI of commit 69cc63d did not end within 7200 s: its specification check took 4693 s and its faults 1515 s, and the step configuration, run after them, had not finished. Cause: fifteen tune decks at 0.01 ps, the low and high ones carrying a Vtune step and its settling (7 to 8 ns of simulation and 28 to 38 CPU minutes each), the model bench's fault rerunning its whole-circuit run at five corners, and a step bench whose 5 fs runs waited for the rest. Fix: each tune deck now reads its point alone (benches/tune.sp at three points, with settling checks every 0.25 ns at the same rates as before), and the Vtune steps, the amplitude's settling and the voltage peaks come from one run of benches/retune.sp at 0.04 ps (the retune bench); the fault cross_coupler_own_base aims at gneg_high, which it turns negative at every corner, instead of the open gneg_low, so its second entry against the model's amplitude is gone; and .ci/run starts every configuration at once. At ff_cold the three tune decks took 422, 513 and 806 CPU s and read the points at 1.85 to 3.6 ns, and the retune run 712 CPU s (`signoff sim` of tune and retune at ff_cold, build/dev-tune-ff_cold and build/dev-retune-ff_cold, 2026-12-25). The CI of commit a706009 then passed in 4107 s and 494 CPU minutes (runs/2026-12-25-ci2), still over the budget (ci_time). In it the stretch row loop_overshoot read 12.21% at ss_hot against 7.43% with the steps in the tune decks at 0.01 ps: the retune waveform at ss_hot shows the swing dipping from 750 to about 660 mV for about a nanosecond after the step back to Vtune = 0, then settling at 750 mV; the coarser step and the step taken from the settled vcc point, not from a separate deck, are the two differences, and which one moves it was not run.

**CI past 7200 s again.** The CI of commit 6ea9591, whose circuits and benches in CI are those of commit bb5a71a, did not end within the 7200 s of the CI machine; on this machine the same run had taken 6984 s and 903 CPU minutes (runs/2026-12-26-ci). Cause, from that run's records: the tune decks took 315 CPU minutes, the step configuration 139 (its 20, 10 and 5 fs runs 22, 44 and 73), the model bench 114, 90 of them its own run of the tune bench's mid deck, the retune bench 89 and the quiet bench's 150 runs about 48. The tune bench ran its three decks at once and the step bench its three, while signoff counts each as one job on one core, so about 22 ngspice processes shared the eight cores for the first hour, and the tune decks cost 388 to 453 CPU s per simulated nanosecond, against 257 to 289 s for the same decks, read at the same times, when run one at a time in runs/2026-12-26-ci2; the detector is not the cause (the first 1.2 ns of the low deck at ff_cold took 327 CPU s on the present detector and 315 s on that of commit 5b5a476, scratch runs of 2026-12-26 outside the repository). Fix: the model bench takes the tune bench's mid deck instead of running it again (tools/teklo_wave.py, run_shared: the deck's text with the run's models and cells names a folder in the run's output folder that both benches link to, and a lock makes the second wait for the first), the tune and step benches run their decks one after another, the tune bench its mid deck first, the step configuration drops its 20 fs runs, which could never be chosen (0.29 and 0.19% at their halving), and the quiet bench takes a 0.1 ns step limit, which read the same figures at tt to five digits. A scheduling estimate from the run's CPU times put the next CI at 76 to 90 minutes on eight cores. The CI of commit 9e7b1eb then passed in 4107 s and 529 CPU minutes with the same figures to the last digit printed (runs/2026-12-26-ci2): the tune decks of a corner took 34 to 49 CPU minutes, the 5 fs runs 24, and the model bench waited at three corners for the tune bench's mid deck, which that commit ran second. With the mid deck first, the CI of commit b84dfa7 passed in 4257 s and 549 CPU minutes with the same figures, and the model bench waited at no corner (runs/2026-12-26-ci3). It is still over the budget (ci_time).

## Planted faults

Two circuit slips stand in signoff/teklo.toml as `[[fault]]` entries, beside the sequencer's seq_ready_on_timeout. Each is a patch under signoff/faults/ that signoff applies to a copy of the project, which it then rebuilds with `make netlists layout folded` and on which it reruns one row at every corner of that row. Both patches change one word in layout/teklo_core.py and the matching label in the cell's xschem schematic, so the patched layout still matches its patched schematic and `signoff extract` runs on the copy (teklo_bias through `make folded`, teklo_pair by `signoff extract signoff/teklo_pair.toml teklo_pair`). The layout fault of the varactor array (varactor_strip_open, signoff/teklo_varactors.toml) is the third.

| Fault | Slip | Row | Without | With |
|---|---|---|---|---|
| vccs_header_on | The vccs header MH1 of teklo_bias has its gate on `on`, the enable's active-high phase, instead of `off` | pd_current at ff_hot (at most 2 uA) | 1.67 uA | 1037.7 uA, of which 1036.1 uA passes the header |
| cross_coupler_own_base | The coupler CCA1 of teklo_pair runs from the base ba to its own collector ta instead of tb | gneg_high (at least 2) | 6.03 at tt | -1.47 at tt |

The figures come from `signoff sim signoff/teklo.toml pd --corner ff_hot -j 2 --samples 0` and `signoff sim signoff/teklo.toml gneg --corner CORNER -j 2 --samples 0`, run on 2026-12-23 in a patched copy of commit 419cf39 and, without the patch, in the working tree (build/pd-clean and build/gneg-clean). With the header on in power-down, vccs stays at vcc and the rhigh base feeds of the follower and detector conduct into their power-down pull-downs. The same slip turns the header off while the macro runs, which the pd row does not see.

With the coupler on its own collector the pair has no cross-coupled loop left. It then loads the tank instead of cancelling its loss at every corner, and its capacitance at the open end falls from 67.7 to 30.5 fF at tt, which moves the resonance by AC up to 62.9 GHz at Vtune = 0. A model amplitude taken from this pair's conductance has nothing to sustain the oscillation.

| Corner | ratio_low | ratio_high | g_pair at Vtune = 0 (mS) | f_low by AC (GHz) |
|---|---|---|---|---|
| tt | -0.553 (3.174 without) | -1.468 (6.034 without) | +4.63 (-24.93 without) | 62.92 (56.78 without) |
| ss_hot | -0.484 | -1.157 | +4.29 | |
| ss_cold | -0.586 | -1.594 | +4.26 | |
| ff_cold | -0.644 | -1.836 | +5.37 | |
| ff_hot | -0.442 | -1.184 | +4.38 | |

gneg_low is open at ss_hot without the fault (1.78, signoff/pending), so that corner alone cannot show the catch. The other four pass without the fault (runs/2026-12-23-ci-core) and fail with it.

**A fault aimed at an open row.** In the CI of commit 8b0187f the faults check failed on cross_coupler_own_base: its row, gneg_low, is still open at ss_hot (1.83 against 2), and signoff counts a catch only on a check that passes without the fault. Cause: the fault was aimed at the row that the pair's slip moves most, without regard to that row's standing. Fix: the entry was first listed in signoff/pending and the same patch was aimed a second time at the model's amplitude (cross_coupler_own_base_model), which reran the model bench with its whole-circuit run at five corners. The entry now aims at gneg_high, which is met at every corner and which the slip turns negative at every corner (the table above), and the second entry is gone.

**The fault check reran the whole specification.** `signoff run signoff/teklo.toml --only faults -j 2` started the two patched runs and, beside them, a clean run (`signoff run --only =spec --items=`) with an empty item list, which began the three tune decks at tt. It was stopped after about 45 s, so it reported no verdict. The patched pd run had finished by then and failed as intended (pd_current 1037.68 uA at ff_hot), and the patched gneg run had started four of its five corners. Whether a whole `signoff run` does the same is not known, because none was run.

### Datasheet plots

tools/datasheet_plots.py draws the datasheet's curves from run records, and `make datasheet-plots` runs it with a Python that has the packages of requirements.txt. Each plot is a small PNG at 120 dpi, titled with what it shows, with a caption that names its source (model, schematic or extracted core) and the records it was drawn from. The band and amplitude limits are read from signoff/teklo.limits.toml.

| Plot | Shows | Read from |
|---|---|---|
| doc/tuning.png | frequency against Vtune at the five corners, the model's curves with the transistors' band_low and band_high as markers at 0 and vcc, and the 58.0 and 63.0 GHz limits | MODEL_RECORDS/curve-CORNER.csv (default runs/model), CI_RUN/values.csv (default runs/2026-12-23-ci-core) |
| doc/amplitude.png | output amplitude against Vtune at the five corners, the transistors' amplitude row as a bar across the tuning range, and the 300 mV limit | the same |
| doc/wakeup.png | outp - outn of the wake run at tt with its envelope, the enable, the envelope's entry into 10% of its final value and the rising ready, and the start of oscillation enlarged | WAKE_RUN (default build/wake-tt) |

`make wake-record` runs the wake bench at tt into build/wake-tt (about 10 CPU minutes) and writes the commit it ran on to build/wake-tt/commit.txt. Neither is committed. The script checks every record before it draws anything and exits with a message on a missing file, a garbled or missing value, a model record that is not 41 points from 0 to vcc, a CI record without one of the three rows at one of the five corners, or a wake waveform without its ready column. `--plots wakeup` draws the wake plot alone.

The committed plots come from `make datasheet-plots CI_RUN=runs/2026-12-24-ci`: doc/tuning.png and doc/amplitude.png from runs/model and that CI record, and doc/wakeup.png from the wake run at tt of that CI (build/signoff/teklo/spec/wake/tt of the clone of commit 26ac317, copied to build/wake-tt with the commit in commit.txt, as `make wake-record` would write it): enable at 2.09 ns, the envelope within 10% 5.25 ns after it (wakeup_ns = 5.253), and ready 38.41 ns after it (ready_ns = 38.494 from the deck's scheduled enable). The captions were first cut off at the figure's right edge and are now wrapped at 125 characters. No picture of the whole core is made, because the three drawn cells are not placed in a common layout and the line is a model.

**The wake waveform had no ready.** wake.txt held outp - outn, pd and vddd, so the ready edge could not be read from it. The wake bench now writes v(ready) as a fifth column, and tools/teklo_wave.py reads the first four as before.

**The wake plot of the test record came out at 112.5 kB.** The antialiased 4 GHz waveform of the generated wake run compressed badly. The waveform is now drawn without antialiasing, which gives 74 kB for that record and 76 kB for the wake run at tt.

## Layout

The core is drawn by layout/teklo_core.py from the kit's PCells, and `make layout` writes build/layout/teklo_varactors.gds, teklo_pair.gds and teklo_bias.gds (one KLayout process, about 3 s). `make plots` renders doc/teklo_varactors.png, doc/teklo_pair.png and doc/teklo_bias.png from those files, at 20 pixels per um or narrower where a cell is longer than 100 um. Each cell's device sizes sit in one table at the top of the script (VARACTORS, PAIR, BIAS_PMOS, BIAS_LOOP, BIAS_NMOS, BIAS_RES and BIAS), in the schematic's values, so that a resized schematic changes only its table. Every figure below comes from `signoff run -j 2 signoff/CELL.toml` or `signoff extract` on 2026-12-23, unless the entry names another run. The last runs used the pair and bias schematics as they stood at 07:22 UTC, unchanged from the copy that the layouts were drawn to.

| Cell | Drawn | Size (um) | Area from LVS (um2) |
|---|---|---|---|
| teklo_varactors | 16 sections at a 5 um pitch, each with a six-finger sg13_lv_nmos per strip node (gates to a Metal2 pin, sources and drains to one vtune strap), substrate ties between sections | 80.6 x 8.0 | 644.5 |
| teklo_pair | four npn13G2 of Nx=4 in ABBA on a shared substrate ring, the two 10 um cap_cmim couplers mirrored below the row, one 16 um rppd tail standing beside the ring at each end, and each side's rhigh feed and pull-down below its outer device | 51.5 x 33.2 | 1710.1 |
| teklo_bias | one row of pMOS in a vcc well, the loop pair in its own well on lt, the nMOS, the resistors standing under a channel of 18 Metal3 tracks, a shorted npn13G2 dummy beside the replica, and the cap_cmim on vbp and lg at the end of the row (the pg filter cap_cmim at its start) | 390.3 x 20.8 | 8117.2 |

The core is 10471.8 um2 in all, of which the bias is three quarters. The bias is one row, so its channel runs the whole 390 um although most tracks serve a few devices. The pMOS feed (MP2, 144 fingers of 2 um) alone is 91 um long, and MP1, MT1 and MRS add another 104 um.

LVS merges what the schematic writes as one device. Each varactor node is drawn as one PCell of six 1.5 um fingers (w=9u, ng=6), which Magic extracts as six devices of w=1.5u and netgen matches against the schematic's m=6 line. Each pair transistor is drawn as two Nx=4 halves, which signoff matches against the schematic's Nx=8 device under its own name (the same held for two Nx=1 halves of the first pair's Nx=2). In the bias, parallel schematic units are drawn as the fingers of one PCell (MN1 and MN2 as ng=4, MR1 to MR6 as ng=12), and the loop pair MLA and MLB as two ng=10 halves each in the order A B B A. ROS and RVS are drawn as two and four series rppd of 10 um and 12 um, which LVS merges into the schematic's 20 um and 48 um. The dummy npn13G2 has every terminal on vss and is dropped by LVS. The Rfloat lines in the extracted netlists are the resistor bodies, which Magic writes as nets of their own with their wiring capacitance.

The pair's open end, extracted (signoff extract signoff/teklo_pair.toml):

| Capacitance (fF) | ta | tb |
|---|---|---|
| to vss | 6.14 | 6.23 |
| to the tail node e | 3.35 | 2.94 |
| to the far base (bb for ta, ba for tb) | 1.11 | 1.28 |
| to the own base | 0.41 | 0.21 |
| between ta and tb | 1.14 | 1.14 |

The cell rows, on the extracted netlists at the five corners:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pair.gneg_ms, drawn (mS) | at least 15 | 25.03 | 16.95 | 25.67 | 33.93 | 22.63 |
| pair.gneg_ms, schematic (mS) | | 26.78 | 18.04 | 27.35 | 36.55 | 24.36 |
| bias.vbp_margin_v, drawn (V) | at least 0.13 | 0.255 | 0.210 | 0.111 | 0.329 | 0.448 |

The pair's bench (benches/cell_pair.sp) feeds the bases from a 540 uA replica of one pair unit, an npn13G2 of Nx=1 with the bias cell's 5.4 um rhigh base resistor and 2 um rppd emitter resistor, so that the pair runs at about 8.5 mA as in the core. Its limit of 15 mS leaves the schematic 17% of margin at ss_hot. The bias bench (benches/cell_bias.sp) pulls det to vss through an rppd and holds ref at 0 V, so the threshold side of the loop pair stays above the det side and the sink MLS stays off, and it loads vbp with the new pair's feeds and its 10 Ohm tail.

**Varactor bulks on an untied substrate.** The first array failed LVS with the 32 varactor bulks on a net of their own. The ptap1 PCell insets its Metal1 from its diffusion, so the substrate ties stopped 0.03 um short of the vss rails. The rails now overlap the ties (signoff extract teklo_varactors).

**Open-end wiring too heavy (first pair).** With every bus of the pair drawn across the whole cell, extraction gave 5.0 fF between ta and tb, and the coupler's bottom-plate strap ran over a collector strap of the opposite side. The tank and base buses now end at their last tap, the bottom-plate straps run outside the transistor row, and the couplers are 3 um apart. The pair now carries 0.71 fF between ta and tb, 4.53 fF from ta to vss and 3.45 fF from tb to vss (signoff extract teklo_pair). ta carries 1.1 fF more than tb, because its bus lies 2.2 um further from the row, so the A collector straps and its coupler strap are longer. Giving both tank buses the same span raised ta to tb to 1.07 fF and still left 0.9 fF between their loads to vss (signoff extract teklo_pair), so the shorter buses were kept. The schematic's estimate in spice/teklo_core.sp was 1.5 fF a side and 0.5 fF across.

**Open end unbalanced (resized pair).** With ta on the outer bus, as in the first pair, extraction gave 7.01 fF from ta to vss against 5.39 fF from tb, with 0.80 fF between them (signoff extract teklo_pair). The ta bus has to reach both outer devices and runs 35 um, where tb runs 19 um. The ta bus now lies next to the row and tb outside it, so the two B collector straps are the long ones. That balances the loads to vss (6.14 and 6.23 fF) at the cost of 0.34 fF more between ta and tb, where the B straps cross the ta bus. DRC, LVS and the pair's row were run again on this layout.

**Pair DRC (first pair).** The first pair had Metal1, Metal2 and Metal4 islands under the minimum area at single via stacks (M1.d, M2.d, M4.d), ring rails 0.14 um from the ties' Metal1 (M1.b), base pull-downs drawn on top of their own buses (M2.b) and a 0.2 um notch between a coupler plate and its strap (M5.b). The via stacks now have two rows, the rails overlap the ties, the pull-downs sit below the control buses and the straps abut the plates.

**Bias DRC (first bias).** The gate contacts' Metal1-to-Metal2 vias came 0.165 um from the source and drain fingers (31 M1.b errors), single gate contacts were under the Metal1 area (M1.d), and the vss tie rail ran into the npn13G2 substrate ring (npnG2.c, Cnt.b). The gate bars moved 0.1 um down with a wider Metal1 pad, and the rail stops short of the ring.

**vbp headroom at ss_cold.** The resized bias still reads vcc less vbp of 0.111 V at ss_cold against the 0.13 V budget, and 0.210 V at ss_hot and 0.255 V at tt (teklo_bias row). `signoff sim signoff/teklo_bias.toml bias --corner ss_cold --schematic` reads the same 0.11063 V, so the miss comes from the bias sizing, not from the layout. The row's limit stays at the budget, so signoff/teklo_bias.toml fails at spec until the bias is resized. The first bias read 0.099 V there.

**Extracted varactors lose a quarter of their capacitance.** The extracted section reads 8.91 fF and a Q of 8.78 at Vtune = 0 at tt, against 11.41 fF and 5.66 on the schematic, and 4.53 fF against 5.74 fF at Vtune = vcc (cell bench benches/cell_varactors.sp). Extraction writes pre_layout=0 on every MOS line, and the kit's model card makes the overlap length, the charge length and the gate fringe capacitance depend on it. The same extracted netlist with pre_layout=1 reads 12.21 fF and a Q of 6.06 (ngspice run of the signoff deck at tt with only that flag changed), so the wiring adds 0.8 fF and the flag removes 3.3 fF. Not fixed: the line must be re-centred on the extracted varactors.

The macro's gneg bench shows what this does to the band. The table compares the first drawn varactors, pair and bias, before the pair and bias were resized, with their schematics of that time (`signoff sim` of benches/gneg.sp with --samples 0 on a scratch copy of signoff/teklo.toml that adds the three layouts, follower, detector and comparator on their schematics, and the core's estimated wire loads still in spice/teklo_core.sp). f_low is read by AC, which at tt reads about 1.2 GHz below the transient.

| Corner | f_low by AC (GHz), drawn / schematic | f_high by AC (GHz) | ratio_low | ratio_high | pair capacitance at Vtune = 0 (fF) |
|---|---|---|---|---|---|
| tt | 58.16 / 55.66 | 66.20 / 65.38 | 2.22 / 1.62 | 4.04 / 3.19 | 31.2 / 25.5 |
| ss_hot | 57.64 / 55.48 | 64.66 / 64.09 | 1.16 / 0.89 | 1.82 / 1.55 | 31.4 / 25.6 |
| ss_cold | 57.89 / 55.60 | 65.39 / 64.74 | 1.92 / 1.36 | 3.56 / 2.73 | 29.9 / 24.0 |
| ff_cold | 58.70 / 55.89 | 67.75 / 66.66 | 3.51 / 2.45 | 7.27 / 5.33 | 30.1 / 24.4 |
| ff_hot | 58.51 / 55.83 | 67.18 / 66.21 | 2.16 / 1.62 | 3.87 / 3.17 | 31.2 / 25.7 |

The low end of the band moves up by 2.2 to 2.8 GHz, so band_low (at most 58.0 GHz from the transient) is expected to fail at every corner on the drawn core. The conductance ratios rise because the extracted varactors lose less (line and varactor loss at Vtune = 0 falls from 7.6 to 5.1 mS at tt), not because the pair gains. The extracted array also holds 192 single-finger varactors with the RF network where the schematic holds 32 lines of m=6, which is the cost that the tune run met before (see "Varactor fingers cost CPU" above).

The tune bench on the same scratch configuration and the same first layouts at tt confirms both. It reads f_low = 58.71 GHz (band_low missed, 56.92 GHz on the schematic in runs/2026-12-23-ci), f_high = 66.85 GHz, amp_min_mv = 587, idd_ma = 18.7 and vce_max_v = 1.666 (collector_peak missed, 1.56 on the schematic), and it took 2450 CPU seconds against 430 s for the schematic run at tt in runs/2026-12-23-ci. The band rows on the drawn core therefore need the line re-centred, and CI needs a cheaper varactor netlist, for example a project netlist (`extracted = "path"`) that folds each node's six extracted fingers back into one m=6 line with Magic's capacitances.

**Extracted fingers folded for the macro's benches.** The macro's benches load the varactor array and the bias as extracted. Magic writes the array as 192 single fingers with their RF networks and the bias as 431 fingers (350 in the 288 um feed, the 160 um diode and the other wide pMOS), and each costs the transients a device evaluation per finger. layout/fold.py (make folded) folds fingers whose nodes and sizes agree into one line with m, sums their junction areas over the group, keeps every capacitor that Magic extracted, and gives each folded line the name of its schematic device. The folded and unfolded arrays read the same section capacitance and Q to five digits at tt (8.9061 fF and 8.7819, 4.5311 fF and 19.123, `signoff sim` of the section bench with `extracted` pointing at each). The kit's mismatch model scales its sigma by 1/sqrt(m l w), so a folded line carries the mismatch of the fingers that it replaces. signoff renumbers the devices of an extracted cell all the same, so the gneg deck's probes of the bias devices (their vds and vdsat) voided its run. Those margins moved to benches/margins.sp, which `make margins` runs on the schematics at the five corners (runs/margins), and gneg keeps only node voltages and the pair's collector current.

**Band of the extracted core.** With the drawn array the band moved up, and the capacitor corner moves it by about 4.8% between ss_hot and ff_hot, so the 1.5 um fingers left a ratio of only 1.041 between the lowest f_high and the highest f_low over the five corners, against the 63/58 = 1.086 that the band needs (gneg by AC, runs/2026-12-23-band). 2.0 um fingers gave 1.067 and 2.5 um fingers 1.090, so the fingers are now 2.5 um (schematic and layout script), and the section rows of signoff/teklo_varactors.toml were set for that section (c_low at least 12 fF and c_high at most 7 fF, about 5% outside its five-corner spread of 12.2 to 13.7 fF and 6.2 to 6.7 fF; the earlier 8 and 5 fF belonged to the 1.5 um section). With the pair drawn as well (about 6 fF more at each open end than the schematic's estimate) the ratio is 1.087, and lstrip = 1.29 pH centres it: 58.03 GHz at ff_hot for f_low and 63.05 GHz at ss_hot for f_high by AC (gneg, 2026-12-23). There is no margin left at either end. The wider fingers and the smaller inductance also raise the loss at the open end, so the least start-up ratio at ss_hot fell to 1.78.

**A single start pulse came before the bias.** The tune decks gave one start pulse 2 ns after the operating point, while the resized bias ramps vbp over about 5 ns, so the pulse decayed before the pair had gain and every deck at ff_hot stopped with "the tank did not start within the run" (tune at ff_hot, 2026-12-23). The decks now pulse every 0.5 ns from 2 ns until the tank passes 10 mV, with the bench latch of the wake deck, and each pulse carries C_eq times 1 mV with C_eq from gneg at tt (197 fF at Vtune = 0, 151 fF at vcc, and 165 fF at vcc/2 in tune_mid and wake).

## Open failures

**f_high does not converge with the tolerance.** At Vtune = vcc the tune_high deck reads 65.870, 66.020 and 66.162 GHz at reltol 1e-4, 3e-5 and 1e-5, about 0.2% for each factor of three, and at reltol=3e-6 the transient aborts at 1.3 fs with "Timestep too small" on node vtune (runs/2026-12-23-tune, runs a, b, d and e). A step limit of 0.045 ps at reltol=1e-4 reads 66.005 GHz, and method=trap reads 65.849 GHz at the 0.13 ps limit and 65.959 GHz at 0.065 ps (runs f and g). The strip swings 0.53 V a side there with the fixed bias, and the varactors, which then pass through their abrupt C-V step in every cycle, are suspected to need the finer steps, but this is not confirmed. Every refinement raises f_high, so the committed deck (reltol=1e-4) reads the low side and band_high is judged pessimistically. The high deck does not meet the 0.1% halving rule. The smaller swing that the amplitude loop will hold may change this, so the test is to be repeated on that circuit. The decks now run at 0.01 ps (section Benches, "Band read low at the coarse time step"), where the step was not halved at Vtune = vcc.


**Mid point at ss_cold read during a slow drift.** In the CI of runs/2026-12-24-ci2 the tune bench's mid deck at ss_cold read 61.03 GHz at 18.71 mA at 14.5 ns after the enable, where the same deck on the same core had read 60.46 GHz at 20.13 mA in runs/2026-12-24-ci, and model_match at ss_cold moved from 0.68% to 1.60% with it. The other four corners and the low and high decks at ss_cold read within 0.02%. A copy of that deck kept running past its reading (build/cold-mid, 2026-12-24, the run's own header and netlist, stopped by hand at 24 ns, so it wrote no waveform and gave no frequency after the reading) shows the supply current rising to 20.6 mA at 9 ns, at the bias's overshoot after the enable, then falling by 0.8 to 1.4% every 0.5 ns to 18.72 mA at 14 ns, and steady at 18.70 to 18.73 mA from 14.5 to 24 ns, with the tank's peak at 1.3163 V at 14.5 ns and 1.3162 V at 24 ns. The deck's check asks that the swing moved by under 0.3% and the supply current by under 0.5% over each of the last two chunks of 0.5 ns, and near the top of that overshoot two chunks can pass it, so the earlier run read the point about 4 ns too soon. The figures of runs/2026-12-24-ci2 are the settled ones, and model_match at ss_cold stands at 1.60%. Still to do: a check that cannot pass at a turning point (the same trend over three or more chunks, or a least time after the bias's settling), in the single tune deck too, before the halving test of the regulated swing.

## Model

rtl/teklo_vco.sv is the real-number model of the macro's pins. It holds the real sequencer, whose bias_en starts the tank, and its qualifier drives the sequencer's osc_ok. The model works on the differential half circuit: the 16-section ladder is folded back from the differential short to the open end, with each section's varactor taken at its own swing, and the open end adds the pair, the followers with the mixer model, the detector and the routing. The frequency is the lowest rising zero of the open end's susceptance between 40 and 80 GHz, and the held swing is the one at which its conductance is zero. The envelope after the bias has settled is the van der Pol solution from 0.5 mV a side. Every number comes from a parameter file, whose format is the comment above the reader in the model. The tables hold the block runs at the corner's supply and temperature; temp_c moves only the line resistance, and vcc moves the varactor's gate-to-channel voltage.

The model bench (`signoff sim signoff/teklo.toml model --corner CORNER --samples 0 -j 2 --out build/NAME`) runs `python3 tools/teklo_model.py bench`. It runs the block decks two at a time in the run folder, writes teklo_vco.params there, runs the model with benches/teklo_vco_bench.sv in Icarus at vcc/2, and runs benches/tune_mid.sp through tools/teklo_wave.py. `make model-records` runs the same block decks and the model at 41 Vtune points at the five corners (benches/model.toml, `python3 tools/teklo_model.py records`) and writes runs/model/.

| Block deck | What it gives | CPU at tt (min) |
|---|---|---|
| var_1, var_2 | the varactor array driven at vcc +/- A sin(wt), 60 GHz, in stairs of Vtune and A (21 points of vcc - Vtune centred on vcc/2, 12 swings) | 0.98 |
| pair_56, pair_66 | the pair on its own bias (det on vss, bench iref mirror, en high) driven in 12 stairs of swing, 1.1 ns each, at 56 and 66 GHz: G, C and DC current | 1.13 |
| load | followers with the mixer model and the detector with the comparator, each on its own bias, by AC from 40 to 80 GHz | 0.01 |
| load_ls | followers, detector and comparator on one bias, driven in the same stairs at 60 GHz: the change of G, C and follower gain with the swing, and the supply current | 0.80 |
| line | strip and routing capacitance through cparasitic, the strip resistance at the corner, lstrip and TC1 as spice/teklo_line.sp and spice/teklo.sp write them | 0.00 |
| bias | all analog blocks in power-down, then enabled: power-down current, the time to 90% of the pair's settled current, the rest current | 0.13 |
| trip_0.2, trip_0.4 | the qualifier driven by a sine whose amplitude rises at 0.2 and 0.4 V/ns: the trip amplitude and the detector's delay from the two | 0.14 |

The follower and detector rows add the change with the swing at 60 GHz to the AC rows at every frequency.

### Results

Runs of 2026-12-24 at commit 248c828 on the extracted core (varactors and bias folded, pair extracted by signoff), follower, detector and comparator on their schematics. The transistor columns are benches/tune_mid.sp as tools/teklo_wave.py reads it.

| Corner | f model (GHz) | f transistors (GHz) | error_pct | amp_mv model / transistors | wakeup_ns | pd_ua | CPU blocks / whole (min) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 61.651 | 61.121 | 0.867 | 720.0 / 632.4 | 5.08 | 0.0066 | 3.19 / 2.98 | build/model-tt |
| ss_hot | 61.497 | 62.098 | 0.968 | 454.7 / 407.2 | 6.61 | 0.150 | 3.09 / 7.27 | build/model-ss_hot |
| ff_cold | 61.069 | 59.368 | 2.864 | 896.6 / 786.0 | 4.02 | 0.0048 | 3.92 / 3.39 | build/model-ff_cold |

A corner takes 5 to 9 minutes on two cores. The wake bench read 5.27, 8.00 and 4.14 ns at these corners in runs/2026-12-23-ci-core. ss_cold and ff_hot were run by make model-records alone (runs/model, 2026-12-24): the model reads 61.679 and 61.349 GHz and 556 and 848 mV at vcc/2 there, and 1.666 uA in power-down at ff_hot, where the pd bench read 1.67 uA. The block runs took 3.7 to 4.5 CPU minutes a corner in those records, against 3.1 to 3.9 in the bench runs above, with other jobs on the machine.

In the CI of runs/2026-12-24-ci (commit 26ac317, line at 1.36 pH, tune_mid reading the settled circuit), the model bench read:

| Corner | f model (GHz) | f transistors (GHz) | error_pct | amp_mv model / transistors | CPU blocks / whole (min) |
|---|---|---|---|---|---|
| tt | 60.044 | 60.939 | 1.469 | 723.3 / 629.3 | 3.52 / 8.31 |
| ss_hot | 59.901 | 60.451 | 0.911 | 462.5 / 420.2 | 3.36 / 7.62 |
| ss_cold | 60.049 | 60.461 | 0.682 | 560.7 / 499.8 | 4.05 / 5.61 |
| ff_cold | 59.460 | 60.385 | 1.532 | 899.0 / 786.6 | 3.57 / 8.33 |
| ff_hot | 59.750 | 60.525 | 1.281 | 850.7 / 756.0 | 3.12 / 6.00 |

The model reads low at every corner, least at the slow corners, where the swing is smallest, which fits the common mode at 2f of attempt 3 below. model_match is met at ss_hot and ss_cold and missed at the other three.

### Attempts and failures

**AC loads read the follower at small signal (attempt 1).** With the followers and the detector taken by AC alone, the model read 61.871 GHz and 1223 mV at tt against 61.121 GHz and 632 mV (1.23%, bench functions run by hand on the tt header and netlist of a signoff run, build/model/devrun). At the held 0.73 V a side the follower is compressed: a driven transient gives a gain of 0.48 a side against 0.79 by AC, and 44.3 fF against 41.4 fF at its input. The load now comes from driven stairs on the shared bias (deck load_ls), added to the AC rows. At tt the model then reads 61.645 GHz and 721 mV (attempt 2, build/model-tt of 2026-12-23, 0.857%), and 61.651 GHz with the later stair changes (the table above). At ss_hot it meets the row (0.97%), and at ff_cold it misses it (2.86%).

**tune_mid reads during the bias overshoot.** After the enable the pair current of the extracted bias rises to 20 mA, 2.4 times its settled 8.3 mA, about 6 ns after the enable at tt, and rings for about 10 ns (deck bias, tt). tune_mid reads its point at 6.0 to 6.5 ns at tt and 5.5 ns at ff_cold, when the tank's swing has settled but the bias has not: the pair draws 20.2 mA in oscillation at tt there, against 16.0 mA once the bias has settled. A copy of tune_mid with the start pulses moved from 2 to 16 ns reads the settled circuit, at about 17 CPU minutes a run:

| Corner | tune_mid (GHz, mV, mA) | start at 16 ns (GHz, mV, mA) | model against the settled run |
|---|---|---|---|
| tt | 61.121, 632.4, 30.0 (read at 6.5 ns) | 62.565, 618.2, 25.9 (build/model/devrun/late) | -1.47% |
| ff_cold | 59.368, 786.0, 40.6 (read at 5.5 ns) | 62.077, 769.0, 34.4 (build/model/devff/late) | -1.63% |

The model stands for the settled state, so its error against tune_mid at tt (0.86%) and ff_cold (2.86%) is largely the bench's reading time, and at ff_cold the reading moves f_mid by 4.6%. The tune bench's other points are started and read the same way, so the band rows are read during the overshoot as well.

At ff_cold the miss comes from the reading time: against the settled copy the model is 1.6% low, as at tt, and every change that brings it closer to the settled circuit moves it further from tune_mid's reading there, so no further attempt was made at that corner.

**The common mode at the open end lowers the pair's and the varactors' capacitance (attempt 3, analysis).** Against the settled copy at tt the model reads 1.5% low. A run of that copy with meters on the open end (build/model/devrun/insitu_late) gives the pair 106.6 fF and -11.93 mS at 0.726 V a side, where its block rows give 112.6 fF and -12.8 mS, and the first varactor 18.95 fF where its rows give 19.50 fF. The open end carries 96 mV of common mode at twice the frequency and sits 8.6 mV below vcc, because the class-C pair's common-mode current flows into the line. Block runs driven with that common mode reproduce most of it (varactor 18.99 fF, pair 110.3 fF and -11.86 mS), and shifting the model's pair rows by -6 fF and its varactor rows by -3% moves it to 62.59 GHz against 62.65 GHz. The line alone in the pair deck's common-mode path gives only 63 mV, so the varactors' and loads' common-mode currents matter as well, and a block run that reproduces it would be the tank itself. The model keeps the differential describing functions.

**Icarus and the parameter reader.** Icarus 13 binds a string parameter override only to a literal (`.PARAMS(PARAMS)` fails with "Unable to bind variable"), so the harness names the file by a define, and the default teklo_vco.params in the working folder serves the bench. It also reads "\r" in a string literal as r (the reader split line_r_ohm at the r), has no string getc method, and rejects `table` and `solve` as names. The reader compares character codes and indexes strings.

**Varactor stairs read too early.** A window that begins at the end of a Vtune or swing ramp still holds the ramp's transient, which at 1 mV gave -10 mS and C 10% high (deck var at tt). Each stair is read over its last cycle, half a cycle after the ramp, and the 1 mV stairs have two cycles more, because at ff_cold the channel at vcc - Vtune = 0.51 V took longer (C moved 1.35% within the stair, build/model-ff_cold before the change).

**Singular node of the dummy npn at ss_hot.** The pair decks at ss_hot printed "singular matrix: check node q.xbias.x444.qnpn13g2#collCI" at the operating point, and the bench refuses such a run. The decks with the bias now set rshunt=1e12 as the tune decks do. In the varactor decks the same option made the first time step collapse at ss_cold ("Timestep too small; time = 4.22391e-15", make model-records), so they go without it. At ss_cold the pair deck at 56 GHz then stopped with "Timestep too small" in an npn13G2 at 9.2 ns, at the end of the ramp to 0.95 V a side (make model-records), and passed with reltol=3e-4 or with trap. A deck whose time step collapses is now run once more with reltol=3e-4, and the bench prints retried_decks (1 at ss_cold in runs/model). The shunt did not remove the cause, the dummy's thermal node running to NaN, and the qualifier decks later met it with the new comparator (section Outputs), so the decks with the bias now also start every npn13G2 at ambient temperature.

**The common mode needs every element's large-signal common-mode admittance (attempt 4, analysis).** With tune_mid reading the settled circuit, the model bench at tt (build/model-tt0, commit b129a1b) reads 62.559 GHz for the transistors against 61.651 GHz for the model, so error_pct is 1.45. The block runs took 3.86 CPU minutes and the whole circuit 9.31. The decks below were run by hand on that run's header and netlist (build/dev/blocks). Each has the pair at 0.726 V a side and 62.65 GHz, and each is read over 8 to 20 cycles once the pair current has settled.

| Drive of the pair | C (fF) | G (mS) | Pair current (mA) |
|---|---|---|---|
| pure sine, 15 ns | 113.07 | -12.75 | 17.04 |
| plus the in-situ common mode (96.4 mV at 2f, 13.7 mV at 4f, -8.3 mV DC) and the 10 mV third harmonic, with the loads on the shared bias, 15 ns | 110.14 | -12.10 | 17.15 |
| the open end in place: line, varactors at vcc/2 through 1k, pair, followers with the mixer model, detector, comparator and routing on one bias, the differential forced by a floating source and the common mode left to the circuit, 5.3 ns | 108.99 | -11.87 | 16.47 |
| settled circuit (build/model/devrun/insitu_late) | 106.6 | -11.93 | 15.98 |

The open end in place reproduces the common mode, 95.7 mV at -6.9 degrees against 96.4 mV at -7.5 degrees in the settled circuit, with the phase taken as cos(2wt - phase) against the drive's sin(wt). The pair's capacitance is linear in the common mode's phasor but depends strongly on its phase. At 96 mV it is 113.5, 110.4, 108.0 and 107.3 fF at phases of -30, 0, 30 and 90 degrees, and the third harmonic alone moves it by under 0.1 fF. In the model, 6 fF less on the pair moves the frequency by 0.90% and 3% less on every varactor by 0.60%. The drop in the section's DC level (8.3 mV, from the rail and the line's resistance) moves it by only 0.12%.

The common mode cannot be built from small-signal parts, because the open end sits near a common-mode resonance. By AC, the even-mode impedance of the line, the varactors, the loads and the routing is 15.2 Ohm at -29 degrees at 125 GHz, with the resonance at about 112 GHz. Take the pair's common-mode current at zero common mode (6.8 mA) and its self-admittance from the driven runs (58 mS at 39 degrees). With that AC impedance they give 55 mV at -60 degrees, against 96 mV at -7 degrees in the circuit. The route that holds needs a common-mode drive at 2f in two phases on the pair, varactor and load decks. From those runs come each element's large-signal common-mode admittance and the change of its fundamental admittance with the common mode. The model would then solve its ladder in even mode at 2f and correct each element by its own common mode. That means about twice today's block runs, and neither the build nor the three bench corners fit the time set for this attempt, so nothing was changed.

The open end in place is no cheaper route. It holds only at its own frequency, because the common mode's phase moves by about 5 degrees a GHz: at 56 GHz and 0.7 V it gives 106 mV at 26 degrees and 111.9 fF. It costs about 0.65 CPU minutes a nanosecond, 5.42 CPU minutes for the 12 stairs of a pair run. It also leaves the pair 2.4 fF and 0.5 mA above the settled circuit. Every block drive of the same waveform gives the pair 0.5 to 1.2 mA more than the settled circuit does, and no run found the cause. Longer pair stairs would not help. The pure-sine pair settles from 112.45 fF at 1.2 ns after the ramp to 113.07 fF after 3 ns, against 112.6 fF in the rows, which would move the model further down.
