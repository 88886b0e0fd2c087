v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO emitter followers} -220 -720 0 0 0.50 0.50 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=ta}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=tb}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=vcc}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=vccs}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=off}
C {devices/iopin.sym} -200 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CP1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l11 sig_type=std_logic lab=ta}
T {* 10x10 um, 150 fF, base swing 0.83 of the tank} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 720 -600 0 0 {name=RP1 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l12 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l13 sig_type=std_logic lab=bp}
T {* 5.5 kOhm, settles the base in under 1 ns} 780 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1140 -600 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l15 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l17 sig_type=std_logic lab=vss}
T {* Nx=8 keeps Vbe low at 3 to 8 mA} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -600 0 0 {name=MP1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l19 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l21 sig_type=std_logic lab=vss}
T {* 40 x gpd, 4.6 mA at tt, deep triode at ss_cold} 1620 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -600 0 0 {name=CP2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -630 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1980 -570 0 0 {name=l23 sig_type=std_logic lab=tb}
T {* 3x3 um, light opposite-phase drive keeps the input C low} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 300 -340 0 0 {name=RP2 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l24 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l25 sig_type=std_logic lab=gp}
T {* 5.5 kOhm, gate bias feed} 360 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l26 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l27 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -340 0 1 {name=l29 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 780 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -340 0 0 {name=CWP1 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l31 sig_type=std_logic lab=vss}
T {* route to the mixer} 1200 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1560 -340 0 0 {name=CWP2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=l32 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1560 -310 0 0 {name=l33 sig_type=std_logic lab=vss}
T {* base wire} 1620 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -340 0 0 {name=CWP3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1980 -370 0 0 {name=l34 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l35 sig_type=std_logic lab=vss}
T {* tank wires and cmim bottom plates} 2040 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 -80 0 0 {name=CWP4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l36 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l37 sig_type=std_logic lab=vss}
T {* cross-over to the sink gate} 360 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 720 -80 0 0 {name=CN1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l38 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l39 sig_type=std_logic lab=tb}
T {* 10x10 um, 150 fF, base swing 0.83 of the tank} 780 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1140 -80 0 0 {name=RN1 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l40 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l41 sig_type=std_logic lab=bn}
T {* 5.5 kOhm, settles the base in under 1 ns} 1200 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1560 -80 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l42 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l43 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 -80 0 1 {name=l45 sig_type=std_logic lab=vss}
T {* Nx=8 keeps Vbe low at 3 to 8 mA} 1620 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -80 0 0 {name=MN1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l47 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=l49 sig_type=std_logic lab=vss}
T {* 40 x gpd, 4.6 mA at tt, deep triode at ss_cold} 2040 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=CN2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 150 0 0 {name=l50 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 300 210 0 0 {name=l51 sig_type=std_logic lab=ta}
T {* 3x3 um, light opposite-phase drive keeps the input C low} 360 130 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 720 180 0 0 {name=RN2 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 150 0 0 {name=l52 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 720 210 0 0 {name=l53 sig_type=std_logic lab=gn}
T {* 5.5 kOhm, gate bias feed} 780 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 180 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1160 150 0 1 {name=l54 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l55 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l57 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 1200 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1560 180 0 0 {name=CWN1 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1560 210 0 0 {name=l59 sig_type=std_logic lab=vss}
T {* route to the mixer} 1620 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1980 180 0 0 {name=CWN2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l60 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l61 sig_type=std_logic lab=vss}
T {* base wire} 2040 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 440 0 0 {name=CWN3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 410 0 0 {name=l62 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 300 470 0 0 {name=l63 sig_type=std_logic lab=vss}
T {* tank wires and cmim bottom plates} 360 390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 720 440 0 0 {name=CWN4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l64 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 720 470 0 0 {name=l65 sig_type=std_logic lab=vss}
T {* cross-over to the sink gate} 780 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=MB1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=1.36p ad=0.68p ps=9.36u pd=4.68u m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l66 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 440 0 1 {name=l69 sig_type=std_logic lab=vss}
T {* 50 uA from vbn} 1200 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MB2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=2.04p ad=1.36p ps=14.04u pd=9.36u m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l70 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l71 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l72 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l73 sig_type=std_logic lab=vccs}
T {* mirror input} 1620 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 440 0 0 {name=MB3 l=0.25u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=6.12p ad=5.44p ps=42.12u pd=37.44u m=@m" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l74 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 1960 440 0 0 {name=l75 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2000 410 0 1 {name=l76 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 2000 440 0 1 {name=l77 sig_type=std_logic lab=vccs}
T {* 4 x 50 uA into the gpd diode} 2040 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MB4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=0.68p ad=0.34p ps=5.36u pd=2.68u m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 670 0 1 {name=l78 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 280 700 0 0 {name=l79 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 320 730 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l81 sig_type=std_logic lab=vss}
T {* two 1 um fingers, the 40 um sinks carry 20 times MB3} 360 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 740 670 0 1 {name=l82 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 700 700 0 0 {name=l83 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 740 730 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 700 0 1 {name=l85 sig_type=std_logic lab=vss}
T {* grounds the sink gates in power-down} 780 650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1140 700 0 0 {name=CB1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l86 sig_type=std_logic lab=gpd}
C {devices/lab_pin.sym} 1140 730 0 0 {name=l87 sig_type=std_logic lab=vss}
T {* 0.5 pF, AC ground at the gate feeds} 1200 650 0 0 0.20 0.20 {}
