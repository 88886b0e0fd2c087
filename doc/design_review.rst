TEKLO design review
===================

The plan was reviewed before any circuit was drawn, by hand calculation from the
kit's model files against the specification and the locked limits. Each finding
below was worked as a concrete failing case, the architecture was changed as the
fix says, and no limit was eased. The last column names the test or run of this
project that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An sg13_lv_pmos accumulation varactor (source, drain and n-well on
       vtune) with the RF model: its charge passes RBULK and RWELL, which
       scale with NF, so omega R C does not depend on width and Q is below 1
       at 60 GHz. The ladder then resonates near 71 GHz at both ends.
     - serious
     - Inversion-mode sg13_lv_nmos varactor (gate on the strip, source and
       drain on vtune, bulk on vss), simulated with rfmode=1.
     - benches/varactor.sp prints C and Q at 60 GHz for both connections at
       Vtune = 0, vcc/2 and vcc; rows band_low, band_high, gneg_low,
       gneg_high.
   * - DR-2
     - Power-down at ff_hot with follower and detector bases fed from vcc
       through rhigh and pulled to vss: 1.3 to 2.3 mA against 2 uA.
     - serious
     - Base feeds come from vccs, a rail switched by a pMOS header in
       teklo_bias that is off in power-down.
     - Row pd_current (benches/pd.sp at ff_hot).
   * - DR-3
     - A 45 ns wake run ends before ready can rise (ready comes 31 to 57 ns
       after the enable), so wake.ready reads 0 from a working circuit.
     - serious
     - The wake run stops 5 ns after ready, and at 120 ns at most.
     - Rows function_tt, function and wakeup (benches/wake.sp).
   * - DR-4
     - Follower at ss_cold and 63 GHz: the emitter sits 0.10 to 0.15 V above
       vss, and a saturated sink large enough for 2.5 mA adds about 65 fF,
       so the output reaches 180 to 250 mV against 300 mV.
     - serious
     - Follower sized on that case: Nx of 8 or more, a pull-down of 3.5 mA at
       50 mV with little capacitance, at least 0.2 V per side at its base,
       and its input capacitance counted in the resonator's end load.
     - Row amplitude at every corner, read at Vtune = 0, vcc/2 and vcc
       (the tune command, benches/tune.sp at the three points).
   * - DR-5
     - gneg at ss_hot, Vtune = 0, with the pair sized for a ratio of 3 at tt:
       gm falls and the tank loss rises, so the ratio reads 1.4 to 2.15.
     - serious
     - The pair is sized at ss_hot and Vtune = 0 for 2.5; the collector peak
       is printed against vce_max at the fast corners.
     - Rows gneg_low, gneg_high and gneg_mismatch (benches/gneg.sp);
       tune.vce_max_v.
   * - DR-6
     - The followers' negative small-signal input conductance, subtracted
       from the tank loss, lets a pair with a true ratio of 1.7 read 2.3.
     - serious
     - The tank loss is the sum of each part's own conductance taken alone
       at the oscillation frequency, with a negative load part counted as
       zero, and each part is printed.
     - Rows gneg_low and gneg_high (benches/gneg.sp prints each part).
   * - DR-7
     - An .ic of 1 mV across the open end drives a DC loop current round the
       shorted line and stores about 24 dB more energy than the stated
       charge; in wake a single early kick decays before the pair has gain.
     - serious for wake, minor for tune
     - The start is a bench current pulse carrying C_eq x 1 mV into the open
       end, once after the operating point in pn, and every 0.5 ns from the
       start in tune and from the enable edge in wake until the tank passes
       10 mV.
     - Rows wakeup and function; the start of benches/tune.sp and
       benches/retune.sp.
   * - DR-8
     - ff at vcc = 1.08 V, Vtune = 0, with the accumulation varactor: the
       low-end C falls and f_low moves to 58.7 GHz.
     - serious
     - The inversion varactor is strongly inverted at Vtune = 0 at every
       supply, and the band is budgeted from the 1.08 V low end.
     - Crossing runs of the tune bench (make crossings, recorded under
       runs/); rows band_low and band_high.

Second review
-------------

A second reading of the plan against the specification raised five more
cases. Each was checked against the circuit or the benches as built, and the
result is kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A detector reference that sits low (for example 40 mV at ff_hot, where
       the 75 mV per-side trip moves the emitter node by only about 33 mV)
       holds osc_ok high with no oscillation. The wake bench only runs a
       tank that starts, so a macro that reports ready from a dead tank would
       pass every row.
     - serious
     - The comparator offset is an rhigh drop from a tail mirrored off vbn,
       meant to follow the detector's temperature slope (make qualifier
       sweeps its trip point), and a bench holds the pair's bases at vss with the
       detector and comparator running.
     - Row no_false_ready (benches/stuck.sp): osc_ok and ready stay low and
       timeout rises, at every corner (met at all five in the CI run of
       2026-12-23).
   * - SR-2
     - At the fast corners vcc is 1.32 V, so a collector peak under 1.6 V
       leaves 0.28 V of tank swing per side, and no row judged the printed
       vce_max_v.
     - serious
     - The collector-emitter peak is a gating row of the project.
     - Row collector_peak (tune.vce_max_v at most 1.6 V, every corner). Still
       missed at ff_cold and ff_hot (1.66 and 1.69 V, CI run of 2026-12-23)
       and listed in signoff/pending until the amplitude loop holds the swing.
   * - SR-3
     - The iref pin had no stated range, and a bench mirror on its own
       supply could both hide a mirror that loses its current at 1.08 V and
       push the opened pin above vcc in power-down, where the current back
       into vcc would make idd_ua read low.
     - serious
     - The reference input is an nMOS diode behind the series switch, the
       bench mirror runs from the macro's vcc source, and the pd bench counts
       current either way through the vcc and iref pins.
     - Row iref_headroom (tune.iref_margin_v at least 0.25 V); row
       pd_current (benches/pd.sp).
   * - SR-4
     - A pd pulse shorter than a clock period, or pd raised with the clock
       stopped, could leave ready high if ready were cleared only through
       the synchronised pd.
     - serious
     - pd and rst_n clear bias_en, ready, timeout, the counter and both
       synchronisers asynchronously, and ready returns only after a new
       qualification.
     - tests/seq/tb_teklo_seq.sv: a 6 ns pd pulse after ready, and pd with
       the clock stopped.
   * - SR-5
     - The binding rows could pass on schematics while the drawn core adds
       about 3 fF of differential wiring at the open end, which is the whole
       f_high margin at ss_hot.
     - serious
     - The tune, gneg, wake, pd and model benches are to load the extracted
       varactors, pair and bias with the ladder attached, and the open-end
       wiring is budgeted in the schematic as cparasitic loads.
     - The varactors, pair and bias are drawn (layout/teklo_core.py), each
       with its own configuration (DRC, LVS, extraction and one row), and
       signoff/teklo.toml simulates every binding row on their extracted
       netlists, with the pair's own wiring in place of the estimate.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was run at the five corners (gneg, tune, varactor, pd, wake at
tt, an 11-point Vtune sweep of gneg and the operating point of each block),
and its netlists were read. Findings FR-1 to FR-10 come from those runs. The
plan was then revised with an amplitude loop, voltage-limit rows and a
headroom budget, and a reading of the revised plan against the first-cut
netlists gave AR-1 to AR-6. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - gneg operating point: the pMOS that feeds the replica keeps 0.1 to
       0.2 V, so the replica gets 385 uA at tt against 600 uA, 220 uA at
       ss_cold and 536 uA at ff_hot, and the ss_hot ratio is 0.89.
     - serious
     - The replica feed is a 288/0.25 um pMOS from a 160 um diode at 300 uA,
       the replica one Nx=1 unit on 165 Ohm, and the vbn units 4/0.25 um.
       The replica reads 353 uA at ss_cold (from 220 uA), 525 uA at tt and
       681 uA at ff_hot. vcc less vbp is 110 mV at ss_cold against the
       130 mV budget, and two sources stay under the 50 mV margin (the
       comparator tail at ss_hot, -21 mV, and the replica feed at ss_cold,
       -9 mV). Not met.
     - make margins (benches/margins.sp on the schematics, runs/margins); row
       vbp_headroom of signoff/teklo_bias.toml on the drawn bias; both in
       signoff/pending.
   * - FR-2
     - 11-point Vtune sweep of gneg: the least ratio lies inside the band
       (1.20 at Vtune = 0.48 V at ss_cold against 1.36 at Vtune = 0), and
       the rows at the two ends miss it.
     - serious
     - gneg sweeps 11 Vtune points and prints ratio_sweep_min. The pair is
       two Nx=8 devices at about 8.3 mA with 150 fF couplers. The least
       ratio at ss_hot is 1.78 on the extracted core, under 2 and the
       2.5 target, because the wider varactor fingers that the band needs
       and the smaller line inductance raise the loss. Not met at ss_hot.
     - Project row gneg_sweep (gneg.ratio_sweep_min at least 2) in
       signoff/teklo.toml, at every corner.
   * - FR-3
     - tune at ff_hot: the strip, which is the varactor's gate, peaks near
       1.82 V against vss, and the collector-emitter peak is 1.69 V, over
       the model cards' 1.6 V.
     - serious
     - Two project rows judge the peaks over the whole tune runs, start-up
       and Vtune steps included. The amplitude loop that is to hold them
       does not (see FR-4), so both are missed.
     - Rows varactor_peak (tune.strip_peak_v) and collector_peak
       (tune.vce_max_v), at most 1.6 V, in signoff/teklo.toml; in
       signoff/pending.
   * - FR-4
     - tune: the tank loss halves from Vtune = 0 to vcc, so a fixed bias
       gives 203 mV at the output at ss_cold and overstresses the devices at
       ff.
     - serious
     - A pMOS pair in teklo_bias compares the detector's held peak with a
       threshold made from the detector's replica level and drives an 8:1
       sink from vbp through a 1 ns pole, with a 50 uA dead zone. Four loops
       were tried (doc/design_notes.md, "Loop does not hold the strip
       peak"). With the 10 Ohm tail the pair's swing barely follows vbp, so
       the loop has too little authority. Closed, it squegged at ff and kept
       the wake-up amplitude from settling (runs/2026-12-23-loop), so the
       macro runs with the loop open. Three more loops acted on a
       current-limited tail (an nMOS under each tail rppd, gate vt); they
       met the strip limit at ss_hot but cycled at ff_cold and held 1.84 V
       at tt, because the tail's swing doubles for about 50 mV on vt
       (doc/design_notes.md, "A current-limited tail does not give the
       loop a stable actuator either"). Not met.
     - tune prints each step's overshoot and settling; row loop_settling
       (at most 10 ns) gates CI and the stretch row loop_overshoot prints
       the 10% target.
   * - FR-5
     - tune at tt: the follower passes about 0.68 of the tank swing, and less
       at ss_cold, where its emitter sits about 0.18 V above vss.
     - serious
     - The outputs bench drives the follower at the held swing and prints its
       gain. 340 mV comes from 0.35 V a side at ss_cold (gain 0.49 a side).
       Driven from 2 Ohm sources, which the follower's negative input
       conductance cannot make oscillate, the follower gives 0.81 and 0.78 a
       side at ff_cold and ff_hot, short of 0.9. A resized follower on
       branch follower gives 0.923 and 0.918 (make outputs) but adds 4.3 fF
       to the open end and is not merged until tune runs at every corner.
       Not met.
     - benches/outputs.sp (not in CI; scratch runs of 2026-12-23). The row
       amplitude on the macro judges the output at every corner.
   * - FR-6
     - pd at ff_hot: 1.99 uA against 2 uA leaves no margin for mismatch or
       extraction.
     - serious
     - pd prints each leakage path. A series switch stops the sinks in
       power-down. The feed pMOS's off current grows with the width that its
       saturation margin needs, so the 1 uA target is not met.
     - Row pd_current at ff_hot (1.67 uA); benches/pd.sp prints each path.
   * - FR-7
     - CI: 62 minutes on eight cores and 306 CPU minutes, so a two-core
       machine would pass the 120-minute limit.
     - serious
     - Each Vtune point is its own deck started from its own operating point,
       and the tune command runs the three at once. Halving tests chose the
       tune decks' step (doc/design_notes.md). The drawn varactors and bias
       are simulated with their parallel fingers folded into m lines
       (layout/fold.py), which keeps the cost of the schematic.
     - CI time in README.md (runs/2026-12-23-ci-core, 2734 s and 290 CPU minutes, over the budget; pending ci_time).
   * - FR-8
     - pn: .noise stops with "Too many iterations without convergence"
       although op and ac converge, so the stretch row has no figure.
     - minor
     - The noise input source had no AC value, and ngspice printed the
       message left by the operating point's first Newton attempt instead of
       its own error. The deck names the AC test current as the input and
       prints a Leeson estimate.
     - Stretch row phase_noise (pn.pn_1mhz_dbc), at every corner.
   * - FR-9
     - gneg sweep at tt: 57.3 to 64.9 GHz lies inside Vtune = 0.48 to
       0.84 V, with under 4 GHz/V elsewhere.
     - minor (no row)
     - Kept. A staggered varactor bias is later work, and the layout keeps
       one vtune strap a section so that it stays possible.
     - gneg prints the 11-point curve at every corner, recorded in
       README.md (runs/2026-12-23-core).
   * - FR-10
     - tune at tt, Vtune = vcc/2: a 50 mV step of vcc moves the frequency by
       about -0.74 GHz, as much as the opposite step of Vtune, because the
       varactor's gate sits at vcc.
     - minor (no row)
     - Kept as a property of the architecture. A varactor gate biased from a
       reference is later work.
     - None yet. Pushing is to be printed by a short run for the datasheet.
   * - AR-1
     - ff_cold start at full current: with a ratio near 8 the tank reaches
       its open-loop swing within 0.2 ns, before a detector with a 1 pF hold
       node can cut the bias, and the same cut starves ss_hot.
     - serious
     - pg slews the replica feed up, so vbp reaches its full value about
       5 ns after the enable, and the detector's hold node is 38 fF. The
       tune decks read the strip peak from the start. The cut was checked at
       ss_hot and ff_cold, and it squegs at ff_cold in the loops tried.
     - Row varactor_peak over the whole tune runs; row loop_settling.
   * - AR-2
     - ff_hot Vtune step to vcc: a 25% overshoot on 0.23 V gives a 1.61 V
       strip peak, and the detector's VT term moves the held amplitude by
       about 23 mV over temperature.
     - serious
     - The loop threshold is the detector's replica level plus a 10 kOhm
       drop of 33 uA, less a 25 kOhm return to vss, so it carries the
       replica's Vbe term. It moves with the rppd corner by about 10%, so an
       absolute 1.50 V is not held.
     - Row varactor_peak at ff_hot and ff_cold.
   * - AR-3
     - ss_cold at the intended 600 uA: vbp would be about 1.14 V, above the
       1.08 V supply.
     - serious
     - The replica runs one Nx=1 unit at low density, with 165 Ohm of
       degeneration, from a wide 0.25 um feed. vcc less vbp at ss_cold is
       110 mV against the 130 mV budget. Not met.
     - Row vbp_headroom of signoff/teklo_bias.toml; make margins.
   * - AR-4
     - ss_cold amplitude: the follower's down-swing clips, and a tank
       amplitude of 0.225 V a side gives only 243 to 279 mV.
     - serious
     - The follower's pull-down bias and base feed were resized for the held
       swing; see FR-5.
     - Row amplitude at ss_cold (CI run runs/2026-12-23-ci-core); benches/outputs.sp.
   * - AR-5
     - CI: wake must run to ready plus 5 ns and tune must read after the loop
       settles, so 150 CPU minutes cannot hold at the first cut's cost per
       step.
     - serious
     - The budget is built from each bench's measured CPU time per simulated
       ns (runs/2026-12-23-tune/README.md), tune is split over three runs
       and the Vtune steps over a fourth, and every run stops once its
       figures are taken.
     - CI time in README.md (runs/2026-12-23-ci-core).
   * - AR-6
     - Re-enable: in power-down the bleed stops and the hold node keeps its
       charge, so osc_ok reads high on a dead tank and the pair restarts at
       the cut current.
     - minor
     - The hold node is discharged while off is high.
     - Row no_false_ready_after_pd (stuck.restart_ok): the stuck bench
       charges the hold node during a power-down and enables with the pair
       held off.

Review of the drawn core and of the revised loop plan
-----------------------------------------------------

The drawn core was rerun from a clean clone and three held-out runs were made
(CR-1 to CR-10), and the revised plan for the amplitude loop was then worked by
hand from the kit's model cards (LR-1 to LR-5). The table gives the state of
each finding on the main line. Rows that stay open are in signoff/pending with
their best figure. Work on branches dev-tune and dev-outputs was merged into
commit 3a0548b (branch ci-3a0548b), whose CI failed at tune at ff_cold and at the
model bench at ss_hot and ff_hot (doc/design_notes.md, "Work not merged after
the CI of commit 3a0548b"), so the main line keeps the circuits and benches of
commit c238885.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - tune at ff_cold with the loop open: strip 2.23 V and collector-emitter
       2.05 V against 1.6 V. The pair on a 10 Ohm tail runs voltage-limited
       class C, so its swing follows neither vbp nor a tail gate.
     - serious
     - A tail mirror on the loop's bounded control current, a tail
       capacitor, a replica half-circuit and an integrating loop. Built on
       branch dev-loop (attempts 8 to 14 in doc/design_notes.md): at
       ff_cold the loop holds 0.189 V a side without squegging, but a
       1 kOhm Vtune step still takes the strip to 1.68 to 1.71 V, while a
       ramp to vcc in 20 ns leaves it at 1.547 V (attempt 14, scratch
       ramp deck). Not on the main line.
     - Rows collector_peak and varactor_peak (open, signoff/pending); the
       tune bench's peaks over the whole run; no loop bench yet.
   * - CR-2
     - active_current 30.03 mA at tt, a row the first cut met.
     - serious
     - The running current is to be what the loop leaves. Open with the
       loop.
     - Row active_current (open, signoff/pending).
   * - CR-3
     - The band with the swing regulated moves f_low up at the fast
       corners, and the open end's fixed capacitance leaves little ratio.
     - serious
     - The open end was budgeted from the gneg bench's parts (table in
       doc/design_notes.md, Outputs, on branch dev-outputs). The resized
       follower adds about 5 fF, which a line of 1.32 pH instead of 1.36 pH
       would make up; both stay on branch dev-outputs (CR-9). The
       re-centring with the loop closed waits for the loop.
     - Rows band_low and band_high at five corners in CI.
   * - CR-4
     - Pushing at tt follows the unregulated swing (+0.79 GHz for +50 mV).
     - minor (no row)
     - To be printed by a short run once the swing is regulated.
     - None yet.
   * - CR-5
     - The truncated-waveform cases were no longer read by any test.
     - serious
     - The two cases are made again in the format of a tuning point's record
       (output, tank and Vtune source): a Vtune step after 12 cycles of the
       point, and a point's record cut in the middle of a line. The tune
       command reads each as one of its three points and must fail with its
       message and print no figure. Branch dev-tune holds the same tests for
       the single deck's format.
     - make test, tests/test_wave.py, test_bad_tune_input_fails_without_figures
       (the short_12_cycles.txt and cut_mid_line.txt cases).
   * - CR-6
     - osc_ok did not rise at 100 mV a side at four corners.
     - serious
     - The comparator's second-stage pull-up was as wide as its tail, which
       doubled its threshold. It was halved, and the threshold resistor set
       to about 0.9 kOhm, which put the trip at 7.8 to 12.8 mV, between the
       pair-held-off case and the detector's rise at 100 mV a side (branch
       dev-outputs). With it the model bench's qualifier decks printed a
       singular matrix at ss_hot and ff_hot in the CI of 3a0548b, from the
       bias's dummy npn13G2, whose thermal node ran to NaN. The block decks
       now start every npn13G2 at ambient temperature, and the comparator
       is merged with that change.
     - Row comparator_trip of signoff/teklo.toml (outputs.trip_100mv_ok at
       five corners); the model bench at ss_hot and ff_hot.
   * - CR-7
     - ss_cold: vbp 110 mV under vcc against 130 mV, replica feed in
       triode.
     - serious
     - The replica half-circuit fed from vccs through rppd is on branch
       dev-loop, with the pMOS feed removed. Not on the main line.
     - Row vbp_headroom of signoff/teklo_bias.toml (open); make margins.
   * - CR-8
     - CI 1898 s and 219 CPU minutes; three near-copy tune decks run as one
       job.
     - serious
     - One deck, benches/tune.sp, run twice by parameter (a start at
       Vtune = 0 with a ramp to vcc, and a start at vcc/2), each point read
       once steady to 1% and each run stopped once its figures are taken, on
       branch dev-tune. The ramp run costs about 53 CPU s/ns at tt with the
       swing open, and at ff_cold it did not end within the bench's 60
       minutes in the CI of 3a0548b. The main line runs benches/tune.sp
       once at each point and the Vtune steps in benches/retune.sp.
     - The tune command prints each run's CPU time; CI time in README.md
       (row ci_time, open).
   * - CR-9
     - The macro's follower gained 0.78 to 0.81 a side at 1.32 V.
     - serious
     - A resized follower (Nx=3, 0.6 pF couplers, 32 um sinks) gives 0.926
       and 0.920 at ff_cold and ff_hot and 338 mV from 0.35 V a side at
       ss_cold, on branch dev-outputs. With it the tune bench's ramp run
       stopped with a collapsed time step at ff_cold, so it is not merged.
     - Row follower_gain_ff in signoff/pending; the outputs bench prints the
       transfer at five corners in CI.
   * - CR-10
     - The frequency at Vtune = vcc rose with every refinement of the step.
     - minor
     - The halving test is to be repeated on the single deck with the swing
       regulated.
     - Row tune_high_step_check in signoff/pending.
   * - CR-11
     - Extracted core read up to 2% low above a 0.01 ps step.
     - serious
     - Tune decks with trap at 0.01 ps (halving moves 0.11 to 0.13%), bias
       on from the operating point; line 1.395 pH.
     - Rows step_halving and band_low of signoff/teklo_step.toml; tune.
   * - CR-12
     - Under mismatch a still tank raised osc_ok (16 of 30 at ff_hot).
     - serious
     - Averaged detector devices, 0.83 swing coupling, a matched comparator,
       and the open loop's threshold current kept off ref.
     - Row no_false_ready_mismatch (quiet, 30 samples a corner); make qualifier.
   * - LR-1
     - ss_hot at 0.40 V held swing with the bases near vccs: the pair's least
       collector-emitter voltage falls to 0.11 to 0.22 V.
     - serious
     - The single tune deck of dev-tune prints the pair's least
       collector-emitter voltage (tune.vce_min_v, 0.155 V at tt with the loop
       open). vbp at the tail's saturation plus 50 mV is part of the dev-loop
       design.
     - None on the main line.
   * - LR-2
     - The band against the start-up target: a larger pair would take
       f_high at ss_hot to about 62 GHz.
     - serious
     - The start-up ratio is to come from current density. On dev-loop the
       per-emitter rppd cost ratio (1.686 at ss_hot in attempts 8 to 10),
       and a 2000 um tail device raised it to 1.876 on the schematics
       (attempts 12 to 14), where the tail runs in triode at 1.08 V.
     - Rows gneg_low and gneg_sweep (open); the capacitance budget in
       doc/design_notes.md.
   * - LR-3
     - A 700 to 1000 um tail gate fed by a small mirror input has its pole
       near the loop's crossover.
     - serious
     - On dev-loop the tail gate is a 140 um diode with a precharge follower
       at the enable (attempt 13). A wider tail device that lowered this
       pole made the loop squeg at ff_cold (attempt 12). Not on the main
       line.
     - No loop bench yet (row amplitude_loop in signoff/pending).
   * - LR-4
     - A Vtune step through 1 kOhm halves the loss in about 1.2 ns, faster
       than any loop of tens of megahertz.
     - serious
     - The single tune deck of dev-tune ramps Vtune to vcc in 20 ns, the
       specified slew, and reads the peaks over the ramp and the settling
       from its end. The main line steps Vtune through 1 kOhm in
       benches/retune.sp.
     - Rows collector_peak, varactor_peak, loop_settling and loop_overshoot
       on the retune bench.
   * - LR-5
     - The tune bench's CPU time would exceed the CI budget.
     - serious
     - One deck in two runs, each read once steady to 1% (dev-tune). At tt it
       costs 33.5 CPU minutes with the swing open, against 24 planned. The
       main line runs its tune decks one at a time and shares the mid deck
       with the model bench: CI 4257 s, 549 CPU minutes.
     - Row ci_time in signoff/pending; runs/2026-12-26-ci3.
