# TEKLO

TEKLO is a 60 GHz-band voltage-controlled oscillator hard macro for the transmit and local-oscillator chain of an FMCW radar chip, in IHP SG13G2. Its resonator is a quarter-wave slow-wave coplanar stripline, shorted to vcc at its far end and loaded at every one of its 16 sections by a pair of inversion-mode sg13_lv_nmos varactors whose source and drain node is Vtune. The varactor array, the pair and the bias are drawn, and every row is simulated on their extracted netlists with the ladder attached. An npn13G2 pair at the open end, cross-coupled through cap_cmim, cancels the tank loss. Emitter followers take the tank voltage to the mixer, and a peak detector with a comparator tells a synthesisable sequencer that the oscillator runs. The macro runs from 1.08 to 1.32 V over -40 to 125 C and has a power-down pin.

```
                 vcc ── short-circuit termination (10 pH, 2 pF cap_cmim)
                  │
   ┌──────────────┴───────────────────────────────┐
   │ teklo_line: RLRC ladder, 16 sections          │   outside the drawn core
   │ teklo_varactors: six fingers per strip node ──┼── vtune   (drawn)
   └──────────────┬───────────────────────────────┘
           ta, tb │ open end
   ┌──────────────┼──────────────┬──────────────────┐
 teklo_pair   teklo_follower  teklo_detector ─► teklo_comparator ─ osc_ok ─► teklo_seq
   ▲              │ outp, outn                                               │  ▲
   │ vbp          ▼ mixer (40 fF ∥ 1 kΩ per side)                            │  clk, rst_n, pd
 teklo_bias ◄─ iref                               bias_en ◄─────────────────┘  ready, timeout
```

## Results

Every figure below comes from the CI run of 2026-12-23 in runs/2026-12-23-ci-core: `bash .ci/run` in a clean clone of commit b10649c on eight cores with an empty environment, which passed with SIGNOFF OPEN. The varactor array, the pair and the bias are simulated as drawn and extracted (capacitance only, the varactors and bias with their parallel fingers folded by layout/fold.py), the follower, detector and comparator on their schematics with estimated wire loads, and the line as its RLRC model. signoff labels such runs "on the schematic", because not every cell is drawn. Frequencies and amplitudes are from transients (the tune command, read by tools/teklo_wave.py), ratios from AC (benches/gneg.sp). The amplitude loop is left open (spice/teklo.sp). A blank means that the row is not judged at that corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| band_low, f at Vtune = 0 (GHz) | at most 58.0 | 56.83 | 57.86 | 57.29 | 58.00 | 57.19 |
| band_high, f at Vtune = vcc (GHz) | at least 63.0 | 66.22 | 65.37 | 65.72 | 67.21 | 67.11 |
| amplitude, least differential peak (mV) | at least 300 | 632 | 349 | 498 | 786 | 770 |
| gneg_low, ratio at Vtune = 0 | at least 2 | 3.17 | 1.78 | 3.15 | 4.77 | 2.40 |
| gneg_high, ratio at Vtune = vcc | at least 2 | 6.03 | 2.92 | 6.13 | 10.35 | 4.55 |
| gneg_mismatch, least of 30 samples | at least 2 | 2.92 | | | | |
| gneg_sweep, least of 11 Vtune points, project row | at least 2 | 3.17 | 1.78 | 2.93 | 4.71 | 2.40 |
| active_current (mA) | at most 25 | 30.03 | | | | |
| pd_current (uA) | at most 2 | | | | | 1.67 |
| collector_peak, Vce peak (V), project row | at most 1.6 | 1.81 | 1.50 | 1.64 | 2.05 | 1.96 |
| varactor_peak, strip peak (V), project row | at most 1.6 | 1.98 | 1.68 | 1.78 | 2.23 | 2.17 |
| loop_settling after a Vtune step (ns), project row | at most 10 | 1.04 | 1.21 | 0.86 | 1.21 | 1.23 |
| loop_overshoot (%), stretch | at most 10 | 0.16 | 12.45 | 0.06 | 0.04 | 0.04 |
| iref_headroom (V), project row | at least 0.25 | 0.50 | 0.39 | 0.32 | 0.64 | 0.71 |

| wakeup (ns) | at most 30 | 5.27 | 8.00 | 8.07 | 4.14 | 3.54 |
| function (ready raised) | 1 | 1 | 1 | 1 | 1 | 1 |
| no_false_ready, no_false_ready_after_pd, project rows | 1 | 1 | 1 | 1 | 1 | 1 |
| phase_noise at 1 MHz, Leeson estimate (dBc/Hz), stretch | at most -85 | -98.9 | -95.7 | -98.7 | -100.2 | -98.4 |

f_low at ff_cold reads 57.9998 GHz, so band_low is met with no margin there. The supply current at the fast corners (38 to 41 mA) and the peaks show what the open loop costs. Each row that is missed stands in signoff/pending with its reason. The crossings of supply, temperature and passives (runs/crossings, schematic netlists) meet every row that the corners meet except the amplitude at ss_best_hot (227 mV).

### Tuning curve

Oscillation frequency by AC (gneg, the resonance of the whole loaded core) at 11 Vtune points from 0 to vcc, in GHz, from the gneg runs of runs/2026-12-23-core, on the netlists that CI of runs/2026-12-23-ci-core ran. The transient differs from AC by -1.5% to +2.8% at the low end and reads 1.7 to 3.7% higher at the top, where the swing is largest. Most of the tuning lies between 0.4 and 0.7 of vcc, where the inversion varactor's C-V step sits.

| Corner | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 (x vcc) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.78 | 56.92 | 57.12 | 57.43 | 58.01 | 59.55 | 63.16 | 64.15 | 64.27 | 64.37 | 64.49 |
| ss_hot | 56.27 | 56.45 | 56.72 | 57.15 | 58.02 | 60.07 | 62.34 | 62.79 | 62.89 | 62.97 | 63.05 |
| ss_cold | 56.26 | 56.42 | 56.66 | 57.12 | 58.45 | 62.27 | 63.03 | 63.11 | 63.18 | 63.26 | 63.36 |
| ff_cold | 57.35 | 57.45 | 57.60 | 57.81 | 58.19 | 59.03 | 62.29 | 65.56 | 65.75 | 65.89 | 66.04 |
| ff_hot | 58.03 | 58.17 | 58.36 | 58.62 | 59.03 | 59.77 | 61.56 | 65.19 | 66.48 | 66.68 | 66.83 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vcc | supply | Analog supply, 1.08 to 1.32 V, entering at the line's short. |
| vss | ground | Common ground. |
| vddd | supply | Sequencer supply, at the same voltage as vcc. |
| vtune | analog in | 0 V to vcc, the varactors' source and drain node. |
| iref | analog in | 100 uA into the pin. The pin sits at an nMOS diode voltage behind a pMOS switch, at least 0.25 V below vcc (row iref_headroom), so a pMOS mirror on vcc can feed it. |
| outp, outn | analog out | Follower outputs, each for 40 fF and 1 kOhm to vss. |
| clk | digital in | Reference clock, 100 MHz. |
| rst_n | digital in | Asynchronous reset, active low. |
| pd | digital in | Power-down, active high. Its falling edge is the enable. |
| ready | digital out | Oscillation qualified: the detector's output has been high for two synchronised cycles. |
| timeout | digital out | No qualification within 32 clock cycles. |

pd high or rst_n low clears bias_en, ready, timeout and the sequencer's counter and synchronisers at once, without the clock. ready and timeout return only after a new qualification.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| teklo_varactors | xschem/teklo_varactors.sch, drawn | Six sg13_lv_nmos fingers (2.5 um by 0.13 um, rfmode=1) per strip node, gate on the strip, source and drain on vtune, bulk on vss |
| teklo_pair | xschem/teklo_pair.sch, drawn | Two npn13G2 (Nx=8, drawn as ABBA halves) on a shared 10 Ohm rppd tail, 150 fF cap_cmim cross-couplers, rhigh base feeds from vbp, nMOS base pull-downs |
| teklo_bias | xschem/teklo_bias.sch, drawn | iref switch, nMOS input diode (vbn), replica npn13G2 at 540 uA with rppd setting vbp from a 288 um pMOS feed, the amplitude loop's pMOS transconductor and vbp sink, pMOS header making vccs, enable inverters on vcc |
| teklo_follower | xschem/teklo_follower.sch | Two npn13G2 followers (Nx=8), AC-coupled, fed from vccs, with opposite-phase driven nMOS pull-downs |
| teklo_detector | xschem/teklo_detector.sch | Two npn13G2 on a common 38 fF cap_cmim hold node with a bleed sink, emptied while off is high, and a replica reference |
| teklo_comparator | xschem/teklo_comparator.sch | PMOS-input comparator with a 32 mV resistor offset and an output inverter |
| teklo_line | spice/teklo_line.sp | RLRC ladder (2.58 pH loop and 2.2 fF times cap_cpara per section, Q of 20 at 60 GHz and 27 C, metal TC1 3.53e-3/K) |
| teklo_core, teklo | spice/teklo_core.sp, spice/teklo.sp | Line, varactors and pair, then the whole macro |
| teklo_seqio | spice/teklo_seqio.sp | The sequencer in ngspice through d_cosim (Icarus), with a kit standard cell on each crossing |
| teklo_seq | rtl/teklo_seq.sv | Sequencer, taken through the kit's stock OpenROAD flow by tools/teklo_flow.py (flow/) |
| teklo_vco | rtl/teklo_vco.sv | Real-number model of the macro's pins, with the sequencer's RTL inside, for a system bench |

## Using the project

You need the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), xschem, ngspice 45 with d_cosim, Icarus Verilog 12 or later, KLayout (with the kit's PCells), Magic and netgen (which signoff uses for LVS and extraction), Python 3 with the packages in requirements.txt, and the sign-off command `signoff`. The project needs `signoff` as a tool: it judges every row of the specification and ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

| Command | Does |
|---|---|
| `make test` | Netlists the leaf cells, builds the sequencer image, draws the core, folds its extracted netlists, and runs the tests (the test command, which CI runs) |
| `make layout` | Draws teklo_varactors, teklo_pair and teklo_bias from the kit's PCells (layout/teklo_core.py) into build/layout/ |
| `make folded` | Extracts the drawn varactors and bias and folds their parallel fingers into m lines (layout/fold.py), the netlists that the macro's benches load |
| `make plots` | Renders the layout pictures in doc/ from the GDS |
| `make margins` | The current-source margins on the schematics at the five corners (benches/margins.toml), logged under runs/margins/ (outside CI) |
| `make sim BENCH=tune CORNER=tt` | One bench at one corner through `signoff sim` |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make model-records` | The model's block runs and tuning curve at the five corners (benches/model.toml), written to runs/model/ (outside CI) |
| `make wake-record` | The wake bench at tt into build/wake-tt/, for the datasheet's wake-up plot (outside CI) |
| `make datasheet-plots CI_RUN=runs/NAME` | The datasheet's tuning, amplitude and wake-up plots in doc/ from runs/model/, that CI run's record and the wake run |
| `make datasheet CI_RUN=runs/NAME` | doc/datasheet.md from doc/datasheet.in.md, the records of that CI run and runs/model/ |
| `make crossings` | The tune bench at the crossing corners of benches/crossings.toml, logged under runs/crossings/ (outside CI) |
| `bash .ci/run` | CI: installs what it uses, builds from source, runs `make test`, then `signoff run` on each configuration |

The benches are in benches/ and share the fixture in benches/teklo_fixture.sp: supplies through 0.2 Ohm and 100 pH, vtune through 1 kOhm, iref from a kit pMOS mirror on the vcc source, digital inputs through kit buffers, and the mixer model on each output. Every start is a current pulse carrying C_eq times 1 mV into the open end, never an .ic. Frequency and amplitude come from tools/teklo_wave.py, which reads the waveform that the deck writes: frequency from interpolated zero crossings of outp minus outn, amplitude as half its peak-to-peak over the last 20 cycles. The tune bench is a command (`python3 tools/teklo_wave.py tune --run`) that runs one deck per Vtune point at once (benches/tune_low.sp, tune_mid.sp and tune_high.sp), each from its own operating point, reads each point once the tank has settled, then steps Vtune (0 to vcc and vcc to 0) and prints the amplitude's overshoot and settling.

## Layout

layout/teklo_core.py draws the core from the kit's PCells: the varactor array at a 5 um section pitch with a pin per strip node and one vtune strap per section, the pair as an ABBA common centroid of four Nx=4 halves with mirrored cap_cmim couplers and rppd tails, and the bias in one row with the replica beside a shorted dummy npn13G2 and the loop's input pair drawn ABBA. Each cell has its own configuration (signoff/teklo_varactors.toml, teklo_pair.toml and teklo_bias.toml) with the kit's DRC deck, LVS, extraction of capacitance only and one row on the cell alone. A planted fault (signoff/faults/varactor_strip_open.patch, applied to a copy) leaves strip node a9 without its vias, and LVS must catch it.

| Cell | Area (um2), from LVS (`signoff run` of each cell configuration, 2026-12-23) | Own row | Figure |
|---|---|---|---|
| teklo_varactors | 805.6 | section C and Q at 60 GHz, Vtune = 0 and vcc | met at five corners |
| teklo_pair | 1710.1 | small-signal conductance at 60 GHz, at least 15 mS | met at five corners (16.95 mS at ss_hot) |
| teklo_bias | 8117.2 | vcc less vbp, at least 0.13 V | 0.111 V at ss_cold, in signoff/pending |

The core is 10632.9 um2 in all, three quarters of it the bias, which is one 390 um row with an 18-track channel.

![teklo_varactors](doc/teklo_varactors.png)

![teklo_pair](doc/teklo_pair.png)

![teklo_bias](doc/teklo_bias.png)

## CI time

CI of runs/2026-12-23-ci-core took 2734 s (45.6 minutes) on eight cores and 290 CPU minutes, which .ci/run prints at its end. Another simulation job shared the machine during part of that run. A second run of a later commit with the machine to itself took 1898 s (31.6 minutes) and 219 CPU minutes (same folder). Both are over the budget of 30 minutes on eight cores and 180 CPU minutes, and the miss stands in signoff/pending (ci_time). Each tune command runs its three decks at once while signoff counts one job, and each wake run must reach ready (38.5 to 48.6 ns after the enable) before it stops, so these two benches set the cost. Earlier CI times, on the schematic first cut, are in runs/2026-12-23-ci (15.9 minutes on eight cores, 53 on two).

## Open items

Every row that is not met, and every part of the specification not yet built, stands in signoff/pending with its figure and reason, and CI prints that list. The largest open items are the amplitude loop, which squegged when closed on vbp and cycled at ff_cold when closed on a current-limited tail, and is left open, so the strip and collector peaks exceed the kit's 1.6 V and the supply current at tt exceeds 25 mA, and the start-up ratio at ss_hot (1.78 against 2). The real-number model, the sequencer's sign-off benches and OpenROAD flow and three of the planted faults are not built yet. doc/design_review.rst holds the design review with the run or test that covers each finding, and doc/design_notes.md the failures met on the way.
