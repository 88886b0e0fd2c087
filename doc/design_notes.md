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

## Open failures

**.noise does not converge.** The pn bench's noise analysis stops with "Too many iterations without convergence" at its operating point, although the op and ac analyses of the same deck converge. Raising itl1 and moving the noise analysis ahead of the loss run did not help. The phase-noise row (a stretch row) has no figure.

**Tune frequency not converged to 0.1%.** The step rule asks that halving the step move the frequency by under 0.1%. At tt the tune deck's f_high moved by 0.08% when its step limit was halved, but by 0.24% when reltol went from 1e-4 to 3e-5 (65.896 to 66.053 GHz), because gear's own step control, not the limit, sets the step. Looser settings moved it by 0.4 to 0.8%, so the tune deck keeps reltol=1e-4. The same runs show f_mid still rising at the end of its 2.5 ns step (from 59.9 to 60.9 GHz over the last 0.7 ns), since the varactor array charges through the 1 kOhm vtune source (runs/2026-12-23-step). Not yet fixed. One run per Vtune point, each starting from its own operating point, removes the settling, and a tighter tolerance or step is to be chosen by the same test.
