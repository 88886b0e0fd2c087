* TEKLO macro with its bias enabled from the operating point, for the steady-state benches

* The blocks and their wiring are those of the subcircuit teklo in spice/teklo.sp less
* the sequencer, whose bias_en output is tied to vddd here (tests/test_running.py holds
* the two bodies equal). With the bias on at the operating point the tank starts at once,
* so a bench need not wait out the bias's overshoot after an enable (about 10 ns) before
* it reads a point, which matters at the 0.01 ps step that the frequency needs.
.subckt teklo_running vcc vss vddd vtune iref outp outn

* resonator, varactors and pair
Xcore ta tb vcc vss vtune vbp off teklo_core

* bias, switched rail and enable
Xbias vcc vss iref bias_en vss vss vbp vbn vccs off teklo_bias

* outputs and oscillation qualifier
Xfollower ta tb outp outn vcc vccs vbn off vss teklo_follower
Xdetector ta tb vccs vbn det ref off vss teklo_detector
Xcomparator det ref vcc vbn off osc_ok vss teklo_comparator

* the sequencer's bias_en, held high
Ven bias_en vddd 0

* routing from the open end to the follower and detector inputs, about 40 um each side
Xwire_a ta vss cparasitic c=3f
Xwire_b tb vss cparasitic c=3f

.ends teklo_running
