* TEKLO resonator core

.subckt teklo_core ta tb vcc vss vtune vbp off

* line with its varactors, open end at ta and tb
Xline ta a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ tb b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vcc vss teklo_line
Xvar ta a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ tb b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vtune vss teklo_varactors

* negative conductance
Xpair ta tb vbp off vss teklo_pair

* The pair is drawn, so its collector straps and cross-coupler runs come from
* its extracted netlist and carry no estimate here.
.ends teklo_core
