# TEKLO

TEKLO is a 60 GHz-band voltage-controlled oscillator hard macro for the transmit and local-oscillator chain of an FMCW radar chip, in IHP SG13G2. Its resonator is a quarter-wave slow-wave coplanar stripline, shorted to vcc at its far end and loaded at every one of its 16 sections by a pair of inversion-mode sg13_lv_nmos varactors whose source and drain node is Vtune. An npn13G2 pair at the open end, cross-coupled through cap_cmim, cancels the tank loss. Emitter followers take the tank voltage to the mixer, and a peak detector with a comparator tells a synthesisable sequencer that the oscillator runs. The macro runs from 1.08 to 1.32 V over -40 to 125 C and has a power-down pin.

```
                 vcc ── short-circuit termination (10 pH, 2 pF cap_cmim)
                  │
   ┌──────────────┴───────────────────────────────┐
   │ teklo_line: RLRC ladder, 16 sections          │   outside the drawn core
   │ teklo_varactors: six fingers per strip node ──┼── vtune
   └──────────────┬───────────────────────────────┘
           ta, tb │ open end
   ┌──────────────┼──────────────┬──────────────────┐
 teklo_pair   teklo_follower  teklo_detector ─► teklo_comparator ─ osc_ok ─► teklo_seq
   ▲              │ outp, outn                                               │  ▲
   │ vbp          ▼ mixer (40 fF ∥ 1 kΩ per side)                            │  clk, rst_n, pd
 teklo_bias ◄─ iref                               bias_en ◄─────────────────┘  ready, timeout
```

## Results

All figures come from the schematic netlists (no block is drawn yet), in the CI run of 2026-12-23 (runs/2026-12-23-ci): `bash .ci/run` in a clean clone of commit d699471, eight cores. Its tune, gneg, pd and stuck figures equal those of the CI run of 2026-12-22 (runs/2026-12-22-ci), whose decks were the same. Frequencies and amplitudes are from transients (benches/tune.sp, read by tools/teklo_wave.py), ratios from AC (benches/gneg.sp). A dash means that the run gave no figure, for the reason in signoff/pending.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| band_low, f at Vtune = 0 (GHz) | at most 58.0 | 56.92 | - | 56.32 | 56.43 | 56.98 |
| band_high, f at Vtune = vcc (GHz) | at least 63.0 | 65.90 | - | 65.21 | 65.64 | 66.49 |
| amplitude, least differential peak (mV) | at least 300 | 439 | - | 203 | 616 | 528 |
| gneg_low, ratio at Vtune = 0 | at least 2 | 1.62 | 0.89 | 1.36 | 2.45 | 1.62 |
| gneg_high, ratio at Vtune = vcc | at least 2 | 3.19 | 1.55 | 2.73 | 5.33 | 3.17 |
| gneg_mismatch, least of 30 samples | at least 2 | 1.48 | | | | |
| wakeup (ns), Vtune = vcc/2 | at most 30 | 5.16 | 8.72 | 7.20 | 4.26 | 3.91 |
| function_tt, function (ready without timeout) | 1 | 1 | 1 | 1 | 1 | 1 |
| ready after the enable (ns), printed by the same runs, no row | | 38.5 | 48.6 | 38.6 | 38.4 | 38.5 |
| pd_current (uA) | at most 2 | | | | | 1.99 |
| active_current (mA) | at most 25 | 17.73 | | | | |
| phase_noise, Leeson estimate (dBc/Hz at 1 MHz) | at most -85, stretch | - | - | - | - | - |
| collector_peak, Vce peak (V), project row | at most 1.6 | 1.56 | (1.29) | 1.40 | 1.66 | 1.69 |
| iref_headroom, vcc less the iref pin (V), project row | at least 0.25 | 0.49 | (0.36) | 0.31 | 0.63 | 0.68 |
| no_false_ready, pair held off, project row | 1 | 1 | 1 | 1 | 1 | 1 |

Figures in parentheses were printed by a tune run that the waveform tool then rejected, because the tank at ss_hot is still growing at the end of the Vtune = 0 step, so they count as no figure. The supply current at ss_hot (9.8 mA) and ss_cold (9.4 mA) is about half that at tt. The replica's pMOS mirror is suspected to run short of headroom at 1.08 V, which would also explain the weak pair at ss_hot, but this has not been confirmed. In the wake runs the tank reaches its amplitude within 9 ns and the sequencer raises ready 38 to 49 ns after the enable at every corner, with no timeout. The varactor bench has no row of its own, so `signoff run` does not run it. Run alone at tt through `signoff sim` on the same netlists (2026-12-22), it reads a differential section capacitance of 11.4, 8.9 and 5.7 fF at Vtune = 0, vcc/2 and vcc with a Q of 5.7, 4.5 and 10.7 for the inversion varactor, against 1.32 to 1.34 fF that does not tune for the rejected accumulation connection.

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
| teklo_varactors | xschem/teklo_varactors.sch | Six sg13_lv_nmos fingers (1.5 um by 0.13 um, rfmode=1) per strip node, gate on the strip, source and drain on vtune, bulk on vss |
| teklo_pair | xschem/teklo_pair.sch | Two npn13G2 (Nx=2) on a shared rppd tail, cap_cmim cross-couplers, rhigh base feeds from vbp, nMOS base pull-downs |
| teklo_bias | xschem/teklo_bias.sch | iref switch, nMOS input diode (vbn), replica npn13G2 with rppd setting vbp, pMOS header making vccs, enable inverters on vcc |
| teklo_follower | xschem/teklo_follower.sch | Two npn13G2 followers (Nx=8), AC-coupled, fed from vccs, with opposite-phase driven nMOS pull-downs |
| teklo_detector | xschem/teklo_detector.sch | Two npn13G2 on a common cap_cmim hold node with a bleed sink, and a replica reference |
| teklo_comparator | xschem/teklo_comparator.sch | PMOS-input comparator with a 32 mV resistor offset and an output inverter |
| teklo_line | spice/teklo_line.sp | RLRC ladder (3.7 pH loop and 2.2 fF times cap_cpara per section, Q of 20 at 60 GHz and 27 C, metal TC1 3.53e-3/K) |
| teklo_core, teklo | spice/teklo_core.sp, spice/teklo.sp | Line, varactors and pair, then the whole macro |
| teklo_seqio | spice/teklo_seqio.sp | The sequencer in ngspice through d_cosim (Icarus), with a kit standard cell on each crossing |
| teklo_seq | rtl/teklo_seq.sv | Sequencer |

## Using the project

You need the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), xschem, ngspice 45 with d_cosim, Icarus Verilog 12 or later, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`. The project needs `signoff` as a tool: it judges every row of the specification and ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

| Command | Does |
|---|---|
| `make test` | Netlists the leaf cells, builds the sequencer image, and runs the tests (the test command, which CI runs) |
| `make sim BENCH=tune CORNER=tt` | One bench at one corner through `signoff sim` |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossings` | The tune bench at the crossing corners of benches/crossings.toml, logged under runs/crossings/ (outside CI) |
| `bash .ci/run` | CI: installs what it uses, builds from source, runs `make test`, then `signoff run` on each configuration |

The benches are in benches/ and share the fixture in benches/teklo_fixture.sp: supplies through 0.2 Ohm and 100 pH, vtune through 1 kOhm, iref from a kit pMOS mirror on the vcc source, digital inputs through kit buffers, and the mixer model on each output. Every start is a current pulse carrying C_eq times 1 mV into the open end, never an .ic. Frequency and amplitude come from tools/teklo_wave.py, which reads the waveform that the deck writes: frequency from interpolated zero crossings of outp minus outn, amplitude as half its peak-to-peak over the last 20 cycles.

## CI time

The CI run of 2026-12-23 (runs/2026-12-23-ci) took 15.9 minutes of wall time on this machine's eight cores and 103 CPU minutes, inside the aim of 30 minutes on eight cores. The same CI on two cores (`taskset -c 0,1 bash .ci/run` in a clean clone of commit 57c1c05) took 53 minutes and gave the same figures, under the limit of 100 minutes. Each last signoff line was SIGNOFF OPEN, with every failed row in signoff/pending. The wake deck loosens its own Newton tolerance (doc/design_notes.md, "Wake too slow at the tune time step"), which took CI from 62 minutes and 306 CPU minutes (runs/2026-12-22-ci) to these figures.

CPU time of each bench at tt in that run, from its run folder's time stamps (eight single-thread runs at once on eight cores):

| Bench | CPU at tt |
|---|---|
| gneg | 0.1 min, plus 1.6 min for the 30 mismatch samples |
| tune | 7.2 min |
| wake | 7.9 min (to 5 ns after ready, 45.5 ns of simulated time) |
| stuck | 2.3 min |
| pd (ff_hot only) | 0.2 min |
| pn | 3.1 min |
| make test | under 1 min |

## Open items

Every row that is not met, and every part of the specification not yet built, stands in signoff/pending with its figure and reason, and CI prints that list. The drawn core (varactors, pair and bias), its extracted runs, the real-number model, the sequencer's OpenROAD flow and the planted faults are not built yet. doc/design_review.rst holds the design review and doc/design_notes.md the failures met on the way.
