* TEKLO slow-wave line

.subckt teklo_line a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vcc vss
* The ladder stands for the coplanar stripline, which lies outside the drawn core and has no
* kit model (the kit has no line or inductor device), so its L and R are ideal elements.

* section values
* 1.395 pH per strip (2.79 pH loop) centres the band of the extracted core, read at the
* 0.01 ps step that the frequency needs, between f_low at fast transistors, 1.08 V and
* 125 C and f_high at ss_hot
.param lstrip=1.395p
* Q of 20 at 60 GHz, so R follows L
.param rstrip={2*3.14159265*60e9*lstrip/20}
.param cstrip=2.2f
.param tcmetal=3.53e-3

* strip a
Ra1 a1 am1 {rstrip} tc1={tcmetal}
La1 am1 a2 {lstrip}
Ra2 a2 am2 {rstrip} tc1={tcmetal}
La2 am2 a3 {lstrip}
Ra3 a3 am3 {rstrip} tc1={tcmetal}
La3 am3 a4 {lstrip}
Ra4 a4 am4 {rstrip} tc1={tcmetal}
La4 am4 a5 {lstrip}
Ra5 a5 am5 {rstrip} tc1={tcmetal}
La5 am5 a6 {lstrip}
Ra6 a6 am6 {rstrip} tc1={tcmetal}
La6 am6 a7 {lstrip}
Ra7 a7 am7 {rstrip} tc1={tcmetal}
La7 am7 a8 {lstrip}
Ra8 a8 am8 {rstrip} tc1={tcmetal}
La8 am8 a9 {lstrip}
Ra9 a9 am9 {rstrip} tc1={tcmetal}
La9 am9 a10 {lstrip}
Ra10 a10 am10 {rstrip} tc1={tcmetal}
La10 am10 a11 {lstrip}
Ra11 a11 am11 {rstrip} tc1={tcmetal}
La11 am11 a12 {lstrip}
Ra12 a12 am12 {rstrip} tc1={tcmetal}
La12 am12 a13 {lstrip}
Ra13 a13 am13 {rstrip} tc1={tcmetal}
La13 am13 a14 {lstrip}
Ra14 a14 am14 {rstrip} tc1={tcmetal}
La14 am14 a15 {lstrip}
Ra15 a15 am15 {rstrip} tc1={tcmetal}
La15 am15 a16 {lstrip}
Ra16 a16 am16 {rstrip} tc1={tcmetal}
La16 am16 short {lstrip}

* strip b
Rb1 b1 bm1 {rstrip} tc1={tcmetal}
Lb1 bm1 b2 {lstrip}
Rb2 b2 bm2 {rstrip} tc1={tcmetal}
Lb2 bm2 b3 {lstrip}
Rb3 b3 bm3 {rstrip} tc1={tcmetal}
Lb3 bm3 b4 {lstrip}
Rb4 b4 bm4 {rstrip} tc1={tcmetal}
Lb4 bm4 b5 {lstrip}
Rb5 b5 bm5 {rstrip} tc1={tcmetal}
Lb5 bm5 b6 {lstrip}
Rb6 b6 bm6 {rstrip} tc1={tcmetal}
Lb6 bm6 b7 {lstrip}
Rb7 b7 bm7 {rstrip} tc1={tcmetal}
Lb7 bm7 b8 {lstrip}
Rb8 b8 bm8 {rstrip} tc1={tcmetal}
Lb8 bm8 b9 {lstrip}
Rb9 b9 bm9 {rstrip} tc1={tcmetal}
Lb9 bm9 b10 {lstrip}
Rb10 b10 bm10 {rstrip} tc1={tcmetal}
Lb10 bm10 b11 {lstrip}
Rb11 b11 bm11 {rstrip} tc1={tcmetal}
Lb11 bm11 b12 {lstrip}
Rb12 b12 bm12 {rstrip} tc1={tcmetal}
Lb12 bm12 b13 {lstrip}
Rb13 b13 bm13 {rstrip} tc1={tcmetal}
Lb13 bm13 b14 {lstrip}
Rb14 b14 bm14 {rstrip} tc1={tcmetal}
Lb14 bm14 b15 {lstrip}
Rb15 b15 bm15 {rstrip} tc1={tcmetal}
Lb15 bm15 b16 {lstrip}
Rb16 b16 bm16 {rstrip} tc1={tcmetal}
Lb16 bm16 short {lstrip}

* strip capacitance, follows the BEOL corner through cap_cpara
XC1 a1 b1 cparasitic c={cstrip}
XC2 a2 b2 cparasitic c={cstrip}
XC3 a3 b3 cparasitic c={cstrip}
XC4 a4 b4 cparasitic c={cstrip}
XC5 a5 b5 cparasitic c={cstrip}
XC6 a6 b6 cparasitic c={cstrip}
XC7 a7 b7 cparasitic c={cstrip}
XC8 a8 b8 cparasitic c={cstrip}
XC9 a9 b9 cparasitic c={cstrip}
XC10 a10 b10 cparasitic c={cstrip}
XC11 a11 b11 cparasitic c={cstrip}
XC12 a12 b12 cparasitic c={cstrip}
XC13 a13 b13 cparasitic c={cstrip}
XC14 a14 b14 cparasitic c={cstrip}
XC15 a15 b15 cparasitic c={cstrip}
XC16 a16 b16 cparasitic c={cstrip}

* short-circuit termination and supply entry
Lshort short vcc 10p
* four 18.2 um squares make the 2 pF bank
XCdec1 short vss cap_cmim w=18.2u l=18.2u m=1
XCdec2 short vss cap_cmim w=18.2u l=18.2u m=1
XCdec3 short vss cap_cmim w=18.2u l=18.2u m=1
XCdec4 short vss cap_cmim w=18.2u l=18.2u m=1
.ends teklo_line
