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
       (benches/tune.sp).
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
       end, once after the operating point in tune and pn, and every 0.5 ns
       from the enable edge in wake until the tank passes 10 mV.
     - Rows wakeup and function; the start of benches/tune.sp.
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
       meant to follow the detector's temperature slope (its trip point is
       not swept yet), and a bench holds the pair's bases at vss with the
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
     - Not built yet: the drawn cells are listed in signoff/pending.
