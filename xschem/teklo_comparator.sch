v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO oscillation comparator} -220 -720 0 0 0.50 0.50 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=det}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=vcc}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=off}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=osc_ok}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l11 sig_type=std_logic lab=vss}
T {* 25 uA from vbn} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -600 0 0 {name=M2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l15 sig_type=std_logic lab=vcc}
T {* mirror input} 780 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -600 0 0 {name=M3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l19 sig_type=std_logic lab=vcc}
T {* 50 uA tail, twice M2, wide for a low saturation voltage under the inputs at ss_hot} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -600 0 0 {name=M4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l20 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l21 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l23 sig_type=std_logic lab=tail}
T {* input pair in weak inversion, 16 um2 a device for matching, well on the tail for headroom at ff_hot} 1620 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1980 -600 0 0 {name=R1 w=3.6e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 -630 0 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 -570 0 0 {name=l25 sig_type=std_logic lab=tailr}
T {* 0.59 kOhm at 25 uA a side sets the threshold, which falls with temperature as the detector's rise does} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=M5 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l27 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l28 sig_type=std_logic lab=tailr}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l29 sig_type=std_logic lab=tail}
T {* input pair} 360 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 0 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -340 0 1 {name=l33 sig_type=std_logic lab=vss}
T {* mirror load, 8 um2 for matching at the pair's density} 780 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -340 0 0 {name=M7 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l35 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -340 0 1 {name=l37 sig_type=std_logic lab=vss}
T {* mirror load, 8 um2 for matching at the pair's density} 1200 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -340 0 0 {name=M8 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l38 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 -370 0 1 {name=l40 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 -340 0 1 {name=l41 sig_type=std_logic lab=vcc}
T {* half of M2, 12.5 uA against M9} 1620 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -340 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l42 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2000 -310 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=l45 sig_type=std_logic lab=vss}
T {* long and narrow: little leakage in power-down at ff_hot, and it holds z high while x floats after the enable} 2040 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M10 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l46 sig_type=std_logic lab=osc_ok}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l47 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l48 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l49 sig_type=std_logic lab=vcc}
T {* output inverter} 360 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=M11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 740 -110 0 1 {name=l50 sig_type=std_logic lab=osc_ok}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l51 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l53 sig_type=std_logic lab=vss}
T {* output inverter} 780 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -80 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l54 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l55 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 -110 0 1 {name=l56 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l57 sig_type=std_logic lab=vcc}
T {* local enable} 1200 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l58 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l59 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -80 0 1 {name=l61 sig_type=std_logic lab=vss}
T {* local enable} 1620 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -80 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l62 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l63 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=l64 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=l65 sig_type=std_logic lab=vcc}
T {* tail and second stage off in power-down} 2040 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 320 210 0 1 {name=l66 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 280 180 0 0 {name=l67 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 320 150 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 180 0 1 {name=l69 sig_type=std_logic lab=vcc}
T {* holds osc_ok low in power-down} 360 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 740 150 0 1 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 180 0 0 {name=l71 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 740 210 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 180 0 1 {name=l73 sig_type=std_logic lab=vss}
T {* grounds the second-stage gate in power-down} 780 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1140 180 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l74 sig_type=std_logic lab=osc_ok}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l75 sig_type=std_logic lab=vss}
T {* route to the sequencer} 1200 130 0 0 0.20 0.20 {}
