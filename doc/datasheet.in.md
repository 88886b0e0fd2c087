# TEKLO 60 GHz VCO macro

TEKLO is a differential voltage-controlled oscillator for the transmit and local-oscillator chain of an FMCW radar chip in IHP SG13G2. It tunes across the 58.0 to 63.0 GHz band untrimmed, runs from 1.08 to 1.32 V over -40 to 125 C, drives a mixer input through emitter followers, and tells the chip's logic through its ready pin when it oscillates. A power-down pin turns it off to a few microamperes.

The resonator is a quarter-wave slow-wave coplanar stripline of 16 sections, shorted to vcc at its far end, with a pair of inversion-mode sg13_lv_nmos varactors on every section. An npn13G2 pair at the open end, cross-coupled through cap_cmim, cancels the tank loss. A peak detector and a comparator qualify the oscillation, and a small synchronous sequencer turns that into ready or timeout. The stripline lies outside the drawn core and is modelled as an RLRC ladder with a line Q of 20 at 60 GHz.

```
                 vcc ── short-circuit termination (10 pH, 2 pF cap_cmim)
                  │
   ┌──────────────┴───────────────────────────────┐
   │ stripline: 16 sections (outside the core)     │
   │ varactors: one pair per section ──────────────┼── vtune
   └──────────────┬───────────────────────────────┘
           ta, tb │ open end
   ┌──────────────┼──────────────┬──────────────────┐
  pair        followers       detector ─► comparator ── osc_ok ─► sequencer
   ▲              │ outp, outn                                      │   ▲
   │ vbp          ▼ mixer input                                     │   clk, rst_n, pd
  bias ◄── iref                               bias_en ◄────────────┘   ready, timeout
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vcc | supply | Analog supply, 1.08 to 1.32 V. It enters at the line's short-circuit termination. |
| vss | ground | Common ground. |
| vddd | supply | Sequencer supply, at the same voltage as vcc. |
| vtune | analog in | Tuning voltage, 0 V to vcc, the varactors' source and drain node. |
| iref | analog in | 100 uA into the pin, constant over temperature. The pin sits at least 0.25 V below vcc, so a pMOS mirror on vcc can feed it. |
| outp, outn | analog out | Follower outputs, each for a mixer input of 40 fF and 1 kOhm to vss. |
| clk | digital in | Reference clock, 100 MHz. |
| rst_n | digital in | Asynchronous reset of the sequencer, active low. |
| pd | digital in | Power-down, active high. Its falling edge is the enable. |
| ready | digital out | Oscillation qualified: the detector's output has been high for two synchronised clock cycles. |
| timeout | digital out | No qualification within 32 clock cycles of the enable. |

## Operating conditions

| Condition | Least | Greatest | Unit |
|---|---|---|---|
| vcc and vddd | 1.08 | 1.32 | V |
| Temperature | -40 | 125 | C |
| vtune | 0 | vcc | V |
| iref | 100 | 100 | uA |
| Load on outp and outn, each | 40 fF and 1 kOhm to vss | | |

The macro is characterised at five corners: tt (typical, 1.2 V, 27 C), ss_hot and ss_cold (slow transistors, worst-case passives and HBTs, 1.08 V, 125 C and -40 C), and ff_cold and ff_hot (fast transistors, best-case passives and HBTs, 1.32 V, -40 C and 125 C).

## Electrical characteristics

Each figure below is the least, the typical and the greatest over the five corners, with the corner it came from. "Extracted core" means that the varactor array, the pair and the bias were drawn, extracted (capacitance only) and simulated with the stripline's ladder attached, while the follower, detector and comparator ran as schematics with estimated wire loads. Frequencies and amplitudes come from transients with trap at a 0.01 ps step limit, where the frequency is known to about 0.1 to 0.2% and the amplitude to a few percent (a finer step raises the frequency and lowers the swing), and start-up ratios from AC analysis. The phase noise is an estimate by Leeson's formula from the pair's .noise and the loaded tank Q, because ngspice has no periodic noise analysis.

{{characteristics}}

A figure outside its limit is open work, and stands with its reason in the project's open list (signoff/pending).

## Tuning

The frequency against Vtune at each corner, from the model (curves) and the transistors (points at 0 and vcc; the table gives their transient at vcc/2 too). The model reads low against the transistors, by a few percent at vcc at the fast corners, where the swing is largest; its error at mid-tune is in the Model section.

![Tuning curves](tuning.png)

{{band}}

Most of the tuning lies between 0.4 and 0.7 of vcc, where the inversion varactor's C-V step sits, and the tuning gain peaks there (the last row of the model's table below). The oscillation's swing spreads that step: the small-signal resonance by AC (the README's tuning table) rises about twice as steeply there. The frequency also follows the swing, because the varactor's large-signal capacitance depends on it, and the supply, because the varactor's gate sits at vcc.

The model's curves at 11 points:

{{tuning}}

## Amplitude across the band

![Output amplitude](amplitude.png)

The tank swings most at Vtune = vcc, where the loss of the line and its varactors is lowest (the start-up table below gives it at both ends).

## Start-up margin

The start-up ratio is the pair's negative conductance over the tank's loss conductance at the oscillation frequency, by AC analysis, with each part of the load taken alone and a negative load part counted as zero:

{{startup}}

## Power-down and wake-up

With pd high every npn base is pulled to vss, the iref path is opened, the switched rail of the follower and detector feeds is off, and the detector's hold node is discharged. When pd falls, the sequencer releases the bias at once, without the clock, and counts reference-clock cycles. ready rises once the comparator's output has been high for two synchronised cycles, and timeout rises instead if 32 cycles pass first. pd high or rst_n low clears ready and timeout at once. The wake-up time is the time from the enable to within 10% of the final amplitude.

The comparator's output rises once the detector's output stands 17 to 23 mV above its replica reference over the corners (about 2.6 to 2.9 mV sigma over 30 mismatch samples a corner; make qualifier on the schematics of the bias, detector and comparator, runs/qualifier), which a swing of 100 mV a side at the open end clears at every corner (row comparator_trip, outputs bench). With the bias on and the tank still, osc_ok stays low and ready does not rise in each of 30 mismatch samples at each corner (row no_false_ready_mismatch, quiet bench). Both rows are from the CI run in {{run}}.

The frequency settles later than the amplitude. The bias overshoots after the enable (the pair current peaks at about 2.4 times its settled value at tt) and settles about 10 ns after it, and the pair's capacitance follows its current while the voltage-limited swing hardly does, so the frequency moves by up to about 4.5% over that time (at ff_cold and Vtune = vcc/2). These three figures come from the model bench's bias deck at tt and from copies of the tune bench's deck at vcc/2 of that date started 14 ns later, run on the extracted core on 2026-12-24 (doc/design_notes.md, section Model). Allow 15 ns after the enable before you rely on the frequency, for example before a PLL starts to lock. The frequency figures of this datasheet are read with the bias on from the operating point, so they hold after that settling.

![Wake-up at tt](wakeup.png)

## Phase noise

{{noise}}

These are estimates from the pair's small-signal noise and the loaded Q, labelled as such, not a simulation of the oscillator's phase noise.

## Layout

The drawn core holds the varactor array, the pair and the bias. The stripline and the follower, detector and comparator are not drawn.

{{area}}

![Varactor array](teklo_varactors.png)

![Pair](teklo_pair.png)

![Bias](teklo_bias.png)

## Model

rtl/teklo_vco.sv is a real-number SystemVerilog model of the macro's pins for a system bench. It computes the frequency as the resonance of the loaded ladder, the held amplitude as the balance of the pair's large-signal conductance against the tank loss, the envelope after the enable, and the supply current, and it contains the sequencer's own RTL, so ready and timeout behave as on silicon. Its parameters come from a file that the model bench writes from block runs at one corner: the varactor's large-signal capacitance and conductance against Vtune and swing, the pair's large-signal conductance and capacitance against swing, the follower and detector admittances by AC, the line values, the bias settling time, the qualifier's trip amplitude and the supply currents. Per-corner parameter files are in runs/model/ (make model-records).

To use it, compile rtl/teklo_vco.sv with rtl/teklo_seq.sv and give the instance the parameter file of the corner under study, which sets vcc and temperature for the tables while the ports vcc, vtune and temp_c stay live:

```systemverilog
teklo_vco #(.PARAMS("runs/model/params-tt.txt")) vco (
    .vcc(1.2), .vtune(vtune), .temp_c(27.0),
    .clk(clk), .rst_n(rst_n), .pd(pd),
    .ready(ready), .timeout(timeout), .osc_ok(osc_ok),
    .freq_hz(freq_hz), .amp_v(amp_v), .idd_a(idd_a));
```

```
iverilog -g2012 -o sim.vvp bench.sv rtl/teklo_vco.sv rtl/teklo_seq.sv && vvp -n sim.vvp
```

freq_hz and amp_v are 0 while pd is high, amp_v follows the envelope after the enable, and idd_a switches between the active and the power-down current. The model holds no phase noise, no output waveform and no pulling by the load; outp and outn are not modelled as waveforms. benches/teklo_vco_bench.sv is the harness that the model bench runs. Icarus 13 does not take a string parameter override from a non-literal expression, so that harness names the file by a define (-DTEKLO_VCO_PARAMS="path").

The model is checked against the transistors on mid-tune frequency at every corner:

{{model_match}}

## Plots and tables

The tables of this datasheet are written by tools/datasheet.py from the run records that they name (make datasheet), and the plots by tools/datasheet_plots.py (make datasheet-plots) and layout/plot.py (make plots).
