* TEKLO macro

.include $ROOT/spice/teklo_line.sp
.include $ROOT/spice/teklo_core.sp
.include $ROOT/spice/teklo_seqio.sp

.subckt teklo vcc vss vddd vtune iref outp outn clk rst_n pd ready timeout

* resonator, varactors and pair
Xcore ta tb vcc vss vtune vbp off teklo_core

* bias, switched rail and enable
* The amplitude loop is left open: its det and ref inputs sit on vss, so the loop's
* sink never takes current from vbp, and its threshold current stays out of the
* qualifier's reference. Closed, it squegged at ff and kept the wake-up amplitude
* from settling (runs/2026-12-23-loop).
Xbias vcc vss iref bias_en vss vss vbp vbn vccs off teklo_bias

* outputs and oscillation qualifier
Xfollower ta tb outp outn vcc vccs vbn off vss teklo_follower
Xdetector ta tb vccs vbn det ref off vss teklo_detector
Xcomparator det ref vcc vbn off osc_ok vss teklo_comparator

* sequencer with its crossings
Xseq vddd vss clk rst_n pd osc_ok bias_en ready timeout teklo_seqio

* routing from the open end to the follower and detector inputs, about 40 um each side
Xwire_a ta vss cparasitic c=3f
Xwire_b tb vss cparasitic c=3f

.ends teklo
